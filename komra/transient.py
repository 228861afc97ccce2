# Transient measurements

import math
import re

import numpy as np

from komra.wrdata import read_wrdata

NPN_MODEL = re.compile(r"(^|:)npn13g2_nx_vbic$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(.*)$")


def read_table(path):
    """Return the scale and every real vector of an ngspice wrdata file, named as in its header."""
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) < 2:
        raise ValueError(f"{path}: no header")
    names = header[1:]
    if len(set(name.lower() for name in names)) != len(names):
        raise ValueError(f"{path}: repeated or complex vector in header {header}")
    scale, vectors = read_wrdata(path, names)
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return scale, {name.lower(): values for name, values in vectors.items()}


def window_mean(t, v, start, stop):
    """Return the time average of v from start to stop, with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("need two or more samples of matching length")
    if not start < stop:
        raise ValueError("window must have start < stop")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")

    # Integrate the samples inside, plus the interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def step_gain_db(t, vout_d, vsource_d, edge, settle, length):
    """Return the transducer gain 2*dVout,d/dVs,d in dB of a rising step at time edge."""
    # The baseline is the window of the given length that ends at the edge, and the settled
    # level the window of the same length that starts settle after it. Vs,d is open-circuit.
    before = (edge - length, edge)
    after = (edge + settle, edge + settle + length)
    source_step = window_mean(t, vsource_d, *after) - window_mean(t, vsource_d, *before)
    output_step = window_mean(t, vout_d, *after) - window_mean(t, vout_d, *before)
    if not source_step > 0:
        raise ValueError(f"the source does not rise at {edge:g} s (step {source_step:g} V)")
    if not output_step > 0:
        raise ValueError(f"the output does not follow the rising source at {edge:g} s (step {output_step:g} V)")
    return 20 * math.log10(2 * output_step / source_step)


def mean_power(t, v_supply, i_supply, start, stop):
    """Return the mean power in W that a supply source delivers, from ngspice's branch current."""
    # ngspice counts branch current into the positive terminal, so a source that delivers
    # power has negative current.
    power = -np.asarray(v_supply, dtype=float) * np.asarray(i_supply, dtype=float)
    value = window_mean(t, power, start, stop)
    if not value > 0:
        raise ValueError(f"the supply delivers no power ({value:g} W)")
    return value


def read_npn_terminals(path):
    """Return the collector and emitter node of every npn13G2 in an ngspice 'listing expand' file."""
    # A flattened npn13G2 is the kit's VBIC device, named q.PATH.qnpn13g2, with its nodes
    # before the model name and the model named PATH:npn13g2_nx_vbic.
    terminals = {}
    with open(path) as handle:
        for line in handle:
            match = LISTING_LINE.match(line)
            if not match:
                continue
            tokens = match.group(1).split()
            if len(tokens) < 2 or not tokens[0].lower().startswith("q"):
                continue
            models = [i for i, token in enumerate(tokens) if NPN_MODEL.search(token.lower())]
            if not models:
                continue
            nodes = tokens[1 : models[0]]
            if len(nodes) < 3:
                raise ValueError(f"{path}: npn13G2 with fewer than three nodes: {line.strip()}")
            device = ".".join(tokens[0].lower().split(".")[1:-1]) or tokens[0].lower()
            if device in terminals:
                raise ValueError(f"{path}: npn13G2 {device} listed twice")
            terminals[device] = (nodes[0].lower(), nodes[2].lower())
    if not terminals:
        raise ValueError(f"{path}: no npn13G2 in the listing")
    return terminals


def largest_vce(t, voltages, terminals, start=None):
    """Return the largest collector-emitter voltage from start on, its device and its time."""
    t = np.asarray(t, dtype=float)
    keep = np.ones(t.shape, dtype=bool) if start is None else t >= start
    if not keep.any():
        raise ValueError("no sample after the start")

    def node(name):
        if name in ("0", "gnd"):
            return np.zeros_like(t)
        if name not in voltages:
            raise ValueError(f"node {name} was not saved, so the Vce of an npn13G2 cannot be checked")
        values = np.asarray(voltages[name], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"node {name} has the wrong length or a NaN")
        return values

    # Take the worst device, then its worst time
    worst = (-math.inf, None, None)
    for device, (collector, emitter) in sorted(terminals.items()):
        vce = (node(collector) - node(emitter))[keep]
        i = int(np.argmax(vce))
        if vce[i] > worst[0]:
            worst = (float(vce[i]), device, float(t[keep][i]))
    return worst


def run_vce(path, t, terminals):
    """Return the largest Vce of a run from its terminal voltages, which must share the signals' time points."""
    t_nodes, nodes = read_table(path)
    if t_nodes.shape != t.shape or abs(t_nodes - t).max() > 0:
        raise ValueError(f"{path.name} and the signals have different time points")
    return largest_vce(t_nodes, nodes, terminals)
