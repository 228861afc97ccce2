# KOMRA datasheet plots

import pathlib
import re
import shutil
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

import layout_png  # noqa: E402
from signoff_runs import ROOT, configuration, first_line, read_figures, run_all, simulate  # noqa: E402

sys.path.insert(0, str(ROOT))

from komra import ac, post_noise  # noqa: E402
from komra.wrdata import read_wrdata  # noqa: E402

CONFIG = pathlib.Path("signoff/komra.toml")
FOLDER = pathlib.Path("build/plots")
PLOT_FOLDER = pathlib.Path("doc/plots")
WORKERS = 3
BENCHES = ("ac", "noise")
RANGES = {"hg": "HG", "lg": "LG"}

# Figures that each curve must give again, within the rounding of the printed figure
FIGURE_TOLERANCE = 0.01
GAIN_HZ = 5e9
MATCH_HZ = (1e9, 10e9)

# Picture size and marks
SIZE_INCH = (6.0, 4.0)
DPI = 100
LIMIT_STYLE = {"color": "black", "linestyle": "--", "linewidth": 1.2}
MARK_STYLE = {"color": "0.45", "linestyle": ":", "linewidth": 1.0}
WINDOW_COLOR = "0.92"

# The model is drawn up to 0 dBm, where the gain of every corner has fallen by 7 dB or more
COMPRESSION_TOP_DBM = 0.0


def netlist_caption(config, results):
    """Return the words that name the netlists of the runs, from the line that signoff sim prints."""
    netlists = {result["netlist"] for result in results}
    if len(netlists) != 1:
        raise ValueError(f"the runs name different netlists: {sorted(netlists)}")
    netlist = netlists.pop()
    cells = config["library"]["cells"]
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}

    # Take every listed cell as extracted where signoff names no schematic
    if netlist == "Configured netlists":
        schematic = []
    elif netlist.startswith("Schematic of "):
        schematic = netlist[len("Schematic of "):].split(", ")
    else:
        raise ValueError(f"signoff sim names no netlists, it printed '{netlist or 'nothing'}'")
    if any(cell not in cells for cell in schematic):
        raise ValueError(f"signoff sim names schematics {schematic} outside the cells {cells}")
    extracted = [cell for cell in cells if cell not in schematic]
    if any(cell not in drawn for cell in extracted):
        raise ValueError(f"cells {extracted} are neither schematic nor drawn")
    if not schematic:
        return f"Extracted {', '.join(extracted[:-1])} and {extracted[-1]}"
    return f"Extracted {' and '.join(extracted)}, schematic {' and '.join(schematic)}"


def run(bench, corner):
    """Run one bench at one corner into its own folder and return the result."""
    out = FOLDER / f"{bench}_{corner}"
    finished, facts = simulate(CONFIG, bench, corner, out)
    result = {"bench": bench, "corner": corner, "out": out, "figures": {}} | facts
    if finished is None:
        return result
    if finished.returncode != 0:
        result["failure"] = f"signoff sim exited with {finished.returncode}; {first_line(finished)}; log {facts['log']}"
        return result
    try:
        result["figures"] = read_figures(bench, corner, finished.stdout)
    except ValueError as error:
        result["failure"] = f"{error}; log {facts['log']}"
    return result


def describe(result):
    state = result["failure"] or "done"
    return f"{result['bench']} at {result['corner']}: {state}, {result['seconds']:.0f} s"


def check_figure(result, name, value):
    """Check a value read from the run's files against the figure that the run printed."""
    try:
        printed = float(result["figures"][name])
    except (KeyError, ValueError):
        raise ValueError(f"{result['bench']} at {result['corner']} printed no figure {name}") from None
    if abs(printed - value) > FIGURE_TOLERANCE:
        raise ValueError(f"{result['bench']} at {result['corner']}: {name} is {value:.4f} in the files, {printed} printed")


def read_ac(result):
    """Return the frequencies, gain and S11 in dB of each range of one ac run."""
    folder = ROOT / result["out"] / "spec" / "ac" / result["corner"]
    curves = {}
    for name in RANGES:
        path = folder / f"ac_{name}.txt"
        print(f"reading {path.relative_to(ROOT)}", flush=True)
        frequency, vectors = read_wrdata(path, ["outd", "vind", "iind"])
        gain = ac.transducer_gain_db(vectors["outd"])
        s11 = ac.s11_db(vectors["vind"], vectors["iind"])
        check_figure(result, f"gain_{name}_db", ac.value_at(frequency, gain, GAIN_HZ))
        check_figure(result, f"s11_{name}_db", ac.largest_between(frequency, s11, *MATCH_HZ))
        curves[name] = {"frequency": frequency, "gain": gain, "s11": s11}
    return curves


def read_noise(result):
    """Return the frequencies and the noise figure in dB of one noise run."""
    folder = ROOT / result["out"] / "spec" / "noise" / result["corner"]
    spot_frequency, _, spot_nf, _ = post_noise.figures(folder)
    frequency, nf = post_noise.sweep(folder, spot_frequency, spot_nf)
    check_figure(result, "nf_db", spot_nf)
    return {"frequency": frequency, "nf": nf}


# Readers of one run of each bench
READERS = {"ac": read_ac, "noise": read_noise}


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_INCH, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.25)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    return figure, axes


def frequency_axis(axes, start, stop, ticks):
    axes.set_xscale("log")
    axes.set_xlim(start, stop)
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick / 1e9:g}" for tick in ticks])
    axes.set_xlabel("Frequency (GHz)")


def mark_frequency(axes, frequency, text=None):
    axes.axvline(frequency, **MARK_STYLE)
    if text is None:
        return
    axes.annotate(text, (frequency, 0.03), xycoords=("data", "axes fraction"), xytext=(-2, 0),
                  textcoords="offset points", fontsize=8, color="0.3", rotation=90, ha="right", va="bottom")


def mark_limit(axes, level, text, start=None, stop=None, above=True):
    if start is None:
        axes.axhline(level, **LIMIT_STYLE)
        start = axes.get_xlim()[0]
    else:
        axes.hlines(level, start, stop, **LIMIT_STYLE)
    axes.annotate(text, (start, level), xytext=(4, 3 if above else -3), textcoords="offset points", fontsize=8,
                  va="bottom" if above else "top")


def save(figure, axes, path, bench, caption, legend="lower left", columns=1):
    """Add the legend and the caption that names the run and the netlists, and write the PNG."""
    axes.legend(fontsize=8, loc=legend, ncol=columns, framealpha=0.9)
    run_text = f"signoff sim {CONFIG} {bench} --corner C --out {FOLDER}/{bench}_C, one curve a corner C"
    figure.text(0.02, 0.02, f"{caption}.\n{run_text}.\nDrawn by scripts/plots.py.", fontsize=7, color="0.25")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py", "Description": f"{caption}. {run_text}."})
    plt.close(figure)


def draw_gain(data, path, caption, name, limits):
    figure, axes = new_figure(f"KOMRA transducer gain, {RANGES[name]}")
    for corner, curves in data["ac"].items():
        axes.plot(curves[name]["frequency"], curves[name]["gain"], linewidth=1.3, label=corner)
    frequency_axis(axes, 1e8, 1e11, [1e8, 1e9, 5e9, 1e10, 1e11])
    axes.set_ylabel("Gain (dB)")
    for level, text, above in limits:
        mark_limit(axes, level, text, above=above)
    mark_frequency(axes, GAIN_HZ, "gain at 5 GHz")
    mark_frequency(axes, 10e9, "least bandwidth")
    save(figure, axes, path, "ac", caption)


def draw_gain_hg(data, path, caption):
    draw_gain(data, path, caption, "hg", [(14, "14 dB, least gain at 5 GHz", False)])


def draw_gain_lg(data, path, caption):
    draw_gain(data, path, caption, "lg", [(9, "9 dB, most gain at 5 GHz", True), (6, "6 dB, least gain at 5 GHz", False)])


def draw_s11(data, path, caption, name, legend):
    figure, axes = new_figure(f"KOMRA differential S11, {RANGES[name]}")
    axes.axvspan(*MATCH_HZ, color=WINDOW_COLOR, zorder=0)
    for corner, curves in data["ac"].items():
        inside = curves[name]["frequency"] <= 30e9
        axes.plot(curves[name]["frequency"][inside], curves[name]["s11"][inside], linewidth=1.3, label=corner)
    frequency_axis(axes, 1e8, 3e10, [1e8, 1e9, 1e10, 3e10])
    axes.set_ylabel("S11 (dB)")
    mark_limit(axes, -7, "-7 dB, largest S11 from 1 to 10 GHz", *MATCH_HZ)
    save(figure, axes, path, "ac", caption, legend)


def draw_s11_hg(data, path, caption):
    draw_s11(data, path, caption, "hg", "lower right")


def draw_s11_lg(data, path, caption):
    draw_s11(data, path, caption, "lg", "lower left")


def draw_noise_figure(data, path, caption):
    figure, axes = new_figure("KOMRA noise figure, HG, 100 ohm source at 290 K")
    for corner, curve in data["noise"].items():
        axes.plot(curve["frequency"], curve["nf"], linewidth=1.3, label=corner)
    frequency_axis(axes, 1e9, 2e10, [1e9, 2e9, 5e9, 1e10, 2e10])
    axes.set_ylabel("Noise figure (dB)")
    axes.set_ylim(0, max(6.0, max(curve["nf"].max() for curve in data["noise"].values()) + 0.5))
    mark_limit(axes, 5, "5 dB, largest noise figure at 5 GHz")
    mark_frequency(axes, GAIN_HZ)
    save(figure, axes, path, "noise", caption, "lower right", columns=3)


def draw_layout(cell, path):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    height = layout_png.render(str(gds), str(path))
    print(f"drew {gds.relative_to(ROOT)}, {layout_png.WIDTH} x {height} pixels", flush=True)


# Plots from the records of the model


def read_table(path, heading):
    """Return the column names and rows of the table under a heading of a record."""
    lines = (ROOT / path).read_text().splitlines()
    if f"## {heading}" not in lines:
        raise ValueError(f"{path} has no section {heading}")
    start = lines.index(f"## {heading}") + 1
    table = []
    for line in lines[start:]:
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3 or any(len(row) != len(table[0]) for row in table):
        raise ValueError(f"the table {heading} of {path} is garbled")
    return table[0], table[2:]


def number(text, unit=""):
    """Return the number of a table cell such as '-8.54 dBm'."""
    value = text.removesuffix(unit).strip()
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"'{text}' is not a number in {unit or 'plain figures'}") from None


def record_caption(path, target):
    """Return the caption of a model record's plot, naming the netlists that the record names."""
    found = re.search(r"which reports\s+'([^']*)'", (ROOT / path).read_text())
    if not found:
        raise ValueError(f"{path} names no netlists")
    netlist = found.group(1)
    if netlist == "Configured netlists":
        blocks = "the four extracted blocks"
    elif netlist.startswith("Schematic of "):
        blocks = f"the drawn blocks extracted and {netlist[len('Schematic of '):].replace(', ', ' and ')} as schematics"
    else:
        raise ValueError(f"{path} names netlists '{netlist}'")
    return f"From {path} (make {target}), the model fitted by the model bench on {blocks}"


def draw_compression(path):
    record = pathlib.Path("doc/records/compression.txt")
    names, rows = read_table(record, "Gain of the model against input power")
    _, checks = read_table(record, "Checks on the transistors")
    figure, axes = new_figure("KOMRA gain at 5 GHz against input power")
    rows = [row for row in rows if number(row[0]) <= COMPRESSION_TOP_DBM]
    power = [number(row[0]) for row in rows]
    colors = {}
    for column, name in enumerate(names[1:], start=1):
        corner, range_name = name.split()
        style = "-" if range_name == "HG" else "--"
        line, = axes.plot(power, [number(row[column]) for row in rows], style, linewidth=1.2, color=colors.get(corner),
                          label=f"{corner}" if range_name == "HG" else None)
        colors[corner] = line.get_color()
    for corner, range_name, dbm, _, transistors, _ in checks:
        if transistors.startswith("failed") or not transistors:
            raise ValueError(f"the check at {corner} {range_name} {dbm} failed")
        axes.plot(number(dbm, "dBm"), number(transistors, "dB"), "o", markersize=4, color=colors[corner],
                  markerfacecolor="none")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.plot([], [], "k-", label="HG, model")
    axes.plot([], [], "k--", label="LG, model")
    axes.plot([], [], "ko", markerfacecolor="none", label="transistors")
    axes.set_ylim(-5, 20)
    axes.axvline(-20, **LIMIT_STYLE)
    axes.annotate("-20 dBm, least LG P1dB", (-20, 0.97), xycoords=("data", "axes fraction"), xytext=(3, 0),
                  textcoords="offset points", fontsize=8, ha="left", va="top")
    caption = record_caption(record, "compression") + ", with transistor transients of the whole circuit"
    finish(figure, axes, path, caption, "lower left", columns=2)


def draw_group_delay(path):
    record = pathlib.Path("doc/records/group_delay.txt")
    names, rows = read_table(record, "Group delay")
    figure, axes = new_figure("KOMRA group delay, model lines and transistor points")
    frequency = [number(row[0], "GHz") for row in rows]
    colors = {}
    for column in range(1, len(names), 2):
        corner, range_name, _ = names[column].split()
        style = "-" if range_name == "HG" else "--"
        line, = axes.plot(frequency, [number(row[column]) for row in rows], style, linewidth=1.2, color=colors.get(corner),
                          label=corner if range_name == "HG" else None)
        colors[corner] = line.get_color()
        axes.plot(frequency, [number(row[column + 1]) for row in rows], "o", markersize=3, color=colors[corner],
                  markerfacecolor="none")
    axes.plot([], [], "k-", label="HG")
    axes.plot([], [], "k--", label="LG")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Group delay (ps)")
    finish(figure, axes, path, record_caption(record, "group-delay") + ", beside the transistors' ac run", "lower left", columns=3)


def draw_offset_yield(path):
    record = pathlib.Path("doc/records/offset_yield.txt")
    names, rows = read_table(record, "Distribution")
    figure, axes = new_figure("KOMRA input offset of 2000 model draws")
    centres = []
    for row in rows[:-1]:
        low, high = row[0].removesuffix(" mV").split(" to ")
        centres.append((float(low) + float(high)) / 2)
    for column, name in enumerate(names[1:], start=1):
        axes.step(centres, [int(row[column]) for row in rows[:-1]], where="mid", linewidth=1.2, label=name)
    for edge in (-6, 6):
        axes.axvline(edge, **LIMIT_STYLE)
    axes.annotate("3 x 2 mV", (6, 0.9), xycoords=("data", "axes fraction"), xytext=(3, 0), textcoords="offset points", fontsize=8)
    axes.set_xlabel("Input offset (mV)")
    axes.set_ylabel("Draws a 0.5 mV bin")
    finish(figure, axes, path, record_caption(record, "yield"), "upper left")


def finish(figure, axes, path, caption, legend, columns=1):
    """Add the legend and the caption of a record plot, and write the PNG."""
    axes.legend(fontsize=8, loc=legend, ncol=columns, framealpha=0.9)
    figure.text(0.02, 0.02, f"{caption}.\nDrawn by scripts/plots.py.", fontsize=7, color="0.25", wrap=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py", "Description": caption})
    plt.close(figure)


RECORD_PLOTS = {
    "compression": draw_compression,
    "group_delay": draw_group_delay,
    "offset_yield": draw_offset_yield,
}


# Plots, each a file name and the function that draws it
# The run plots take every run's data, read in full, and the words that name the netlists.
RUN_PLOTS = {
    "gain_hg": draw_gain_hg,
    "gain_lg": draw_gain_lg,
    "s11_hg": draw_s11_hg,
    "s11_lg": draw_s11_lg,
    "noise_figure": draw_noise_figure,
}
LAYOUT_PLOTS = {"layout_komra_core": "komra_core", "layout_komra_bias": "komra_bias", "layout_komra_output": "komra_output",
                "layout_komra_cmfb": "komra_cmfb", "layout_komra": "komra"}


def main():
    config = configuration(CONFIG)
    corners = [corner["name"] for corner in config["corner"]]
    if not corners or len(set(corners)) != len(corners):
        print(f"{CONFIG} and its includes give the corners {corners}, which must be present and distinct")
        return 1
    print(f"{len(corners)} corners in {CONFIG}: {', '.join(corners)}", flush=True)

    # Check the drawn blocks and the layer colours
    for cell in LAYOUT_PLOTS.values():
        if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
            print(f"no build/gds/{cell}.gds, run make layout first")
            return 1
    if not pathlib.Path(layout_png.LAYER_PROPERTIES).is_file():
        print(f"layer properties missing: {layout_png.LAYER_PROPERTIES}")
        return 1

    # Run every bench at every corner
    tasks = [(run, bench, corner) for bench in BENCHES for corner in corners]
    print(f"running {len(tasks)} runs of signoff sim, {WORKERS} at once", flush=True)
    results = run_all(tasks, WORKERS, describe)
    failed = [result for result in results if result["failure"]]
    for result in failed:
        print(f"failed: {result['bench']} at {result['corner']}: {result['failure']}")
    if failed:
        print(f"{len(failed)} of {len(results)} runs failed, so no plot is drawn")
        return 1

    # Read every run in full before any plot is drawn
    data = {bench: {} for bench in BENCHES}
    try:
        caption = netlist_caption(config, results)
        for bench in BENCHES:
            for corner in corners:
                result = next(result for result in results if (result["bench"], result["corner"]) == (bench, corner))
                data[bench][corner] = READERS[bench](result)
    except (OSError, ValueError) as error:
        print(f"cannot read the runs: {error}")
        return 1
    print(f"netlists: {caption}", flush=True)

    # Draw into the build folder, then move the whole set into place
    drafts = ROOT / FOLDER / "png"
    shutil.rmtree(drafts, ignore_errors=True)
    drafts.mkdir(parents=True)
    for name, draw in RUN_PLOTS.items():
        draw(data, drafts / f"{name}.png", caption)
        print(f"drew {name}.png", flush=True)
    for name, cell in LAYOUT_PLOTS.items():
        draw_layout(cell, drafts / f"{name}.png")
    try:
        for name, draw in RECORD_PLOTS.items():
            draw(drafts / f"{name}.png")
            print(f"drew {name}.png", flush=True)
    except (OSError, ValueError) as error:
        print(f"cannot draw from the records: {error}")
        return 1
    (ROOT / PLOT_FOLDER).mkdir(parents=True, exist_ok=True)
    for draft in sorted(drafts.glob("*.png")):
        target = ROOT / PLOT_FOLDER / draft.name
        shutil.move(draft, target)
        print(f"wrote {target.relative_to(ROOT)}, {target.stat().st_size} bytes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
