# Figures of the noise bench

import math
import os
import pathlib

import numpy as np

from komra.netlist import read_subcircuits
from komra.noise import device_owner, group_shares, kit_devices, noise_figure_db, read_noise_parts
from komra.wrdata import read_wrdata

SOURCE_OHM = 100.0
SWEEP_AGREEMENT_DB = 0.01
TOP_CELL = "komra"
BENCH_INSTANCE = "xdut"

FEEDBACK = "feedback resistors Rf1 and Rf2"
PAIR = "pair transistors"
DEGENERATION = "emitter degeneration resistors"
PEAKING = "emitter peaking capacitors"
LOADS = "collector loads"
FOLLOWERS = "followers and their collector supply"
BIAS = "bias mirror and tail"
LOOP = "common-mode loop"
SWITCH = "LG switch"
GROUPS = [FEEDBACK, PAIR, DEGENERATION, PEAKING, LOADS, FOLLOWERS, BIAS, LOOP, SWITCH]

# Blocks whose every device falls in one group
CORE = "komra_core"
BLOCK_GROUPS = {"komra_output": FOLLOWERS, "komra_bias": BIAS, "komra_cmfb": LOOP}

# Nodes of each kit device that the core rules read
NODE_COUNTS = {"npn13g2": 4, "rppd": 3, "cap_cmim": 2, "sg13_hv_pmos": 4, "sg13_hv_nmos": 4}


def between(first_net, second_net, first, second):
    """Return whether two distinct nets join a net of first to a net of second, in either order."""
    if first_net == second_net:
        return False
    return (first_net in first and second_net in second) or (first_net in second and second_net in first)


def core_groups(cell):
    """Return the group of each kit device of komra_core, from its model and nets, or None.

    Extraction renumbers every device but keeps the nets of the schematic, so the rules read the
    ports and the nets that the pair and the LG legs reach, and no device name.
    """
    inputs, collectors = {"inp", "inn"}, {"colp", "coln"}
    missing = sorted((inputs | collectors | {"tail", "vcc"}) - set(cell.ports))
    if missing:
        raise ValueError(f"{cell.name} has no port {', '.join(missing)}")

    # Check the node count of each kit device
    for device in cell.instances:
        if device.model in NODE_COUNTS and len(device.nodes) != NODE_COUNTS[device.model]:
            raise ValueError(
                f"{cell.name}: {device.name} has {len(device.nodes)} nodes where {device.model} takes {NODE_COUNTS[device.model]}"
            )

    # Find the pair emitters and the inner nets of the LG legs
    def is_pair(device):
        return device.model == "npn13g2" and device.nodes[0] in collectors and device.nodes[1] in inputs

    emitters = {device.nodes[2] for device in cell.instances if is_pair(device)}
    legs = set()
    for device in cell.instances:
        if device.model == "rppd":
            for near, far in (device.nodes[:2], device.nodes[1::-1]):
                if near in collectors | inputs and far not in cell.ports:
                    legs.add(far)
    legs -= emitters

    # Class each device by its model and the nets it joins
    rules = {
        PAIR: is_pair,
        LOADS: lambda device: device.model == "rppd" and between(*device.nodes[:2], {"vcc"}, collectors),
        FEEDBACK: lambda device: device.model == "rppd" and (
            between(*device.nodes[:2], collectors, inputs) or between(*device.nodes[:2], collectors | inputs, legs)
        ),
        DEGENERATION: lambda device: device.model == "rppd" and between(*device.nodes[:2], emitters, {"tail"}),
        PEAKING: lambda device: device.model == "cap_cmim" and between(*device.nodes[:2], emitters, emitters),
        SWITCH: lambda device: device.model == "sg13_hv_pmos" and between(device.nodes[0], device.nodes[2], legs, legs),
    }
    groups = {}
    for device in cell.instances:
        found = [group for group, rule in rules.items() if rule(device)]
        if len(found) > 1:
            raise ValueError(f"{cell.name}: {device.name} fits groups {found}")
        groups[device.name] = found[0] if found else None

    # Check that every group of the core holds a device
    empty = [group for group in rules if group not in groups.values()]
    if empty:
        raise ValueError(f"{cell.name} has no device of {', '.join(empty)}, so its nets are not those of the core")
    return groups


def device_groups(subcircuits):
    """Return the group of every kit device below the top level, by its instance path, or None."""
    top = subcircuits[TOP_CELL]
    blocks = [instance.model for instance in top.instances]
    missing = [block for block in blocks if block not in subcircuits]
    if missing:
        raise ValueError(f"no subcircuit of block {', '.join(missing)}")
    if CORE not in blocks:
        raise ValueError(f"{TOP_CELL} holds no {CORE}")

    # Class the core by its rules and each other block as a whole
    core = core_groups(subcircuits[CORE])
    groups = {}
    for path, (cell, element) in kit_devices(subcircuits, TOP_CELL).items():
        groups[path] = core[element.name] if cell == CORE else BLOCK_GROUPS.get(cell)

    # Check that every block group holds a device
    empty = [group for group in BLOCK_GROUPS.values() if group not in groups.values()]
    if empty:
        raise ValueError(f"no device of {', '.join(empty)} below {TOP_CELL}")
    return groups


def read_cells(folder):
    """Return the subcircuits of a run, the blocks from cells.spice and the top level from run.sp."""
    print(f"reading {folder / 'cells.spice'}")
    subcircuits = read_subcircuits((folder / "cells.spice").read_text())
    if TOP_CELL in subcircuits:
        raise ValueError(f"{folder / 'cells.spice'} holds the top level {TOP_CELL}, which the deck brings")
    print(f"reading the top level from {folder / 'run.sp'}")
    deck = read_subcircuits((folder / "run.sp").read_text())
    if TOP_CELL not in deck:
        raise ValueError(f"{folder / 'run.sp'} has no subcircuit {TOP_CELL}")
    return subcircuits | {TOP_CELL: deck[TOP_CELL]}


def shares_of_run(folder, total, devices):
    """Return each group's share of the output noise in percent, with the devices grouped by the netlist of the run."""
    subcircuits = read_cells(folder)
    groups = device_groups(subcircuits)
    group_of = {}
    for device in devices:
        owner = device_owner(device, subcircuits, TOP_CELL, BENCH_INSTANCE)
        group_of[device] = None if owner is None else groups[owner]

    # Check that the print holds the bench's instance at all, since every other device goes to other
    if not any(device.split(".")[1:2] == [BENCH_INSTANCE] for device in devices):
        raise ValueError(f"no noise device lies in the bench's instance {BENCH_INSTANCE} of {TOP_CELL}")
    return group_shares(total, devices, group_of, GROUPS)


def figures(folder):
    """Return the frequency, the noise figure in dB and the group shares in percent."""
    print(f"reading {folder / 'noise_gain.txt'}")
    gain_frequency, vectors = read_wrdata(folder / "noise_gain.txt", ["outd"])
    print(f"reading {folder / 'noise_parts.txt'}")
    frequency, total, devices = read_noise_parts(folder / "noise_parts.txt")

    # Check that gain and noise come from one frequency
    if gain_frequency.size != 1 or not math.isclose(gain_frequency[0], frequency, rel_tol=1e-9):
        raise ValueError(f"gain at {list(gain_frequency)} Hz but noise at {frequency} Hz")

    gain = complex(vectors["outd"][0])
    nf = float(noise_figure_db(total**2, gain, source_ohm=SOURCE_OHM))
    return frequency, gain, nf, shares_of_run(folder, total, devices)


def sweep(folder, spot_frequency, spot_nf):
    """Return the frequencies and the noise figure in dB of the sweep from 1 to 20 GHz.

    The sweep must agree with the spot figure spot_nf at spot_frequency.
    """
    print(f"reading {folder / 'noise_sweep_gain.txt'}")
    gain_frequency, gain = read_wrdata(folder / "noise_sweep_gain.txt", ["outd"])
    print(f"reading {folder / 'noise_sweep.txt'}")
    frequency, noise = read_wrdata(folder / "noise_sweep.txt", ["onoise_spectrum"])

    # Check that gain and noise come from the same points
    if gain_frequency.shape != frequency.shape or not np.allclose(gain_frequency, frequency, rtol=1e-9, atol=0):
        raise ValueError(f"gain at {gain_frequency.size} points and noise at {frequency.size} points do not match")
    if np.iscomplexobj(noise["onoise_spectrum"]):
        raise ValueError("onoise_spectrum has two columns, not one")
    nf = noise_figure_db(noise["onoise_spectrum"] ** 2, gain["outd"], source_ohm=SOURCE_OHM)

    # Check the sweep against the spot figure
    at_spot = np.flatnonzero(np.isclose(frequency, spot_frequency, rtol=1e-9, atol=0))
    if at_spot.size != 1:
        raise ValueError(f"the sweep has no point at {spot_frequency:g} Hz")
    if abs(nf[at_spot[0]] - spot_nf) > SWEEP_AGREEMENT_DB:
        raise ValueError(f"the sweep gives {nf[at_spot[0]]:.4f} dB at {spot_frequency:g} Hz, the spot run {spot_nf:.4f} dB")
    return frequency, nf


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    frequency, gain, nf, shares = figures(folder)
    sweep_frequency, sweep_nf = sweep(folder, frequency, nf)
    print(f"transducer gain at {frequency / 1e9:g} GHz is {20 * math.log10(2 * abs(gain)):.3f} dB")
    print(f"nf_db = {nf:.4f}")
    print(f"noise figure from {sweep_frequency[0] / 1e9:g} to {sweep_frequency[-1] / 1e9:g} GHz "
          f"lies between {sweep_nf.min():.3f} and {sweep_nf.max():.3f} dB")
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"noise share of {group}: {share:.1f} %")


if __name__ == "__main__":
    main()
