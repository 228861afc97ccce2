# Top-level symbol

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, subcircuit

SYMBOL = ROOT / "circuit/komra.sym"
CASE = ROOT / "tests/cases/komra_symbol.sch"
BLOCKS = ["komra_core", "komra_bias", "komra_output", "komra_cmfb", "komra"]
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}$")


def symbol_pins(text):
    """Return the pins of a symbol as (name, pin number) in the order of the file."""
    pins = []
    for line in text.splitlines():
        found = PIN.match(line)
        if not found:
            continue
        attributes = dict(item.split("=", 1) for item in found.group(5).split())
        if "name" not in attributes or "sim_pinnumber" not in attributes:
            raise ValueError(f"pin without a name or number: {line}")
        pins.append((attributes["name"], int(attributes["sim_pinnumber"])))
    if not pins:
        raise ValueError("the symbol has no pins")
    return pins


def test_pins_follow_the_port_order():
    print(f"reading {SYMBOL}")
    ports, _ = subcircuit("komra")
    pins = symbol_pins(SYMBOL.read_text())
    assert [name for name, _ in pins] == ports
    assert [number for _, number in pins] == list(range(1, len(ports) + 1))


def test_pin_reader_refuses_a_symbol_without_pins():
    with pytest.raises(ValueError, match="no pins"):
        symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")


def test_xschem_netlists_the_symbol(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")

    # Give xschem a home of its own, since it can exit without a netlist where HOME has no .xschem
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(CASE, tmp_path / "case.sch")
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
        "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'circuit'}",
        "-o", str(tmp_path), "--netlist_filename", "case.spice", "case.sch",
    ]
    print(f"netlisting {CASE.name} with xschem in {tmp_path}")
    result = subprocess.run(command, cwd=tmp_path, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)

    # Accept exit status 10, which xschem gives for netlist warnings even with the kit's own cells,
    # and judge the netlist itself
    assert result.returncode in (0, 10), result.stdout + result.stderr
    netlist = (tmp_path / "case.spice").read_text()
    print(netlist)
    ports, _ = subcircuit("komra")
    assert f"x1 {' '.join(port.upper() for port in ports)} komra" in netlist.splitlines()
    includes = [line.split()[1] for line in netlist.splitlines() if line.startswith(".include")]
    assert includes == [str(ROOT / "circuit" / f"{block}.sp") for block in BLOCKS]
