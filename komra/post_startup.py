# Start-up bench figures

import os
import pathlib

from komra.settle import settle_time
from komra.transient import largest_vce, read_npn_terminals, read_table

# Ramp end, band and ranges of benches/startup.sp
RAMP_END = 100e-9
BAND = 25e-3
RANGES = ("hg", "lg")


def start_up(folder, name, terminals):
    """Return the settling time and the largest Vce of the start-up in one range."""
    t, signals = read_table(folder / f"startup_{name}.txt")
    for node in ("vcc", "vcmi", "hg", "xdut.colp", "xdut.coln"):
        if node not in signals:
            raise ValueError(f"startup_{name}.txt has no {node}")
    if t[-1] <= RAMP_END:
        raise ValueError(f"the {name} run ends at {t[-1]:g} s, before the ramp does")

    # Check that HG sits at the level of the range once the ramp is over
    high = signals["hg"][-1] > 0.9 * signals["vcc"][-1]
    low = signals["hg"][-1] < 0.1 * signals["vcc"][-1]
    if not (high if name == "hg" else low):
        raise ValueError(f"HG ends at {signals['hg'][-1]:.3f} V in the {name} run")

    # Measure when the collector common mode stays within the band around VCMI
    error = (signals["xdut.colp"] + signals["xdut.coln"]) / 2 - signals["vcmi"]
    settle = settle_time(t, error, target=0.0, band=BAND, t_start=RAMP_END, run_length=t[-1])
    print(f"{name.upper()} start-up: collector common mode ends {1e3 * error[-1]:+.2f} mV from VCMI, settles in {1e9 * settle:.1f} ns")
    if settle == t[-1]:
        print(f"{name.upper()} start-up: the collector common mode never stays within 25 mV of VCMI, so the figure is the run length")

    # Find the largest Vce of any npn13G2
    t_nodes, nodes = read_table(folder / f"terminals_{name}.txt")
    if t_nodes.shape != t.shape or abs(t_nodes - t).max() > 0:
        raise ValueError(f"startup_{name}.txt and terminals_{name}.txt have different time points")
    vce, device, when = largest_vce(t_nodes, nodes, terminals)
    print(f"{name.upper()} start-up: largest Vce of {len(terminals)} npn13G2 {vce:.3f} V in {device} at {1e9 * when:.2f} ns")
    return settle, vce


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    terminals = read_npn_terminals(folder / "listing.txt")
    results = [start_up(folder, name, terminals) for name in RANGES]
    print(f"settle_ns = {1e9 * max(settle for settle, _ in results):.3f}")


if __name__ == "__main__":
    main()
