# Bad input bench figures

import os
import pathlib

import numpy as np

from komra.settle import settle_time
from komra.transient import read_npn_terminals, read_table, run_vce, window_mean

# Baseline, bands and recovery time
BASELINE = 100e-9
COLLECTOR_BAND = 25e-3
OUTPUT_CM_BAND = 25e-3
OUTPUT_DIFFERENTIAL_BAND = 10e-3
RECOVERY_LIMIT = 2e-6
OBSERVED = 2.5e-6
NODES = ("fault", "vcc", "vcmi", "hg", "outp", "outn", "xdut.colp", "xdut.coln", "vcc#branch")


def fault_window(t, marker):
    """Return the times at which the fault marker rises and falls through one half."""
    high = marker > 0.5
    edges = np.flatnonzero(high[1:] != high[:-1])
    if high[0] or edges.size != 2:
        raise ValueError(f"the fault marker must rise once and fall once, it changes {edges.size} times")
    rise, fall = edges
    crossing = lambda i: t[i] + (0.5 - marker[i]) * (t[i + 1] - t[i]) / (marker[i + 1] - marker[i])
    return float(crossing(rise)), float(crossing(fall))


def recovery(t, signals, start, restore):
    """Return the recovery time after restore, the quantity that took longest, and the baselines."""
    if start - BASELINE < t[0]:
        raise ValueError(f"the fault starts at {1e9 * start:.1f} ns, less than {1e9 * BASELINE:.0f} ns into the run")
    if t[-1] < restore + OBSERVED * (1 - 1e-9):
        raise ValueError(f"the run ends {1e9 * (t[-1] - restore):.0f} ns after the input is restored, not {1e9 * OBSERVED:.0f} ns")

    # Take the operating point from the window before the fault
    output_cm = (signals["outp"] + signals["outn"]) / 2
    output_differential = signals["outp"] - signals["outn"]
    baseline = {
        "output_cm": window_mean(t, output_cm, start - BASELINE, start),
        "output_differential": window_mean(t, output_differential, start - BASELINE, start),
    }

    # Time each quantity back into its band
    quantities = {
        "collector common mode": ((signals["xdut.colp"] + signals["xdut.coln"]) / 2 - signals["vcmi"], COLLECTOR_BAND),
        "output common mode": (output_cm - baseline["output_cm"], OUTPUT_CM_BAND),
        "differential output": (output_differential - baseline["output_differential"], OUTPUT_DIFFERENTIAL_BAND),
    }
    keep = t <= restore + OBSERVED
    times = {
        name: settle_time(t[keep], error[keep], target=0.0, band=band, t_start=restore, run_length=OBSERVED)
        for name, (error, band) in quantities.items()
    }
    slowest = max(times, key=times.get)
    return times[slowest], slowest, times, baseline


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    t, signals = read_table(folder / "bad.txt")
    for node in NODES:
        if node not in signals:
            raise ValueError(f"bad.txt has no {node}")
    start, restore = fault_window(t, signals["fault"])
    print(f"fault from {1e9 * start:.1f} to {1e9 * restore:.1f} ns")

    # Measure the supply current before and during the fault
    # ngspice counts branch current into the positive terminal, so the supply delivers -i.
    supply = -signals["vcc#branch"]
    idle = window_mean(t, supply, start - BASELINE, start)
    if not idle > 0:
        raise ValueError(f"the supply delivers {1e3 * idle:.3f} mA before the fault")
    during = window_mean(t, supply, start, restore)
    inside = (t >= start) & (t <= restore)
    peak = float(supply[inside].max())
    print(f"supply current {1e3 * idle:.2f} mA before the fault, {1e3 * during:.2f} mA mean and {1e3 * peak:.2f} mA peak during it")

    # Time the return to the operating point
    settle, slowest, times, baseline = recovery(t, signals, start, restore)
    print(f"output common mode {baseline['output_cm']:.4f} V and differential output {1e3 * baseline['output_differential']:+.3f} mV before the fault")
    for name, value in times.items():
        print(f"{name} back in its band {1e9 * value:.1f} ns after the input is restored")
    if settle >= OBSERVED:
        print(f"the circuit does not return to its operating point within {1e9 * OBSERVED:.0f} ns, so the figure is that window")
    else:
        print(f"the circuit returns to its operating point {1e9 * settle:.1f} ns after the input is restored, the {slowest} last")

    # Find the largest Vce of any npn13G2 over the whole run
    terminals = read_npn_terminals(folder / "listing.txt")
    vce, device, when = run_vce(folder / "terminals.txt", t, terminals)
    print(f"largest Vce of {len(terminals)} npn13G2: {vce:.3f} V in {device} at {1e9 * when:.2f} ns")

    print(f"vce_max_v = {vce:.4f}")
    print(f"supply_idle_ma = {1e3 * idle:.4f}")
    print(f"supply_fault_ma = {1e3 * during:.4f}")
    print(f"supply_peak_ma = {1e3 * peak:.4f}")
    print(f"recovery_ns = {1e9 * settle:.3f}")


if __name__ == "__main__":
    main()
