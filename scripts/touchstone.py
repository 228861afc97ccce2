# KOMRA Touchstone files

import argparse
import pathlib
import sys

from signoff_runs import ROOT, configuration, first_line, run_all, simulate

sys.path.insert(0, str(ROOT))

from komra.sparam import read_sparameters  # noqa: E402

CONFIG = pathlib.Path("signoff/komra.toml")
FOLDER = pathlib.Path("build/touchstone")
RANGES = ("hg", "lg")


def write_touchstone(data, path, comment):
    """Write the 4-port that ngspice wrote with wrdata as a Touchstone file, and return the network."""
    network = read_sparameters(data)
    network.comments = comment
    network.write_touchstone(str(path.with_suffix("")), skrf_comment=False, form="ri")
    return network


def run(corner):
    """Run the sp bench at one corner and write a Touchstone file of each range."""
    out = FOLDER / "runs" / corner
    finished, facts = simulate(CONFIG, "sp", corner, out)
    result = {"corner": corner, "files": [], "failure": facts["failure"], "netlist": facts["netlist"]}
    if finished is None:
        return result
    if finished.returncode not in (0, 1):
        result["failure"] = f"signoff sim exited with {finished.returncode}; {first_line(finished)}; log {facts['log']}"
        return result

    # Convert each range's data
    for name in RANGES:
        data = ROOT / out / "spec" / "sp" / corner / f"sp_{name}.txt"
        path = ROOT / FOLDER / f"komra_{name}_{corner}.s4p"
        comment = (
            f"KOMRA {name.upper()} range at corner {corner}, from the sp bench run by scripts/touchstone.py\n"
            f"Ports 1 to 4 are INP, INN, OUTP and OUTN, 50 ohm each, outputs loaded with 1 kohm and 100 fF\n"
            f"Netlists: {facts['netlist'] or 'not reported'}"
        )
        try:
            network = write_touchstone(data, path, comment)
        except (OSError, ValueError) as error:
            result["failure"] = f"{name}: {error}; log {facts['log']}"
            return result
        result["files"].append((path.relative_to(ROOT), len(network.f)))
    return result


def describe(result):
    if result["failure"]:
        return f"{result['corner']}: FAILED, {result['failure']}"
    return f"{result['corner']}: " + ", ".join(f"{path} ({points} points)" for path, points in result["files"])


def main():
    parser = argparse.ArgumentParser(description="Write the 4-port S-parameters of each range at every corner")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time, one core each")
    arguments = parser.parse_args()
    corners = [corner["name"] for corner in configuration(CONFIG)["corner"]]
    (ROOT / FOLDER / "runs").mkdir(parents=True, exist_ok=True)
    print(f"running the sp bench at {len(corners)} corners on {arguments.jobs} workers")
    results = run_all([(run, corner) for corner in corners], arguments.jobs, describe)
    failures = [result for result in results if result["failure"]]
    print(f"wrote {sum(len(result['files']) for result in results)} Touchstone files to {FOLDER}, {len(failures)} corners failed")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
