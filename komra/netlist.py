# SPICE netlist reader

import dataclasses
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FLOATING_OHM = 1e12
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """Return the value of a SPICE number such as 9.6e-15, 100f or 3.3u."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    capacitors: list


def logical_lines(text):
    """Join continuation lines, drop comments and blank lines, and return lower-case lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Return every subcircuit of a netlist by name, with its instances and capacitors."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1], words[2:], [], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current is None:
            continue
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise ValueError(f"instance without nodes: {line}")
            current.instances.append(Element(words[0], nodes[:-1], nodes[-1], parameters))
        elif words[0].startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor without a value: {line}")
            current.capacitors.append(Element(words[0], words[1:3], "c", {"c": spice_number(words[3])}))
        elif words[0].startswith("r") and len(words) >= 4 and spice_number(words[3]) >= FLOATING_OHM:
            # Skip the ties that extraction gives a floating net, since they carry no current
            continue
        elif words[0].startswith(("r", "l", "v", "i", "e", "g", "b")):
            raise ValueError(f"{current.name} holds an element the model cannot place: {line}")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} is not closed")
    return found
