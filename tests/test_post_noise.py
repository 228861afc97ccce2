# noise bench figures

import math
import re
import shutil

import pytest

from conftest import ROOT, run_post
from komra.netlist import read_subcircuits
from komra.noise import BOLTZMANN, kit_devices
from komra.post_noise import (
    BIAS, DEGENERATION, FEEDBACK, FOLLOWERS, LOADS, LOOP, PAIR, PEAKING, SWITCH, core_groups, device_groups, sweep,
)

GAIN = 2.0
SOURCE_AT_OUTPUT = 4 * BOLTZMANN * 290 * 100 * GAIN**2
CASES = ROOT / "tests" / "cases"
STYLES = {"schematic": "noise_cells_schematic.spice", "extracted": "noise_cells_extracted.spice"}
SCHEMATIC_TEXT = (CASES / STYLES["schematic"]).read_text()

# Group of each kit device of the two case netlists, by its path below komra
OTHER = None
CORE_SCHEMATIC = {
    "xqp1": PAIR, "xqp2": PAIR, "xqn1": PAIR, "xqn2": PAIR,
    "xrep1": DEGENERATION, "xrep2": DEGENERATION, "xren1": DEGENERATION, "xren2": DEGENERATION,
    "xce1": PEAKING, "xce2": PEAKING,
    "xrcp": LOADS, "xrcn": LOADS,
    "xrf1p": FEEDBACK, "xrf1n": FEEDBACK, "xrf2ap": FEEDBACK, "xrf2bp": FEEDBACK, "xrf2an": FEEDBACK, "xrf2bn": FEEDBACK,
    "xmsp": SWITCH, "xmsn": SWITCH,
    "xqcp": OTHER, "xqcn": OTHER, "xmpu": OTHER, "xmb1p": OTHER, "xmb1n": OTHER, "xmb2p": OTHER, "xmb2n": OTHER,
    "xcg": OTHER,
}
CORE_EXTRACTED = {
    "x0": SWITCH, "x1": DEGENERATION, "x2": DEGENERATION, "x3": SWITCH, "x4": PEAKING, "x5": FEEDBACK,
    "x6": OTHER, "x7": DEGENERATION, "x8": SWITCH, "x9": FEEDBACK, "x10": LOADS, "x11": SWITCH,
    "x12": PEAKING, "x13": OTHER, "x14": DEGENERATION, "x15": FEEDBACK, "x16": FEEDBACK, "x17": LOADS,
    "x18": FEEDBACK, "x19": FEEDBACK, "x20": OTHER, "x21": OTHER, "x22": OTHER, "x23": OTHER,
    "xqn2": PAIR, "xqp1": PAIR, "xqcn": OTHER, "xqn1": PAIR, "xqp2": PAIR, "xqcp": OTHER,
}
BIAS_SCHEMATIC = ["xqr", "xrr", "xqt1", "xrt1", "xcb"]
BIAS_EXTRACTED = ["x0", "x1", "x2", "xqt1", "xqr"]
OUTPUT = ["xqfp1", "xqfn1", "xmls", "xmr1", "xmr2", "xcr"]
CMFB = ["xrsep", "xrsen", "xm1", "xm2", "xcc"]


def expected_groups(style):
    core = CORE_SCHEMATIC if style == "schematic" else CORE_EXTRACTED
    bias = BIAS_SCHEMATIC if style == "schematic" else BIAS_EXTRACTED
    return (
        {f"xcore.{name}": group for name, group in core.items()}
        | {f"xbias.{name}": BIAS for name in bias}
        | {f"xout.{name}": FOLLOWERS for name in OUTPUT}
        | {f"xcmfb.{name}": LOOP for name in CMFB}
    )


# Share of each group in the noise print, in percent of the amplifier's own noise, which equals
# the source's so that NF is 3.01 dB
SHARES = {
    PAIR: 50.0, FEEDBACK: 20.0, DEGENERATION: 12.0, LOADS: 8.0, FOLLOWERS: 4.0, SWITCH: 2.0,
    BIAS: 1.5, LOOP: 1.0, PEAKING: 0.5, "other": 1.0,
}

# Noise device of each kit model, as ngspice names the element inside the kit's subcircuit
ELEMENTS = {
    "npn13g2": ("q", "qnpn13g2"), "rppd": ("n", "nr1"), "cap_cmim": ("r", "r1"),
    "sg13_hv_pmos": ("n", "nsg13_hv_pmos"), "sg13_hv_nmos": ("n", "nsg13_hv_nmos"),
}


def noise_devices(style):
    """Return the noise print's devices of a case netlist, each group's power split evenly over its devices."""
    subcircuits = read_cells_of(style)
    members = {}
    for path, (cell, element) in kit_devices(subcircuits, "komra").items():
        letter, inner = ELEMENTS[element.model]
        group = expected_groups(style)[path] or "other"
        members.setdefault(group, []).append(f"{letter}.xdut.{path}.{inner}")
    if style == "extracted":
        members["other"].append("r.xdut.xcore.rfloat0")
    return {
        device: math.sqrt(SHARES[group] / 100 * SOURCE_AT_OUTPUT / len(names))
        for group, names in members.items() for device in names
    }


def read_cells_of(style):
    """Return the subcircuits of a case netlist with the top level of the case deck."""
    return read_subcircuits((CASES / STYLES[style]).read_text()) | read_subcircuits((CASES / "noise_run.sp").read_text())


# Sweep points, each with its gain and the amplifier's own noise in units of the source's
# The noise factors are 4, 2 and 8, so NF is 6.02, 3.01 and 9.03 dB, with 3.01 dB at 5 GHz as above.
SWEEP = [(1e9, 2.0, 3.0), (5e9, 2.0, 1.0), (2e10, 0.5, 7.0)]
SWEEP_NF = [10 * math.log10(4), 10 * math.log10(2), 10 * math.log10(8)]


def write_run(folder, gain_frequency="5.0000000000e+09", style="schematic", devices=None, sweep_points=SWEEP,
              noise_shift=1.0):
    shutil.copy(CASES / STYLES[style], folder / "cells.spice")
    shutil.copy(CASES / "noise_run.sp", folder / "run.sp")
    (folder / "noise_gain.txt").write_text(
        " frequency         outd              outd\n"
        f" {gain_frequency}  {GAIN:.10e}  0.0000000000e+00\n"
    )
    lines = ["frequency = 5.0000000000e+09", "inoise_spectrum = 1.0000000000e-09"]
    for device, density in (noise_devices(style) if devices is None else devices).items():
        lines += [f"onoise_{device} = {density:.10e}", f"onoise_{device}_thermal = {density:.10e}"]
    lines.append(f"onoise_spectrum = {math.sqrt(SOURCE_AT_OUTPUT):.10e}")
    (folder / "noise_parts.txt").write_text("\n".join(lines) + "\n")

    # Write the sweep, with the noise points moved by noise_shift to break their match with the gain
    gain_lines = [" frequency         outd              outd"]
    noise_lines = [" frequency         onoise_spectrum"]
    for frequency, gain, factor in sweep_points:
        density = math.sqrt(factor * 4 * BOLTZMANN * 290 * 100 * gain**2)
        gain_lines.append(f" {frequency:.10e}  {gain:.10e}  0.0000000000e+00")
        noise_lines.append(f" {frequency * noise_shift:.10e}  {density:.10e}")
    (folder / "noise_sweep_gain.txt").write_text("\n".join(gain_lines) + "\n")
    (folder / "noise_sweep.txt").write_text("\n".join(noise_lines) + "\n")


def printed_shares(result):
    shares = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"noise share of (.+): (\S+) %", line)
        if match:
            shares[match.group(1)] = float(match.group(2))
    return shares


@pytest.mark.parametrize("style", STYLES)
def test_noise_figure_and_shares(tmp_path, style):
    print(f"checking NF and shares of a known noise print on the {style} case")
    write_run(tmp_path, style=style)
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode == 0
    assert f"nf_db = {10 * math.log10(2):.4f}" in result.stdout.splitlines()
    assert f"transducer gain at 5 GHz is {20 * math.log10(2 * GAIN):.3f} dB" in result.stdout
    assert printed_shares(result) == pytest.approx(SHARES, abs=0.051)


@pytest.mark.parametrize("style", STYLES)
def test_case_grouping(style):
    print(f"checking the group of every device of the {style} case")
    groups = device_groups(read_cells_of(style))
    assert groups == expected_groups(style)


def test_schematic_and_extracted_group_alike():
    print("checking that both case netlists put each device, by its model and nets, in one group")
    classes = {}
    for style in STYLES:
        subcircuits = read_cells_of(style)
        groups = device_groups(subcircuits)
        classes[style] = {
            (path.split(".")[0], element.model, frozenset(element.nodes), groups[path])
            for path, (cell, element) in kit_devices(subcircuits, "komra").items()
        }
    assert classes["schematic"] == classes["extracted"]


def core_of(text):
    return read_subcircuits(text)["komra_core"]



def test_swapped_collector_and_base_is_no_pair():
    print("checking that a transistor with collector and base swapped leaves the pair, with its emitter devices")
    groups = core_groups(core_of(SCHEMATIC_TEXT.replace("XQP2 coln inp ep2", "XQP2 inp coln ep2")))
    assert (groups["xqp2"], groups["xrep2"], groups["xce2"]) == (None, None, None)
    assert (groups["xqp1"], groups["xrep1"], groups["xce1"]) == (PAIR, DEGENERATION, PEAKING)


@pytest.mark.parametrize("nets", ["vcc colp", "colp vcc"])
def test_load_in_either_order(nets):
    assert core_groups(core_of(SCHEMATIC_TEXT.replace("XRCP vcc colp", f"XRCP {nets}")))["xrcp"] == LOADS


@pytest.mark.parametrize("nets, group", [("coln inp", FEEDBACK), ("inp coln", FEEDBACK), ("vcc inp", None), ("inp tail", None)])
def test_feedback_needs_a_collector_and_a_base(nets, group):
    assert core_groups(core_of(SCHEMATIC_TEXT.replace("XRF1P coln inp", f"XRF1P {nets}")))["xrf1p"] == group


def test_switch_off_the_legs_is_no_switch():
    groups = core_groups(core_of(SCHEMATIC_TEXT.replace("XMSP lgp1 gate lgp2", "XMSP lgp1 gate vcc")))
    assert (groups["xmsp"], groups["xmsn"]) == (None, SWITCH)


def test_only_figures_in_name_value_form(tmp_path):
    write_run(tmp_path)
    lines = run_post("komra.post_noise", tmp_path).stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == ["nf_db"]


@pytest.mark.parametrize(
    "missing", ["noise_gain.txt", "noise_parts.txt", "noise_sweep_gain.txt", "noise_sweep.txt", "cells.spice", "run.sp"]
)
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def cut_block(text, block):
    start = text.index(f".subckt {block}")
    end = text.index(f".ends {block}") + len(f".ends {block}")
    return text[:start] + text[end:]


GARBLED_CELLS = {
    "empty": (lambda text: "", "no subcircuit of block komra_core"),
    "truncated": (lambda text: text[: len(text) // 2], "is not closed"),
    "no-ends": (lambda text: text.replace(".ends komra_core", ""), "opens inside komra_core"),
    "no-bias": (lambda text: cut_block(text, "komra_bias"), "no subcircuit of block komra_bias"),
    "no-collector-port": (
        lambda text: text.replace(".subckt komra_core inp inn colp", ".subckt komra_core inp inn col1"),
        "komra_core has no port colp",
    ),
    "no-pair": (
        lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.lower().startswith(("xqp", "xqn"))),
        "komra_core has no device of pair transistors",
    ),
    "short-device": (lambda text: text.replace("XQN2 colp inn en2 gnd", "XQN2 colp inn gnd"), "xqn2 has 3 nodes"),
    "top-level-inside": (
        lambda text: text + (CASES / "noise_run.sp").read_text().split(".include cells.spice")[1],
        "holds the top level komra",
    ),
}


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("garble", GARBLED_CELLS)
def test_garbled_cells_fail(tmp_path, style, garble):
    print(f"checking that a {garble} cells.spice of the {style} case fails")
    write_run(tmp_path, style=style)
    path = tmp_path / "cells.spice"
    change, message = GARBLED_CELLS[garble]
    path.write_text(change(path.read_text()))
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_top_level_missing_from_the_deck_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "run.sp"
    path.write_text(cut_block(path.read_text(), "komra"))
    assert run_post("komra.post_noise", tmp_path).returncode != 0


@pytest.mark.parametrize("print_style, cells_style", [("schematic", "extracted"), ("extracted", "schematic")])
def test_noise_print_of_another_netlist_fails(tmp_path, print_style, cells_style):
    print(f"checking that a noise print of the {print_style} case fails against the {cells_style} cells")
    write_run(tmp_path, style=cells_style, devices=noise_devices(print_style))
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode != 0
    assert "does not hold" in result.stderr


def test_noise_print_of_another_bench_instance_fails(tmp_path):
    devices = {name.replace(".xdut.", ".xamp."): density for name, density in noise_devices("schematic").items()}
    write_run(tmp_path, devices=devices)
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode != 0
    assert "no noise device lies in the bench's instance xdut" in result.stderr


def test_gain_at_other_frequency_fails(tmp_path):
    write_run(tmp_path, gain_frequency="5.0000000000e+08")
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_lost_device_fails(tmp_path):
    devices = noise_devices("schematic")
    del devices["n.xdut.xcore.xrf1p.nr1"]
    write_run(tmp_path, devices=devices)
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_sweep_noise_figure(tmp_path):
    print("checking NF of a known three-point sweep")
    write_run(tmp_path)
    frequency, nf = sweep(tmp_path, 5e9, 10 * math.log10(2))
    assert frequency == pytest.approx([point[0] for point in SWEEP], rel=1e-9)
    assert nf == pytest.approx(SWEEP_NF, abs=1e-6)


def test_sweep_range_is_printed(tmp_path):
    write_run(tmp_path)
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode == 0
    assert f"noise figure from 1 to 20 GHz lies between {SWEEP_NF[1]:.3f} and {SWEEP_NF[2]:.3f} dB" in result.stdout


def test_sweep_on_other_points_fails(tmp_path):
    print("checking that noise and gain on different points are refused")
    write_run(tmp_path, noise_shift=1.01)
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_sweep_that_disagrees_with_the_spot_figure_fails(tmp_path):
    write_run(tmp_path, sweep_points=[SWEEP[0], (5e9, 2.0, 1.1), SWEEP[2]])
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_sweep_without_the_spot_frequency_fails(tmp_path):
    write_run(tmp_path, sweep_points=[SWEEP[0], SWEEP[2]])
    assert run_post("komra.post_noise", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["noise_sweep_gain.txt", "noise_sweep.txt"])
def test_garbled_sweep_fails(tmp_path, name):
    write_run(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_complex_noise_column_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_sweep.txt"
    lines = path.read_text().splitlines()
    lines = [lines[0] + "  onoise_spectrum"] + [line + "  0.0000000000e+00" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        sweep(tmp_path, 5e9, 10 * math.log10(2))
