# Noise figure and noise shares

import fnmatch
import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)$")


def noise_figure_db(onoise_v2_per_hz, gain_vs_to_vout, source_ohm=100.0, t0=290.0):
    """Return the IEEE noise figure in dB from the amplifier's own output noise in V^2/Hz."""
    # F = 1 + S_out,amp / (4 k T0 Rs |H|^2) with noiseless source resistors and H from the open-circuit source
    # ngspice prints onoise_spectrum in V/sqrt(Hz), so square it before the call.
    noise = np.asarray(onoise_v2_per_hz, dtype=float)
    gain = np.asarray(gain_vs_to_vout, dtype=complex)
    if noise.size == 0 or gain.size == 0:
        raise ValueError("no noise or no gain given")
    if not (np.all(np.isfinite(noise)) and np.all(np.isfinite(gain))):
        raise ValueError("NaN or infinite noise or gain")
    if np.any(noise < 0):
        raise ValueError("negative noise density")
    if np.any(gain == 0):
        raise ValueError("zero gain")
    if not (source_ohm > 0 and t0 > 0):
        raise ValueError("source resistance and temperature must be positive")

    factor = 1 + noise / (4 * BOLTZMANN * t0 * source_ohm * abs(gain) ** 2)
    return 10 * np.log10(factor)


def read_noise_parts(path):
    """Return the frequency, the total output noise and each device's output noise in V/sqrt(Hz)."""
    # The file is the "print all > FILE" of the noise1 plot after ".noise ... 1" at one
    # frequency. Lines read "onoise_DEVICE = value" for a device's total and
    # "onoise_DEVICE_PART = value" for its parts, where OSDI parts may hold spaces. A device
    # named like another device plus an underscore is read as its part, and the power sum
    # check below then raises.
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = LINE.match(line.strip())
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric value: {line.strip()}") from None
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")

    # Keep the device totals
    names = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = {
        name: values["onoise_" + name]
        for name in names
        if not any(name[:i] in known for i, letter in enumerate(name) if letter == "_")
    }

    # Check that the totals add up in power
    total = values["onoise_spectrum"]
    if not all(math.isfinite(value) and value >= 0 for value in devices.values()) or not math.isfinite(total):
        raise ValueError(f"{path}: NaN, infinite or negative noise")
    if not math.isclose(sum(value**2 for value in devices.values()), total**2, rel_tol=1e-3):
        raise ValueError(f"{path}: device noise does not add up to onoise_spectrum")
    return values["frequency"], total, devices


def noise_shares(total, devices, groups):
    """Return each group's share of the output noise power in percent, the groups given as name patterns."""
    group_of = {}
    for device in devices:
        found = [group for group, patterns in groups.items()
                 if any(fnmatch.fnmatchcase(device, pattern.lower()) for pattern in patterns)]
        if len(found) > 1:
            raise ValueError(f"device {device} matches groups {found}")
        group_of[device] = found[0] if found else None
    return group_shares(total, devices, group_of, list(groups))


def kit_devices(subcircuits, cell, prefix=""):
    """Return every kit device below cell by its instance path, such as xcore.xqn1, as (cell, element) pairs.

    A kit device is an instance whose model is none of the subcircuits given.
    """
    if cell not in subcircuits:
        raise ValueError(f"no subcircuit {cell}")
    found = {}
    for element in subcircuits[cell].instances:
        path = prefix + element.name
        if element.model in subcircuits:
            found.update(kit_devices(subcircuits, element.model, path + "."))
        else:
            found[path] = (cell, element)
    return found


def device_owner(device, subcircuits, top_cell, bench_instance):
    """Return the instance path below top_cell of the kit device that holds a noise device.

    ngspice names a noise device TYPE.PATH.ELEMENT, such as q.xdut.xcore.xqn1.qnpn13g2, where
    xdut is the bench's instance of top_cell. The answer is None for an element of the bench and
    for a primitive element of a block, such as a resistor that extraction adds.
    """
    words = device.lower().split(".")
    if len(words) < 3 or words[1] != bench_instance:
        return None

    # Walk down the instances to the first kit device
    cell, path = top_cell, []
    for word in words[2:-1]:
        element = next((item for item in subcircuits[cell].instances if item.name == word), None)
        if element is None:
            raise ValueError(f"noise device {device} lies in instance {word}, which {cell} does not hold")
        path.append(word)
        if element.model not in subcircuits:
            return ".".join(path)
        cell = element.model
    return None


def group_shares(total, devices, group_of, groups):
    """Return each group's share of the output noise power in percent, and the rest as 'other'.

    group_of maps each device to one of groups, or to None for the rest.
    """
    if not total > 0:
        raise ValueError("no output noise")
    shares = {group: 0.0 for group in groups}
    shares["other"] = 0.0
    for device, density in devices.items():
        if device not in group_of:
            raise ValueError(f"device {device} has no group")
        group = group_of[device]
        if group is not None and group not in groups:
            raise ValueError(f"device {device} is put in unknown group {group}")
        shares[group or "other"] += 100 * density**2 / total**2
    return shares
