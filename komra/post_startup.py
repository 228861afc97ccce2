# Start-up bench figures

import os
import pathlib

import numpy as np

from komra.settle import settle_time
from komra.transient import read_npn_terminals, read_table, run_vce

# Sequences of benches/startup.sp
# Each gives its file prefix, its figure, the ramp of VCC and HG, the ramp of VCMI, IREF and
# the source, and the time after the last ramp that counts when it never settles. The 100 ns
# sequence keeps the rule of its locked row, whose figure is the whole run length then.
SEQUENCES = {
    "together": {"prefix": "", "figure": "settle_ns", "supply": (0.0, 100e-9), "references": (0.0, 100e-9), "window": None},
    "late": {"prefix": "late_", "figure": "settle_late_ns", "supply": (0.0, 100e-9), "references": (1000e-9, 1100e-9), "window": 1500e-9},
    "slow": {"prefix": "slow_", "figure": "settle_slow_ns", "supply": (0.0, 10e-6), "references": (0.0, 10e-6), "window": 1500e-9},
}
BAND = 25e-3
RANGES = ("hg", "lg")


def check_ramp(t, wave, final, ramp, label):
    """Raise unless wave sits at zero before its ramp, halfway in its middle and at final after it."""
    start, end = ramp
    before = np.interp(start, t, wave)
    middle = np.interp((start + end) / 2, t, wave)
    after = wave[t >= end]
    if abs(before) > 0.02 * final or not 0.3 * final < middle < 0.7 * final or np.any(abs(after - final) > 0.01 * final):
        raise ValueError(
            f"{label} does not ramp from {1e9 * start:g} to {1e9 * end:g} ns "
            f"({before:.3f}, {middle:.3f} V, then {after.min():.3f} to {after.max():.3f} V against {final:.3f} V)"
        )


def start_up(folder, sequence, name, terminals):
    """Return the settling time and the largest Vce of one sequence in one range."""
    setting = SEQUENCES[sequence]
    label = f"{name.upper()} {sequence}"
    stem = f"{setting['prefix']}{name}"
    t, signals = read_table(folder / f"startup_{stem}.txt")
    for node in ("vcc", "vcmi", "hg", "xdut.colp", "xdut.coln"):
        if node not in signals:
            raise ValueError(f"startup_{stem}.txt has no {node}")
    ramp_end = max(setting["supply"][1], setting["references"][1])
    if t[-1] <= ramp_end:
        raise ValueError(f"the {label} run ends at {t[-1]:g} s, before the last ramp does")

    # Check that each source ramps when the sequence says
    vcc, vcmi = signals["vcc"][-1], signals["vcmi"][-1]
    if not (vcc > 0 and vcmi > 0):
        raise ValueError(f"the {label} run ends with VCC at {vcc:.3f} V and VCMI at {vcmi:.3f} V")
    check_ramp(t, signals["vcc"], vcc, setting["supply"], f"VCC of the {label} run")
    check_ramp(t, signals["vcmi"], vcmi, setting["references"], f"VCMI of the {label} run")

    # Check that HG sits at the level of the range once the ramp is over
    high = signals["hg"][-1] > 0.9 * vcc
    low = signals["hg"][-1] < 0.1 * vcc
    if not (high if name == "hg" else low):
        raise ValueError(f"HG ends at {signals['hg'][-1]:.3f} V in the {label} run")

    # Measure when the collector common mode stays within the band around VCMI
    error = (signals["xdut.colp"] + signals["xdut.coln"]) / 2 - signals["vcmi"]
    window = t[-1] if setting["window"] is None else setting["window"]
    if setting["window"] is not None and t[-1] < ramp_end + window * (1 - 1e-9):
        raise ValueError(f"the {label} run ends {1e9 * (t[-1] - ramp_end):.0f} ns after its last ramp, not {1e9 * window:.0f} ns")
    settle = settle_time(t, error, target=0.0, band=BAND, t_start=ramp_end, run_length=window)
    print(f"{label} start-up: collector common mode ends {1e3 * error[-1]:+.2f} mV from VCMI, settles {1e9 * settle:.1f} ns after the last ramp")
    if settle == window:
        print(f"{label} start-up: the collector common mode never stays within 25 mV of VCMI, so the figure is the run length")

    # Find the largest Vce of any npn13G2
    vce, device, when = run_vce(folder / f"terminals_{stem}.txt", t, terminals)
    print(f"{label} start-up: largest Vce of {len(terminals)} npn13G2 {vce:.3f} V in {device} at {1e9 * when:.2f} ns")
    return settle, (vce, device, when, name)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    terminals = read_npn_terminals(folder / "listing.txt")
    for sequence, setting in SEQUENCES.items():
        results = [start_up(folder, sequence, name, terminals) for name in RANGES]
        vce, device, when, name = max(peak for _, peak in results)
        print(f"{sequence} sequence: largest Vce over both ranges {vce:.3f} V in {device} at {1e9 * when:.2f} ns, {name.upper()}")
        print(f"{setting['figure']} = {1e9 * max(settle for settle, _ in results):.3f}")


if __name__ == "__main__":
    main()
