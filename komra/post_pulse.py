# Pulse bench figures

import os
import pathlib

from komra.settle import rise_time
from komra.transient import mean_power, read_npn_terminals, read_table, run_vce, step_gain_db, window_mean

# Event times of benches/pulse.sp
EDGE = {"hg": 2300e-9, "lg": 1200e-9}
IDLE = {"hg": (100e-9, 200e-9), "lg": (1100e-9, 1200e-9)}
SETTLE = 2e-9
LENGTH = 0.9e-9
EDGE_SPAN = (-0.1e-9, 1e-9)
CHANGE = {"lg": 200e-9, "hg": 1300e-9}
CHANGE_SPAN = 500e-9


def check_range(t, signals, name, start, stop):
    """Raise unless HG sits at the level of the named range from start to stop."""
    hg = window_mean(t, signals["hg"], start, stop)
    vcc = window_mean(t, signals["vcc"], start, stop)
    high = hg > 0.9 * vcc
    if high != (name == "hg") or (not high and hg > 0.1 * vcc):
        raise ValueError(f"HG is at {hg:.3f} V from {start:g} to {stop:g} s, not in range {name}")


def gate_edge(t, gate, change):
    """Return the 10 to 90 percent edge of the switch gate after the HG change at time change."""
    inside = (t >= change - 50e-9) & (t <= change + CHANGE_SPAN)
    start = window_mean(t, gate, change - 50e-9, change)
    end = window_mean(t, gate, change + CHANGE_SPAN - 50e-9, change + CHANGE_SPAN)

    # Turn a falling edge over, so that one rise measure serves both
    sign = 1 if end > start else -1
    return rise_time(t[inside], sign * gate[inside], initial=sign * start, final=sign * end)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    t, signals = read_table(folder / "pulse.txt")
    for name in ("stim", "outp", "outn", "hg", "vcc", "vcc#branch", "xdut.xcore.gate"):
        if name not in signals:
            raise ValueError(f"pulse.txt has no {name}")
    output = signals["outp"] - signals["outn"]

    # Measure supply power while idle in each range
    power = {}
    for name, (start, stop) in IDLE.items():
        check_range(t, signals, name, start, stop)
        power[name] = mean_power(t, signals["vcc"], signals["vcc#branch"], start, stop)
        print(f"supply power, {name.upper()} idle: {1e3 * power[name]:.2f} mW")

    # Measure the settled pulse gain in each range
    gain = {}
    for name, edge in EDGE.items():
        check_range(t, signals, name, edge - LENGTH, edge + SETTLE + LENGTH)
        gain[name] = step_gain_db(t, output, signals["stim"], edge, SETTLE, LENGTH)
        gate = window_mean(t, signals["xdut.xcore.gate"], edge - LENGTH, edge)
        print(f"pulse gain, {name.upper()}: {gain[name]:.2f} dB, switch gate at {gate:.3f} V before the pulse")

    # Measure the HG rise against the settled levels
    edge = EDGE["hg"]
    inside = (t >= edge + EDGE_SPAN[0]) & (t <= edge + EDGE_SPAN[1])
    levels = {}
    for name, wave in (("source", signals["stim"]), ("output", output)):
        levels[name] = (window_mean(t, wave, edge - LENGTH, edge), window_mean(t, wave, edge + SETTLE, edge + SETTLE + LENGTH))
    source_rise = rise_time(t[inside], signals["stim"][inside], initial=levels["source"][0], final=levels["source"][1])
    rise = rise_time(t[inside], output[inside], initial=levels["output"][0], final=levels["output"][1])
    print(f"source edge, 10 to 90 percent: {1e12 * source_rise:.1f} ps, {inside.sum()} points in the edge window")

    # Measure the switch gate edge of both range changes
    edges = {name: gate_edge(t, signals["xdut.xcore.gate"], change) for name, change in CHANGE.items()}
    for name, edge in edges.items():
        print(f"switch gate edge into {name.upper()}, 10 to 90 percent: {1e9 * edge:.2f} ns")

    # Find the largest Vce of any npn13G2 over the whole run
    terminals = read_npn_terminals(folder / "listing.txt")
    vce, device, when = run_vce(folder / "terminals.txt", t, terminals)
    print(f"largest Vce of {len(terminals)} npn13G2: {vce:.3f} V in {device} at {1e9 * when:.2f} ns")

    print(f"power_mw = {1e3 * max(power.values()):.4f}")
    print(f"pulse_gain_hg_db = {gain['hg']:.4f}")
    print(f"rise_hg_ps = {1e12 * rise:.3f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"gate_edge_ns = {1e9 * min(edges.values()):.3f}")


if __name__ == "__main__":
    main()
