# KOMRA runs of signoff sim

import concurrent.futures
import pathlib
import re
import shlex
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMEOUT_S = 3600

FIGURE_LINE = re.compile(r"^(\S+) (\S+)((?: [^\s:]+=[^\s:]+)*): (.*)$")
FIGURE_ITEM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ", re.MULTILINE)

NETLIST_TEXT = [
    "## Netlists",
    "",
    "signoff names the netlists of each run. A drawn block that is not named as a schematic is its",
    "extracted layout.",
    "",
]


def configuration(path):
    """Return a configuration with the corners of every file that it includes before its own."""
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    corners = []
    for name in [included] if isinstance(included, str) else included:
        corners += configuration(name)["corner"]
    config["corner"] = corners + config.get("corner", [])
    return config


def read_figures(bench, corner, output):
    """Return the figures of the first line that signoff sim prints, as text by name.

    The line names the bench and the corner, then any parameters given with --at.
    """
    lines = output.splitlines()
    match = FIGURE_LINE.match(lines[0]) if lines else None
    if not match or match.group(1) != bench or match.group(2) != corner:
        raise ValueError(f"no figure line for {bench} at {corner}")
    figures = {}
    for item in match.group(4).split(", "):
        found = FIGURE_ITEM.match(item)
        if not found:
            raise ValueError(f"figure line reads {match.group(4)}")
        figures[found.group(1)] = found.group(2)
    return figures


def simulate(config, bench, corner, out, schematic=False, at=()):
    """Run one bench at one corner in its own folder, and return the finished process and facts of the run.

    at holds parameters as NAME=VALUE, one --at each. The facts are the seconds taken, the
    netlists that signoff names, the log file, and a failure text when the run timed out.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1"] + ["--schematic"] * schematic
    for item in at:
        command += ["--at", item]
    facts = {"seconds": 0.0, "netlist": "", "log": None, "failure": None}
    started = time.monotonic()
    try:
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        facts["seconds"] = time.monotonic() - started
        facts["failure"] = f"timed out after {TIMEOUT_S} s"
        return None, facts
    facts["seconds"] = time.monotonic() - started

    # Keep the whole output beside the run folder
    log = ROOT / pathlib.Path(f"{out}.log")
    log.write_text(shlex.join(command) + "\n" + finished.stdout + finished.stderr)
    facts["log"] = log.relative_to(ROOT)
    netlist = NETLIST_LINE.search(finished.stdout)
    facts["netlist"] = netlist.group(1) if netlist else ""
    return finished, facts


def first_line(finished):
    """Return the first line of the output, or the start of the errors if there is none."""
    return finished.stdout.splitlines()[0] if finished.stdout.strip() else finished.stderr.strip()[:300]


def netlist_lines(results):
    """Return the record's section that counts the runs of each set of netlists."""
    reported = [result["netlist"] or "not reported" for result in results if not result["failure"]]
    return NETLIST_TEXT + [f"- {netlist}, {reported.count(netlist)} runs" for netlist in sorted(set(reported))]


def run_all(tasks, workers, describe):
    """Run each task, a function and its arguments, on the workers, and print each result as it comes."""
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in tasks]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            print(f"[{len(results):3d}/{len(tasks)}] {describe(result)}", flush=True)
    return results
