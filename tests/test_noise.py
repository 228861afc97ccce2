# Noise figure and noise share tests

import math

import numpy as np
import pytest

from komra.netlist import read_subcircuits
from komra.noise import BOLTZMANN, device_owner, group_shares, kit_devices, noise_figure_db, noise_shares, read_noise_parts

T0 = 290.0


def test_amplifier_with_source_noise_equal_to_its_own():
    print("checking NF of an amplifier whose input noise equals the source's")
    gain = 3.0 - 4.0j
    input_noise = 4 * BOLTZMANN * T0 * 100
    nf = noise_figure_db(input_noise * abs(gain) ** 2, gain)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noiseless_amplifier_is_zero_db():
    assert noise_figure_db(0.0, 2.0) == pytest.approx(0.0, abs=1e-12)


def test_source_resistance_factor_of_two_is_caught():
    print("checking that 50 ohm in place of 100 ohm moves NF")
    input_noise = 4 * BOLTZMANN * T0 * 100
    assert noise_figure_db(input_noise, 1.0, source_ohm=50) == pytest.approx(10 * math.log10(3), abs=1e-9)
    assert noise_figure_db(input_noise, 1.0, source_ohm=200) == pytest.approx(10 * math.log10(1.5), abs=1e-9)


def test_noise_figure_over_frequency():
    density = 4 * BOLTZMANN * T0 * 100 * np.array([1.0, 3.0])
    assert np.allclose(noise_figure_db(density, [1.0, 1.0]), 10 * np.log10([2.0, 4.0]))


@pytest.mark.parametrize(
    "noise, gain",
    [(-1e-18, 1.0), (1e-18, 0.0), (math.nan, 1.0), (1e-18, math.nan), ([], 1.0), (1e-18, []), (None, 1.0)],
    ids=["negative", "zero-gain", "nan-noise", "nan-gain", "no-noise", "no-gain", "none"],
)
def test_noise_figure_refuses_bad_input(noise, gain):
    with pytest.raises((ValueError, TypeError)):
        noise_figure_db(noise, gain)


PARTS = """frequency = 5.000000e+09
inoise_spectrum = 1.000000e-09
onoise_r.xcore.rf1 = 3.000000e-09
onoise_r.xcore.rf1_1overf = 0.000000e+00
onoise_r.xcore.rf1_thermal = 3.000000e-09
onoise_q.xcore.q1.qnpn13g2 = 4.000000e-09
onoise_q.xcore.q1.qnpn13g2_ic = 2.000000e-09
onoise_q.xcore.q1.qnpn13g2_rb = 3.464102e-09
onoise_n.xout.rfc.nr1 = 1.200000e-08
onoise_n.xout.rfc.nr1_body thermal noise = 1.200000e-08
onoise_spectrum = 1.300000e-08
"""
# Powers are 9, 16 and 144 of 169 (x 1e-18), so the shares are 5.33, 9.47 and 85.2 percent.


def test_noise_parts_and_shares(tmp_path):
    print("checking device totals and group shares of a known noise print")
    path = tmp_path / "parts.txt"
    path.write_text(PARTS)
    frequency, total, devices = read_noise_parts(path)
    assert frequency == 5e9
    assert total == pytest.approx(13e-9)
    assert devices == pytest.approx({"r.xcore.rf1": 3e-9, "q.xcore.q1.qnpn13g2": 4e-9, "n.xout.rfc.nr1": 12e-9})

    shares = noise_shares(total, devices, {"feedback": ["*.xcore.rf*"], "pair": ["q.xcore.q*"]})
    assert shares["feedback"] == pytest.approx(100 * 9 / 169)
    assert shares["pair"] == pytest.approx(100 * 16 / 169)
    assert shares["other"] == pytest.approx(100 * 144 / 169)


def test_noise_share_patterns_in_either_order():
    devices = {"r1": 1.0, "r2": 2.0}
    assert noise_shares(math.sqrt(5), devices, {"a": ["r1"], "b": ["r2"]}) == pytest.approx({"a": 20, "b": 80, "other": 0})
    assert noise_shares(math.sqrt(5), devices, {"a": ["r2"], "b": ["r1"]}) == pytest.approx({"a": 80, "b": 20, "other": 0})


def test_noise_share_refuses_overlapping_groups():
    with pytest.raises(ValueError):
        noise_shares(1.0, {"r1": 1.0}, {"a": ["r*"], "b": ["r1"]})


@pytest.mark.parametrize(
    "text",
    [
        "",
        PARTS.replace("onoise_spectrum = 1.300000e-08\n", ""),
        PARTS.replace("frequency = 5.000000e+09\n", ""),
        "".join(line for line in PARTS.splitlines(keepends=True) if "xcore.rf1" not in line),
        PARTS.replace("1.300000e-08", "2.600000e-08"),
        PARTS.replace("3.000000e-09\n", "abc\n", 1),
        PARTS + "Index   frequency       onoise_spectrum\n",
        PARTS.replace("1.300000e-08", "nan"),
    ],
    ids=["empty", "no-total", "no-frequency", "device-lost", "total-wrong", "text-value", "table-line", "nan"],
)
def test_noise_parts_garbled(tmp_path, text):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_noise_parts(path)


def test_noise_parts_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_noise_parts(tmp_path / "none.txt")


NESTED = """
.subckt top a b
xleft a m half
xright m b half
rfloat0 m 0 1e15
.ends top
.subckt half p q
xr p q gnd rppd w=1u l=1u
xq p q q gnd npn13g2 nx=1
.ends half
"""


def test_kit_devices_below_nested_cells():
    print("checking the instance paths of kit devices two levels down")
    devices = kit_devices(read_subcircuits(NESTED), "top")
    assert sorted(devices) == ["xleft.xq", "xleft.xr", "xright.xq", "xright.xr"]
    assert devices["xright.xr"][0] == "half"
    assert devices["xright.xr"][1].nodes == ["p", "q", "gnd"]


def test_kit_devices_of_a_missing_cell_fail():
    with pytest.raises(ValueError):
        kit_devices(read_subcircuits(NESTED), "missing_cell")


@pytest.mark.parametrize(
    "device, owner",
    [
        ("n.xdut.xright.xr.nr1", "xright.xr"),
        ("q.xdut.xleft.xq.qnpn13g2", "xleft.xq"),
        ("r.xdut.xleft.xq.rsub", "xleft.xq"),
        ("r.xdut.rfloat0", None),
        ("rbench", None),
        ("r.xother.xleft.xr.nr1", None),
    ],
)
def test_device_owner(device, owner):
    assert device_owner(device, read_subcircuits(NESTED), "top", "xdut") == owner


@pytest.mark.parametrize("device", ["n.xdut.xmiddle.xr.nr1", "n.xdut.xleft.xgone.nr1"])
def test_device_in_a_missing_instance_fails(device):
    with pytest.raises(ValueError):
        device_owner(device, read_subcircuits(NESTED), "top", "xdut")


def test_group_shares_in_either_order():
    print("checking group shares with unequal powers in both orders")
    devices = {"a1": 1.0, "a2": 1.0, "b": 2.0, "c": 1.0}
    shares = group_shares(math.sqrt(7), devices, {"a1": "a", "a2": "a", "b": "b", "c": None}, ["a", "b"])
    assert shares == pytest.approx({"a": 200 / 7, "b": 400 / 7, "other": 100 / 7})
    shares = group_shares(math.sqrt(7), devices, {"a1": "b", "a2": "b", "b": "a", "c": None}, ["a", "b"])
    assert shares == pytest.approx({"a": 400 / 7, "b": 200 / 7, "other": 100 / 7})


@pytest.mark.parametrize(
    "total, group_of",
    [(0.0, {"r1": "a"}), (1.0, {}), (1.0, {"r1": "z"})],
    ids=["no-noise", "device-without-group", "unknown-group"],
)
def test_group_shares_refuse_bad_input(total, group_of):
    with pytest.raises(ValueError):
        group_shares(total, {"r1": 1.0}, group_of, ["a"])
