# noise bench figures

import math

import pytest

from conftest import run_post
from komra.noise import BOLTZMANN

GAIN = 2.0
SOURCE_AT_OUTPUT = 4 * BOLTZMANN * 290 * 100 * GAIN**2

# Device shares of the amplifier's own noise, which equals the source's, so NF is 3.01 dB
DEVICES = {
    "n.xdut.xcore.xrf1p.nr1": 0.40,
    "q.xdut.xcore.xqn7.qnpn13g2": 0.30,
    "n.xdut.xcore.xren3.nr1": 0.20,
    "q.xdut.xout.xqfp2.qnpn13g2": 0.06,
    "n.xdut.xcore.xmsp.nsg13_hv_pmos": 0.04,
}
SHARES = {
    "feedback resistors Rf1 and Rf2": 40.0,
    "pair transistors": 30.0,
    "emitter degeneration resistors": 20.0,
    "followers and their collector supply": 6.0,
    "LG switch": 4.0,
    "collector loads": 0.0,
    "other": 0.0,
}


def write_run(folder, gain_frequency="5.0000000000e+09", devices=DEVICES):
    (folder / "noise_gain.txt").write_text(
        " frequency         outd              outd\n"
        f" {gain_frequency}  {GAIN:.10e}  0.0000000000e+00\n"
    )
    lines = ["frequency = 5.0000000000e+09", "inoise_spectrum = 1.0000000000e-09"]
    for device, share in devices.items():
        density = math.sqrt(share * SOURCE_AT_OUTPUT)
        lines += [f"onoise_{device} = {density:.10e}", f"onoise_{device}_thermal = {density:.10e}"]
    lines.append(f"onoise_spectrum = {math.sqrt(SOURCE_AT_OUTPUT):.10e}")
    (folder / "noise_parts.txt").write_text("\n".join(lines) + "\n")


def test_noise_figure_and_shares(tmp_path):
    print("checking NF and shares of a known noise print")
    write_run(tmp_path)
    result = run_post("komra.post_noise", tmp_path)
    assert result.returncode == 0
    assert f"nf_db = {10 * math.log10(2):.4f}" in result.stdout.splitlines()
    assert f"transducer gain at 5 GHz is {20 * math.log10(2 * GAIN):.3f} dB" in result.stdout
    for group, share in SHARES.items():
        assert f"noise share of {group}: {share:.1f} %" in result.stdout


def test_only_figures_in_name_value_form(tmp_path):
    write_run(tmp_path)
    lines = run_post("komra.post_noise", tmp_path).stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == ["nf_db"]


@pytest.mark.parametrize("missing", ["noise_gain.txt", "noise_parts.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_gain_at_other_frequency_fails(tmp_path):
    write_run(tmp_path, gain_frequency="5.0000000000e+08")
    assert run_post("komra.post_noise", tmp_path).returncode != 0


def test_lost_device_fails(tmp_path):
    write_run(tmp_path, devices={name: share for name, share in DEVICES.items() if "xrf1p" not in name})
    assert run_post("komra.post_noise", tmp_path).returncode != 0
