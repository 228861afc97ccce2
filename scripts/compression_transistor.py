# KOMRA large-signal gain on transistors

import argparse
import math
import pathlib
import sys
import time

from signoff_runs import ROOT, first_line, read_figures, run_all, simulate

sys.path.insert(0, str(ROOT))

from komra.harmonic import fundamental  # noqa: E402
from komra.model import available_amplitude  # noqa: E402
from komra.wrdata import read_wrdata  # noqa: E402

CONFIG = pathlib.Path("scripts/records.toml")
BENCH = "compression"
FOLDER = pathlib.Path("build/compression")
DATA_FILE = "compression.txt"
FREQUENCY = 5e9
PERIODS = 10
HG_LEVELS = {"hg": 1, "lg": 0}

# The deck runs 40 ns. The gain is taken over the last 10 periods, and the 10 periods that end
# 10 ns earlier must give the same gain within this figure, or the run counts as not settled.
SETTLED_DB = 0.01
EARLIER_S = 10e-9
RUN_S = 40e-9

# Agreement of the fitted source with the peak that the deck prints
# The 1 ps grid of the deck is interpolated from steps of up to 4 ps, which reads a 5 GHz
# sine about 0.13 percent low. Source and output lose the same share, so the gain keeps it.
SOURCE_AGREEMENT = 5e-3

def measure(folder, range_name, pin_dbm, figures):
    """Return the transducer gain in dB over the last periods and its change over the last 10 ns."""
    # Check that the deck ran at the point asked for
    for name, wanted in (("hg", HG_LEVELS[range_name]), ("pin_dbm", pin_dbm), ("source_peak_v", float(available_amplitude(pin_dbm)))):
        if name not in figures:
            raise ValueError(f"the deck printed no {name}")
        if not math.isclose(figures[name], wanted, rel_tol=1e-4, abs_tol=1e-9):
            raise ValueError(f"the deck ran at {name} = {figures[name]:g}, not {wanted:g}")

    # Find the one data file of the run
    paths = sorted((folder / "spec" / BENCH).glob(f"*/{DATA_FILE}"))
    if len(paths) != 1:
        raise ValueError(f"{len(paths)} files {DATA_FILE} under {folder / 'spec' / BENCH}, not one")
    times, vectors = read_wrdata(paths[0], ["outd", "sourced"])
    if not math.isclose(times[-1], RUN_S, abs_tol=1e-12):
        raise ValueError(f"the record ends at {times[-1]:g} s, not at the {RUN_S:g} s of the deck")

    # Fit the last periods and the periods that end 10 ns earlier
    gains = []
    for end in (times[-1], times[-1] - EARLIER_S):
        kept = times <= end + 1e-6 / FREQUENCY
        output = fundamental(times[kept], vectors["outd"][kept], FREQUENCY, PERIODS)
        source = fundamental(times[kept], vectors["sourced"][kept], FREQUENCY, PERIODS)
        if not math.isclose(abs(source), figures["source_peak_v"], rel_tol=SOURCE_AGREEMENT):
            raise ValueError(f"the source reads {abs(source):.6g} V peak, not the {figures['source_peak_v']:.6g} V of the deck")
        if abs(output) == 0:
            raise ValueError("the output has no fundamental")
        gains.append(20 * math.log10(abs(output) * 2 / abs(source)))
    return gains[0], gains[0] - gains[1]


def run(corner, range_name, pin_dbm, out):
    """Run one point and return its result."""
    folder = pathlib.Path(out) / f"{corner}.{range_name}.{pin_dbm:g}dBm"
    at = [f"hg={HG_LEVELS[range_name]}", f"pin_dbm={pin_dbm:g}"]
    finished, facts = simulate(CONFIG, BENCH, corner, folder, at=at)
    result = {"corner": corner, "range": range_name, "pin_dbm": pin_dbm, "gain_db": None, "change_db": None} | facts
    if finished is None:
        return result
    try:
        if finished.returncode != 0:
            raise ValueError(f"signoff sim exited with {finished.returncode}")
        figures = {name: float(value) for name, value in read_figures(BENCH, corner, finished.stdout).items()}
        gain, change = measure(ROOT / folder, range_name, pin_dbm, figures)
        if not abs(change) <= SETTLED_DB:
            raise ValueError(f"not settled, the gain moved {change:+.4f} dB over the last {EARLIER_S * 1e9:g} ns")
        result["gain_db"], result["change_db"] = gain, change
    except (OSError, ValueError) as error:
        result["failure"] = f"{error}; {first_line(finished)}; log {facts['log']}"
    return result


def describe(result):
    """Return a line of progress for one finished run."""
    point = f"{result['range']} at {result['corner']}, {result['pin_dbm']:g} dBm"
    if result["failure"]:
        return f"{point}: {result['seconds']:.0f} s, FAILED, {result['failure']}"
    return f"{point}: {result['seconds']:.0f} s, gain {result['gain_db']:.3f} dB, {result['change_db']:+.4f} dB over the last 10 ns"


def transducer_gains(points, jobs, out):
    """Run each point, a corner, a range ("hg" or "lg") and an input power in dBm, and return a result for each in order.

    A result holds the point, gain_db (the transducer gain at 5 GHz), change_db (its change over
    the last 10 ns), the seconds taken, the netlists that signoff names, the log file, and
    a failure text, with no gain, where the run or its measurement failed.
    """
    points = [(corner, range_name, float(pin_dbm)) for corner, range_name, pin_dbm in points]
    unknown = [range_name for _, range_name, _ in points if range_name not in HG_LEVELS]
    if unknown:
        raise ValueError(f"no range {', '.join(unknown)}; the ranges are {', '.join(HG_LEVELS)}")
    if len(set(points)) != len(points):
        raise ValueError("a point is given twice")
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    print(f"running {len(points)} points of {BENCH} on {jobs} workers", flush=True)
    results = run_all([(run, *point, out) for point in points], jobs, describe)
    order = {point: i for i, point in enumerate(points)}
    results.sort(key=lambda result: order[(result["corner"], result["range"], result["pin_dbm"])])
    return results


def main():
    parser = argparse.ArgumentParser(description="Run the compression bench of the whole circuit at some input powers")
    parser.add_argument("--corner", nargs="+", default=["tt"], help="corners (default tt)")
    parser.add_argument("--range", nargs="+", default=["hg"], choices=sorted(HG_LEVELS), help="ranges (default hg)")
    parser.add_argument("--pin", nargs="+", type=float, required=True, metavar="DBM", help="available input powers in dBm")
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one core each (default 3)")
    parser.add_argument("--out", type=pathlib.Path, default=FOLDER, help=f"folder of the run folders (default {FOLDER})")
    arguments = parser.parse_args()

    # Run every point
    points = [(corner, range_name, pin) for corner in arguments.corner for range_name in arguments.range for pin in arguments.pin]
    started = time.monotonic()
    try:
        results = transducer_gains(points, arguments.jobs, arguments.out)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    print(f"finished {len(results)} runs in {time.monotonic() - started:.0f} s")

    # Print the table
    print()
    print("| Corner | Range | Pin | Gain | Change over the last 10 ns | Time | Netlists |")
    print("|---|---|---|---|---|---|---|")
    for result in results:
        point = f"| {result['corner']} | {result['range']} | {result['pin_dbm']:g} dBm |"
        if result["failure"]:
            print(f"{point} failed: {result['failure']} | | {result['seconds']:.0f} s | {result['netlist']} |")
        else:
            print(f"{point} {result['gain_db']:.3f} dB | {result['change_db']:+.4f} dB | {result['seconds']:.0f} s | {result['netlist']} |")
    if any(result["failure"] for result in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
