# KOMRA model bench

import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from komra import ac, model
from komra.model_fit import fit_branch, fit_diode, fit_hybrid_pi, fit_junction, shunt
from komra.netlist import read_subcircuits
from komra.raw import read_raw, spiceinit

ROOT = pathlib.Path(__file__).resolve().parent.parent
RANGES = ("hg", "lg")
GAIN_HZ = 5e9
DELAY_HZ = (1e9, 10e9)
MATCH_HZ = (1e9, 10e9)
COMPRESSION_DBM = np.arange(-40.0, 5.5, 0.5)
MISMATCH_COPIES = 200

FAILURE_SIGNS = ("transient op", "simulation(s) aborted", "no convergence", "singular matrix", "error")

# Side a of the half circuit and its mirror
SIDE_A = {"inp": "in", "coln": "col", "outn": "out", "xcore.lgp1": "lg1", "xcore.lgp2": "lg2"}
MIRROR = {"inp": "inn", "coln": "colp", "outn": "outp", "xcore.lgp1": "xcore.lgn1", "xcore.lgp2": "xcore.lgn2"}
EMITTER_A = re.compile(r"xcore\.ep(\d+)$")
EMITTER_B = re.compile(r"xcore\.en(\d+)$")


class BenchError(Exception):
    pass


def half_node(net):
    """Return the half-circuit node of a komra net and its sign, +1 on side a, -1 on side b, or None."""
    if net in SIDE_A:
        return SIDE_A[net], 1
    for a_net, b_net in MIRROR.items():
        if net == b_net:
            return SIDE_A[a_net], -1
    if EMITTER_A.match(net):
        return "emit", 1
    if EMITTER_B.match(net):
        return "emit", -1
    return None


# Netlist


@dataclasses.dataclass
class Placed:
    """A kit device of a leaf block, with its nets named at the level of komra."""

    block: str
    name: str
    model: str
    nets: list
    parameters: dict


def komra_nets(top, instance, block, nets):
    """Name nets of a block instance at the level of komra."""
    names = []
    for net in nets:
        if net in block.ports:
            names.append(instance.nodes[block.ports.index(net)])
        else:
            names.append(f"{instance.name}.{net}")
    return names


def placed_devices(netlist_text, top_text):
    """Return every kit device and capacitor of the leaf blocks under komra."""
    cells = read_subcircuits(netlist_text)
    top = read_subcircuits(top_text)["komra"]
    devices, capacitors = [], []
    for instance in top.instances:
        if instance.model not in cells:
            raise BenchError(f"the netlist has no block {instance.model}")
        block = cells[instance.model]
        for element in block.instances:
            if element.model in cells:
                raise BenchError(f"{block.name} holds a block of its own, {element.model}, which the model cannot flatten")
            devices.append(Placed(block.name, element.name, element.model, komra_nets(top, instance, block, element.nodes), element.parameters))
        for element in block.capacitors:
            capacitors.append((komra_nets(top, instance, block, element.nodes), element.parameters["c"]))
    return devices, capacitors


def device_role(device):
    """Return the role of a device on side a, 'mirror' for side b, or None off the signal path."""
    nets = device.nets
    touched = [half_node(net) for net in nets if half_node(net)]
    if not touched:
        return None
    if device.model == "npn13g2":
        collector, base, emitter = nets[:3]
        if (base, collector) == ("inp", "coln"):
            return "pair"
        if emitter == "coln":
            return "clamp"
        if (base, emitter) == ("coln", "outn"):
            return "follower"
        if collector == "outn":
            return "sink"
    elif device.model == "rppd":
        ends = set(nets[:2])
        roles = {
            frozenset(("vcc", "coln")): "load",
            frozenset(("coln", "inp")): "feedback",
            frozenset(("coln", "xcore.lgp1")): "leg_collector",
            frozenset(("xcore.lgp2", "inp")): "leg_input",
            frozenset(("coln", "ccm")): "sense",
        }
        if frozenset(ends) in roles:
            return roles[frozenset(ends)]
        if "tail" in ends and any(EMITTER_A.match(net) for net in ends):
            return "emitter"
    elif device.model == "cap_cmim":
        # Take the capacitor of an instance pair in either order, as extraction may turn it round
        sides = {net.replace("xcore.ep", "xcore.e").replace("xcore.en", "xcore.e") for net in nets[:2]}
        if len(sides) == 1 and {bool(EMITTER_A.match(net)) for net in nets[:2]} == {True, False} and all(map(half_node, nets[:2])):
            return "peaking"
        if set(nets[:2]) == {"coln", "inn"}:
            return "neutralizer"
        if set(nets[:2]) == {"colp", "inp"}:
            return "mirror"
    elif device.model == "sg13_hv_pmos":
        if {nets[0], nets[2]} == {"xcore.lgp1", "xcore.lgp2"}:
            return "switch"
    if all(sign < 0 for _, sign in touched):
        return "mirror"
    raise BenchError(f"the model has no place for {device.block} {device.name} ({device.model} on {' '.join(nets)})")


# Excited terminals of each role, by terminal index; the others are held at DC
SLOTS = {
    "pair": (1, 0),
    "follower": (1, 0),
    "clamp": (2,),
    "sink": (0,),
    "load": (1,),
    "sense": (0,),
    "emitter": (0,),
    "peaking": (0, 1),
    "neutralizer": (0, 1),
    "feedback": (0, 1),
    "leg_collector": (0, 1),
    "switch": (0, 2),
    "leg_input": (0, 1),
}


# Net that comes first in the fixture of a role, where the role needs an order
FIRST = {"load": "vcc", "feedback": "coln", "neutralizer": "coln", "leg_collector": "coln", "leg_input": "xcore.lgp2", "switch": "xcore.lgp1"}


def orient(device, role):
    """Return the device's nets in the order that its role's fixture expects."""
    nets = list(device.nets)
    other = 2 if role == "switch" else 1
    wrong = nets[0] != FIRST[role] if role in FIRST else role in ("sense", "emitter") and half_node(nets[0]) is None
    if wrong:
        nets[0], nets[other] = nets[other], nets[0]
    return nets


# Decks


def circuit_deck(header, netlist):
    """Return the whole circuit with the bench's sources, run at the operating point and in ac."""
    lines = [
        "KOMRA model bench, whole circuit",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuit/komra.sp",
        "VSP sp 0 dc {vcmi} ac 0.5",
        "VSN sn 0 dc {vcmi} ac -0.5",
        "RSP sp inp 50",
        "RSN sn inn 50",
        "RLP outp 0 1k",
        "RLN outn 0 1k",
        "CLP outp 0 100f",
        "CLN outn 0 100f",
        "VCC vcc 0 {vdd}",
        "VCMI vcmi 0 {vcmi}",
        "IREF vcc iref {iref}",
        "VHG hg 0 {vdd}",
        "XDUT inp inn outp outn hg vcmi iref vcc 0 komra",
        f".include {ROOT}/benches/nodeset.sp",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    for name in RANGES:
        if name == "lg":
            lines.append("alter vhg dc = 0")
        lines += [
            "op",
            f"write op_{name}.raw",
            "ac dec 40 100meg 100g",
            f"write ac_{name}.raw v(outp) v(outn) v(inp) v(inn) v(sp)",
            f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
            f"write gain_{name}.raw v(outp) v(outn)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vector(net):
    """Return the operating-point vector of a komra net in the circuit deck."""
    if net in ("gnd", "0"):
        return None
    if net in ("inp", "inn", "outp", "outn", "hg", "vcmi", "iref", "vcc"):
        return f"v({net})"
    return f"v(xdut.{net})"


def voltage(operating_point, net):
    name = vector(net)
    if name is None:
        return 0.0
    if name not in operating_point:
        raise BenchError(f"the operating point has no {name}")
    return float(np.real(operating_point[name][0]))


@dataclasses.dataclass
class Fixture:
    role: str
    range: str
    device: Placed
    nets: list
    volts: list
    emitter_current: float = 0.0


def instance_line(name, nodes, device):
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return f"X{name} {' '.join(nodes)} {device.model} {parameters}"


def fixture_deck(header, fixtures, clamp):
    """Return a deck that holds each device alone at its operating point, excited one terminal at a time.

    clamp names the fixture whose emitter is swept at DC for the large-signal clamp current.
    """
    lines = ["KOMRA model bench, devices alone", f".include {header}"]
    for number, fixture in enumerate(fixtures):
        nodes = [f"f{number}_{terminal}" for terminal in range(len(fixture.nets))]
        lines.append(instance_line(f"F{number}", nodes, fixture.device))
        for terminal, volts in enumerate(fixture.volts):
            lines.append(f"VF{number}_{terminal} f{number}_{terminal} 0 dc {volts:.9g} ac 0")
    transistors = [number for number, fixture in enumerate(fixtures) if fixture.device.model == "npn13g2"]
    lines += [f".save all {' '.join(f'@q.xf{number}.qnpn13g2[gm]' for number in transistors)}"]
    lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write fixtures_op.raw"]
    for slot in (0, 1):
        excited = [(number, SLOTS[fixture.role][slot]) for number, fixture in enumerate(fixtures) if slot < len(SLOTS[fixture.role])]
        lines += [f"alter @vf{number}_{terminal}[acmag] = 1" for number, terminal in excited]
        lines += ["ac dec 20 100meg 100g", f"write fixtures_ac{slot}.raw"]
        lines += [f"alter @vf{number}_{terminal}[acmag] = 0" for number, terminal in excited]
    base = fixtures[clamp].volts[1]
    lines += [f"dc vf{clamp}_2 {base - 1.0:.6g} {base - 0.5:.6g} 0.005", "write clamp_dc.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_header(header_text):
    """Return the header with the mismatch sections of the HBT and rppd libraries."""
    text, count = re.subn(r"(?im)^(\.lib\s+\S*corner(HBT|RES)\.lib\s+)(\S+)$", r"\1\3_mismatch", header_text)
    if count != 2:
        raise BenchError(f"the header has {count} HBT and rppd library lines, not 2")
    return text


def mismatch_deck(header, pair, follower, load):
    """Return a deck of many copies of a pair device, a follower device and a load at their currents."""
    lines = ["KOMRA model bench, mismatch copies", f".include {header}"]
    for kind, fixture in (("p", pair), ("f", follower)):
        collector, base, emitter = fixture.volts[:3]
        current = fixture.emitter_current
        lines += [f"VC{kind} c{kind} 0 dc {collector:.9g}", f"VB{kind} b{kind} 0 dc {base:.9g}"]
        for copy in range(MISMATCH_COPIES):
            lines.append(instance_line(f"{kind.upper()}{copy}", [f"c{kind}", f"b{kind}", f"e{kind}{copy}", "0"], fixture.device))
            lines.append(f"I{kind.upper()}{copy} e{kind}{copy} 0 dc {current:.9g}")
            lines.append(f".nodeset v(e{kind}{copy})={emitter:.9g}")
    high, low = load.volts[:2]
    lines.append(f"VLH lh 0 dc {high:.9g}")
    for copy in range(MISMATCH_COPIES):
        lines.append(instance_line(f"L{copy}", ["lh", f"l{copy}", "0"], load.device))
        lines.append(f"VL{copy} l{copy} 0 dc {low:.9g}")
    lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write mismatch_op.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    """Run a deck and return its log, failing on an ngspice error or a fallback operating point."""
    (folder / f"{name}.sp").write_text(text)
    print(f"running {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {name}.sp")
    for sign in FAILURE_SIGNS:
        for line in log.lower().splitlines():
            if sign in line and "warning" not in line:
                raise BenchError(f"{name}.log reads: {line.strip()}")
    return log


# Fits


def fixture_y(fixtures, ac, operating_point):
    """Return each fixture's admittances between its excited terminals, and its DC terminal currents."""
    frequency = np.real(ac[0]["frequency"])
    results = []
    for number, fixture in enumerate(fixtures):
        slots = SLOTS[fixture.role]
        y = np.zeros((frequency.size, len(slots), len(slots)), dtype=complex)
        for column in range(len(slots)):
            for row, terminal in enumerate(slots):
                name = f"i(vf{number}_{terminal})"
                if name not in ac[column]:
                    raise BenchError(f"the fixture run has no {name}")
                y[:, row, column] = -ac[column][name]
        currents = [-voltage_of(operating_point, f"i(vf{number}_{terminal})") for terminal in range(len(fixture.nets))]
        gm = voltage_of(operating_point, f"@q.xf{number}.qnpn13g2[gm]") if fixture.device.model == "npn13g2" else 0.0
        results.append((y, currents, gm))
    return frequency, results


@dataclasses.dataclass
class Measured:
    """Every fixture of a role in a range, summed."""

    y: np.ndarray
    currents: np.ndarray
    gm: float
    count: int
    vbe: float


def composite(results, fixtures, role, range_name):
    """Sum the admittances and terminal currents of every fixture of a role in a range."""
    chosen = [(result, fixture) for result, fixture in zip(results, fixtures) if fixture.role == role and fixture.range == range_name]
    if not chosen:
        raise BenchError(f"the netlist has no {role} device on side a")
    y = sum(result[0] for result, _ in chosen)
    currents = np.sum([result[1] for result, _ in chosen], axis=0)
    gm = sum(result[2] for result, _ in chosen)
    vbe = float(np.mean([fixture.volts[1] - fixture.volts[2] for _, fixture in chosen])) if len(chosen[0][1].volts) > 2 else 0.0
    return Measured(y, currents, gm, len(chosen), vbe)


def wiring_matrix(capacitors):
    """Return the half-circuit capacitance matrix of the wire capacitors, both sides averaged."""
    count = len(model.WIRED)
    matrix = np.zeros((count, count))
    index = {name: number for number, name in enumerate(model.WIRED)}
    for nets, farad in capacitors:
        ends = [half_node(net) for net in nets]
        for near, far in ((ends[0], ends[1]), (ends[1], ends[0])):
            if near is None:
                continue
            node, sign = near
            matrix[index[node], index[node]] += farad / 2
            if far is not None:
                # Mirror the far end with the near one onto side a
                far_node, far_sign = far
                matrix[index[node], index[far_node]] -= farad / 2 * far_sign * sign
    return matrix


def build_stage(frequency, parts, wiring, kelvin):
    """Return the small-signal half circuit of one range from its measured parts."""
    pair, follower = (
        fit_hybrid_pi(frequency, parts[role].y, gm=parts[role].gm, ic=parts[role].currents[0], ib=parts[role].currents[1])
        for role in ("pair", "follower")
    )

    # Fold the peaking capacitors into the emitter branch, the far end in antiphase
    peaking = parts["peaking"].y
    emitter = parts["emitter"].y[:, 0, 0] + (peaking[:, 0, 0] - peaking[:, 0, 1] + peaking[:, 1, 1] - peaking[:, 1, 0]) / 2
    return model.Stage(
        pair=pair,
        follower=follower,
        emitter=shunt(frequency, emitter),
        load=shunt(frequency, parts["load"].y[:, 0, 0]),
        feedback=fit_branch(frequency, parts["feedback"].y),
        leg_collector=fit_branch(frequency, parts["leg_collector"].y),
        switch=fit_branch(frequency, parts["switch"].y),
        leg_input=fit_branch(frequency, parts["leg_input"].y),
        sense=shunt(frequency, parts["sense"].y[:, 0, 0]),
        clamp=shunt(frequency, parts["clamp"].y[:, 0, 0], noisy=False),
        sink=shunt(frequency, parts["sink"].y[:, 0, 0], noisy=False),
        sink_current=abs(parts["sink"].currents[0]),
        wiring=wiring,
        kelvin=kelvin,
        neutralizer=fit_branch(frequency, parts["neutralizer"].y, noisy=False),
    )


def large_signal(stage, parts, clamp, vdd, vcmi, lg):
    """Return the large-signal model of one range from its half circuit and measured parts."""
    pair, follower = stage.pair, stage.follower
    feedback = 1 / stage.feedback.g
    if lg:
        leg = 1 / stage.leg_collector.g + 1 / stage.switch.g + 1 / stage.leg_input.g
        feedback = feedback * leg / (feedback + leg)
    return model.LargeSignal(
        pair=fit_junction(pair, parts["pair"].vbe),
        follower=fit_junction(follower, parts["follower"].vbe),
        clamp=clamp,
        pair_base_ohm=pair.rb,
        pair_emitter_ohm=pair.re + 1 / stage.emitter.g,
        follower_base_ohm=follower.rb,
        follower_emitter_ohm=follower.re,
        load_ohm=1 / stage.load.g,
        feedback_ohm=feedback,
        sense_ohm=1 / stage.sense.g,
        tail_current=2 * (pair.ic + pair.ib),
        sink_current=stage.sink_current,
        vcc=vdd,
        vcmi=vcmi,
    )


# Figures


def mismatch_spreads(mismatch, pair, follower, load):
    """Return the Vbe sigma of one pair and one follower instance and the relative sigma of one load."""
    spreads = {}
    for kind, name, fixture in (("p", "pair", pair), ("f", "follower", follower)):
        base = fixture.volts[1]
        vbe = np.array([base - voltage_of(mismatch, f"v(e{kind}{copy})") for copy in range(MISMATCH_COPIES)])
        spreads[name] = float(np.std(vbe, ddof=1))
    high, low = load.volts[:2]
    ohms = np.abs([(high - low) / voltage_of(mismatch, f"i(vl{copy})") for copy in range(MISMATCH_COPIES)])
    spreads["load"] = float(np.std(ohms, ddof=1) / np.mean(ohms))
    return spreads


def voltage_of(plot, name):
    if name not in plot:
        raise BenchError(f"the run has no {name}")
    return float(np.real(plot[name][0]))


def transistor_gain(plot):
    """Return the complex transducer gain of the whole circuit, with a 1 V differential source."""
    for name in ("v(outp)", "v(outn)"):
        if name not in plot:
            raise BenchError(f"the ac run has no {name}")
    return 2 * (plot["v(outp)"] - plot["v(outn)"])


def delay_variation(frequency, gain):
    band = (frequency >= DELAY_HZ[0]) & (frequency <= DELAY_HZ[1])
    delay = model.group_delay(frequency, gain)[band]
    return float(np.max(delay) - np.min(delay))


def clamp_junction(plot, fixture, number):
    """Fit the clamp's exponential from its emitter swept at DC."""
    scale = [name for name in plot if name in ("v-sweep", "v(v-sweep)")]
    current = plot.get(f"i(vf{number}_2)")
    if not scale or current is None:
        raise BenchError("the clamp sweep has no sweep or current vector")
    vbe = fixture.volts[1] - np.real(plot[scale[0]])
    return fit_diode(vbe, np.real(current))


def bench():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCMI"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcmi = float(os.environ["SIGNOFF_VCMI"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    spiceinit(folder)

    # Whole circuit
    run(folder, "circuit", circuit_deck(header, netlist))
    operating = {name: read_raw(folder / f"op_{name}.raw")[0] for name in RANGES}
    sweep = {name: read_raw(folder / f"ac_{name}.raw")[0] for name in RANGES}
    spot = {name: read_raw(folder / f"gain_{name}.raw")[0] for name in RANGES}

    # Devices alone at the operating point of each range
    devices, capacitors = placed_devices(netlist.read_text(), (ROOT / "circuit/komra.sp").read_text())
    fixtures = []
    for name in RANGES:
        for device in devices:
            role = device_role(device)
            if role in SLOTS:
                nets = orient(device, role)
                fixtures.append(Fixture(role, name, device, nets, [voltage(operating[name], net) for net in nets]))
    clamp_number = next(number for number, fixture in enumerate(fixtures) if fixture.role == "clamp")
    run(folder, "fixtures", fixture_deck(header, fixtures, clamp_number))
    excited = [read_raw(folder / f"fixtures_ac{slot}.raw")[0] for slot in (0, 1)]
    frequency, results = fixture_y(fixtures, excited, read_raw(folder / "fixtures_op.raw")[0])
    clamp = clamp_junction(read_raw(folder / "clamp_dc.raw")[0], fixtures[clamp_number], clamp_number)
    print(f"fitted {len(fixtures)} device fixtures", flush=True)

    # Mismatch of single instances at the pair, follower and load operating points
    def first(role):
        number = next(number for number, fixture in enumerate(fixtures) if fixture.role == role and fixture.range == "hg")
        return fixtures[number], results[number][1]

    (pair, pair_currents), (follower, follower_currents), (load, _) = first("pair"), first("follower"), first("load")
    pair.emitter_current, follower.emitter_current = abs(pair_currents[2]), abs(follower_currents[2])
    (folder / "mismatch_header.spice").write_text(mismatch_header(header.read_text()))
    run(folder, "mismatch", mismatch_deck(folder / "mismatch_header.spice", pair, follower, load))
    spreads = mismatch_spreads(read_raw(folder / "mismatch_op.raw")[0], pair, follower, load)

    # Model of each range
    wiring = wiring_matrix(capacitors)
    figures, parameters = {}, {}
    axis = np.real(sweep["hg"]["frequency"])
    for name in RANGES:
        parts = {role: composite(results, fixtures, role, name) for role in SLOTS}
        stage = build_stage(frequency, parts, wiring, kelvin)
        circuit = large_signal(stage, parts, clamp, vdd, vcmi, lg=name == "lg")
        counts = {"pair": parts["pair"].count, "follower": parts["follower"].count, "load": parts["load"].count}

        gain = model.transducer_gain(stage, axis)
        gain_db = 20 * np.log10(np.abs(gain))
        spot_db = float(20 * np.log10(abs(model.transducer_gain(stage, [GAIN_HZ])[0])))
        transistor_db = float(20 * np.log10(abs(transistor_gain(spot[name])[0])))
        reflection = 20 * np.log10(np.abs(model.s11(stage, axis)))
        band = (axis >= MATCH_HZ[0]) & (axis <= MATCH_HZ[1])
        print(f"compressing {name}", flush=True)
        compressed = model.compression(circuit, spot_db, COMPRESSION_DBM)

        parameters[name] = {**model.to_dict(stage, circuit), "spreads": spreads, "counts": counts}
        figures[f"model_gain_{name}_db"] = spot_db
        figures[f"transistor_gain_{name}_db"] = transistor_db
        figures[f"model_bw_{name}_ghz"] = ac.bandwidth(axis, gain_db) / 1e9
        figures[f"model_s11_{name}_db"] = float(np.max(reflection[band]))
        figures[f"model_offset_{name}_mv"] = 1e3 * model.offset_sigma(circuit, spreads, counts)
        figures[f"model_p1db_{name}_dbm"] = model.one_db_point(COMPRESSION_DBM, compressed)
        figures[f"model_gd_var_{name}_ps"] = 1e12 * delay_variation(axis, gain)
        figures[f"transistor_gd_var_{name}_ps"] = 1e12 * delay_variation(axis, transistor_gain(sweep[name]))
        if name == "hg":
            figures["model_nf_db"] = float(model.noise_figure(stage, [GAIN_HZ])[0])
    (folder / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")
    figures["s21_err_db"] = abs(figures["model_gain_hg_db"] - figures["transistor_gain_hg_db"])
    figures["p1db_lg_dbm"] = figures["model_p1db_lg_dbm"]
    figures["gd_var_ps"] = max(figures["model_gd_var_hg_ps"], figures["model_gd_var_lg_ps"])
    return figures


def main():
    try:
        figures = bench()
    except (BenchError, ValueError, ArithmeticError, OSError, StopIteration) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
