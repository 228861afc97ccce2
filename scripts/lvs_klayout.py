# KLayout LVS of the drawn blocks
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
BLOCKS = ["komra_core", "komra_bias", "komra_output", "komra_cmfb", "komra"]
# The assembled IP is compared with the top level and its four blocks
SCHEMATICS = {"komra": ["komra_core", "komra_bias", "komra_output", "komra_cmfb", "komra"]}
# In flat mode the deck takes every label of the blocks for a top-level pin, and a net such as outp
# also carries the bias's label sinkp, so its strict port check fails on the assembly. Run the
# assembly without that check, and hold its top-level pins to the schematic's with PORT_CHECK.
ASSEMBLIES = {"komra"}
PORT_CHECK = """
import json, sys
import klayout.db as db
database = db.LayoutVsSchematic()
database.read(sys.argv[1])
xref = database.xref()
pairs = []
for circuit in xref.each_circuit_pair():
    if circuit.second() is None or circuit.second().name.lower() != sys.argv[2]:
        continue
    for pin in xref.each_pin_pair(circuit):
        if pin.second() is not None:
            pairs.append([pin.second().expanded_name(), pin.first().expanded_name() if pin.first() else None])
print(json.dumps(pairs))
"""
RUNS = os.path.join(ROOT, "build", "lvs_klayout")
RECORD = os.path.join(ROOT, "doc", "records", "lvs_klayout.txt")
TIMEOUT = 1800

# Kit devices that the schematic calls as subcircuits, with the element letter that the deck reads
DEVICE_LETTERS = {
    "npn13g2": "Q",
    "rppd": "R",
    "rsil": "R",
    "rhigh": "R",
    "cap_cmim": "C",
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
}

# The only emitter that the kit's npn13G2 cell draws; the model scales with Nx alone
NPN_EMITTER = {"we": "0.07u", "le": "0.9u"}


class DeckError(Exception):
    pass


def logical_lines(path):
    """Read a SPICE file as whole lines, with continuations joined and comments dropped."""
    lines = []
    for raw in open(path):
        text = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def deck_netlist(schematics, copy):
    """Write the schematics in the element form that the deck reads, and list what was changed."""
    changes = []
    emitters_added = []
    out = ["* %s in the element form of the kit's KLayout LVS deck, written by scripts/lvs_klayout.py"
           % " ".join(os.path.relpath(schematic, ROOT) for schematic in schematics)]
    lines = []
    for schematic in schematics:
        lines += logical_lines(schematic)
    for line in lines:
        fields = line.split()
        head = fields[0]
        letter = head[0].upper()
        if head.startswith("."):
            out.append(line)
            continue
        if letter == "X":
            positional = [f for f in fields[1:] if "=" not in f]
            params = [f for f in fields[1:] if "=" in f]
            model = positional[-1]
            if model.lower() not in DEVICE_LETTERS:
                out.append(line)
                continue
            nets = positional[:-1]
            element = DEVICE_LETTERS[model.lower()]
            if element == "Q":
                given = {p.split("=", 1)[0].lower() for p in params}
                added = ["%s=%s" % (k, v) for k, v in NPN_EMITTER.items() if k not in given]
                if added:
                    params += added
                    emitters_added.append(head)
            out.append(" ".join([element + head] + nets + [model] + params))
            continue
        if letter == "C":
            changes.append("%s: dropped, an ideal capacitor (wire load) that no layout draws" % head)
            continue
        out.append(line)
    if emitters_added:
        changes.insert(0, "%d npn13G2 devices got the drawn emitter %s, which the deck compares"
                       % (len(emitters_added), " ".join("%s=%s" % item for item in NPN_EMITTER.items())))
    with open(copy, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return changes


def summary(log_text):
    """Read the rows of the deck's Important Summary table."""
    rows = {}
    lines = []
    inside = False
    for line in log_text.splitlines():
        if "Important Summary" in line:
            inside = True
            rows, lines = {}, []
            continue
        if not inside:
            continue
        match = re.search(r"\|\s*([^|]+?)\s*\|\s*([^|]*?)\s*\|\s*$", line)
        if match:
            rows[match.group(1)] = match.group(2)
            lines.append("%-16s %s" % (match.group(1), match.group(2)))
        elif "ERROR" in line and "  - " in line:
            lines.append("error: " + line.split("  - ", 1)[1].strip())
        elif "=====" in line and len(rows) > 0:
            inside = False
    return rows, lines


def unmatched(lvsdb):
    """Count the items that the comparison left unmatched, as a pointer into the database."""
    try:
        import klayout.db as db

        database = db.LayoutVsSchematic()
        database.read(lvsdb)
        xref = database.xref()
        counts = {"circuits": 0, "nets": 0, "devices": 0, "pins": 0}
        for pair in xref.each_circuit_pair():
            if pair.status() != db.NetlistCrossReference.Match:
                counts["circuits"] += 1
            for kind, items in (("nets", xref.each_net_pair(pair)), ("devices", xref.each_device_pair(pair)),
                                ("pins", xref.each_pin_pair(pair))):
                counts[kind] += sum(1 for item in items if item.status() != db.NetlistCrossReference.Match)
    except Exception as error:
        return ["unmatched items not counted, %s could not be read: %s" % (os.path.relpath(lvsdb, ROOT), error)]
    return ["unmatched in %s: %s" % (os.path.relpath(lvsdb, ROOT),
                                     ", ".join("%d %s" % (n, kind) for kind, n in counts.items()))]


def top_pins(lvsdb, block, schematic):
    """Hold each top-level port of the schematic to a layout pin that carries its name."""
    ports = None
    for line in logical_lines(schematic):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == block:
            ports = [field.lower() for field in fields[2:] if "=" not in field]
    if ports is None:
        raise DeckError("%s has no .subckt %s" % (os.path.relpath(schematic, ROOT), block))
    # Read the comparison in a process of its own, so that a crash of the reader fails the check
    result = subprocess.run([sys.executable, "-c", PORT_CHECK, lvsdb, block], capture_output=True, text=True,
                            timeout=600)
    try:
        pairs = json.loads(result.stdout.strip().splitlines()[-1])
    except (IndexError, ValueError):
        raise DeckError("%s: the pins of %s could not be read (exit status %d): %s"
                        % (block, os.path.relpath(lvsdb, ROOT), result.returncode, result.stderr.strip()[-300:]))
    found = {schematic_pin.lower(): layout_pin for schematic_pin, layout_pin in pairs}
    problems = []
    for port in ports:
        layout_pin = found.get(port)
        names = [name.lower() for name in layout_pin.split(",")] if layout_pin else []
        if port not in names:
            problems.append("error: the port %s is on the layout pin %s" % (port, layout_pin))
    checked = ["Top pins       %d of %d ports on a layout pin of their own name, without the strict port check"
               % (len(ports) - len(problems), len(ports))]
    return problems, checked


def run_block(block):
    """Run the deck on one block and return its verdict, its summary lines and the changes to the netlist."""
    gds = os.path.join(ROOT, "build", "gds", block + ".gds")
    schematics = [os.path.join(ROOT, "circuit", name + ".sp") for name in SCHEMATICS.get(block, [block])]
    layout_script = os.path.join(ROOT, "layout", block + ".py")
    if not os.path.isfile(layout_script) or not os.path.isfile(gds):
        missing = layout_script if not os.path.isfile(layout_script) else gds
        return "NOT DRAWN", ["%s does not exist" % os.path.relpath(missing, ROOT)], []
    for schematic in schematics:
        if not os.path.isfile(schematic):
            raise DeckError("%s does not exist" % os.path.relpath(schematic, ROOT))
    run_dir = os.path.join(RUNS, block)
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    netlist = os.path.join(run_dir, block + ".cdl")
    changes = deck_netlist(schematics, netlist)

    # Run the deck in flat mode, which is single-threaded, with its output kept in the run folder
    command = [sys.executable, DECK, "--layout=" + gds, "--netlist=" + netlist, "--topcell=" + block,
               "--run_dir=" + run_dir, "--run_mode=flat"]
    if block in ASSEMBLIES:
        command.append("--ignore_top_ports_mismatch")
    print("running the kit's KLayout LVS on %s" % block, flush=True)
    started = time.time()
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DeckError("%s: the deck did not finish in %d s" % (block, TIMEOUT))
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    print("  finished in %.0f s with exit status %d" % (time.time() - started, result.returncode), flush=True)

    rows, lines = summary(output)
    status = rows.get("Status")
    if status is None or "Outcome" not in rows:
        raise DeckError("%s: no Important Summary in the deck's output (exit status %d), see %s"
                        % (block, result.returncode, os.path.relpath(run_dir, ROOT)))
    if status == "PASS" and result.returncode == 0:
        verdict = "MATCH"
        if block in ASSEMBLIES:
            problems, checked = top_pins(os.path.join(run_dir, block + ".lvsdb"), block, schematics[-1])
            lines += checked
            if problems:
                verdict = "MISMATCH"
                lines += problems
    elif status == "FAIL":
        verdict = "MISMATCH"
        lines += unmatched(os.path.join(run_dir, block + ".lvsdb"))
    else:
        raise DeckError("%s: undecided result, status %s and exit status %d"
                        % (block, status, result.returncode))
    return verdict, lines, changes


def write_record(results, failure):
    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    text = ["KOMRA KLayout LVS record",
            "",
            "Written by scripts/lvs_klayout.py (make lvs-klayout). It runs the kit's KLayout LVS deck,",
            "libs.tech/klayout/tech/lvs/run_lvs.py of IHP SG13G2, in flat mode on one thread, on each",
            "GDS in build/gds against an element-form copy of its schematic under build/lvs_klayout.",
            "The assembled IP komra is compared with the top level and the schematics of its four blocks.",
            "The sign-off LVS is that of signoff (Magic and netgen), and this record does not replace it.",
            ""]
    for block, (verdict, lines, changes) in results.items():
        text.append("%s: %s" % (block, verdict))
        if changes:
            text.append("  Changes in the copy of the schematic:")
            text.extend("    " + change for change in changes)
        if lines:
            text.append("  Reason:" if verdict == "NOT DRAWN" else "  Deck summary:")
            text.extend("    " + line for line in lines)
        text.append("")
    if failure:
        text.append("The run stopped: %s" % failure)
        text.append("")
    with open(RECORD, "w") as handle:
        handle.write("\n".join(text))
    print("wrote %s" % os.path.relpath(RECORD, ROOT), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=BLOCKS, help="blocks to check (default: %s)" % " ".join(BLOCKS))
    args = parser.parse_args()
    if not os.path.isfile(DECK):
        print("the kit's LVS deck is missing: %s" % DECK)
        return 2
    if shutil.which("klayout") is None:
        print("klayout is not on the path")
        return 2
    results = {}
    failure = None
    for block in args.blocks:
        try:
            results[block] = run_block(block)
        except DeckError as error:
            failure = str(error)
            print("error: %s" % failure, flush=True)
            break
        print("%s: %s" % (block, results[block][0]), flush=True)
    write_record(results, failure)
    if failure:
        return 2
    return 0 if all(result[0] == "MATCH" for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
