# sp bench figures

import math

import numpy as np
import pytest

from conftest import run_post
from test_sparam import amplifier, write_wrdata

FREQUENCIES = np.logspace(7, 11, 17)

# Reverse transconductance of the worst point and the K that it gives
WORST = {"hg-worse": ((3e-3, 1 / 3), (2e-3, 1.0)), "lg-worse": ((2e-3, 1.0), (3e-3, 1 / 3))}


def write_range(path, worst_hz=1e9, worst_reverse=1e-3):
    """Write a sweep of the known amplifier with K = 3 but at one frequency."""
    network = amplifier(1e-3, frequencies=FREQUENCIES)
    network.s[FREQUENCIES == worst_hz] = amplifier(worst_reverse, frequencies=(worst_hz,)).s
    write_wrdata(path, network)


@pytest.mark.parametrize("order", WORST)
def test_each_range_prints_its_least_k(tmp_path, order):
    print(f"checking the printed K of both ranges, {order}")
    (hg_reverse, hg_k), (lg_reverse, lg_k) = WORST[order]
    write_range(tmp_path / "sp_hg.txt", 1e9, hg_reverse)
    write_range(tmp_path / "sp_lg.txt", 1e10, lg_reverse)
    result = run_post("komra.post_sp", tmp_path)
    assert result.returncode == 0
    figures = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("k_min = ")]
    assert figures == pytest.approx([hg_k, lg_k], abs=1e-4)
    assert "least K of range hg lies at 1 GHz" in result.stdout
    assert "least K of range lg lies at 10 GHz" in result.stdout


def test_sdd21_at_5ghz(tmp_path):
    print("checking the Sdd21 line of a flat known gain")
    write_range(tmp_path / "sp_hg.txt")
    write_range(tmp_path / "sp_lg.txt")
    result = run_post("komra.post_sp", tmp_path)
    assert f"Sdd21 of range hg at 5 GHz is {20 * math.log10(40 / 7):.3f} dB" in result.stdout


def test_only_figures_in_name_value_form(tmp_path):
    write_range(tmp_path / "sp_hg.txt")
    write_range(tmp_path / "sp_lg.txt")
    lines = run_post("komra.post_sp", tmp_path).stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == ["k_min", "k_min"]


def test_missing_range_fails(tmp_path):
    write_range(tmp_path / "sp_hg.txt")
    assert run_post("komra.post_sp", tmp_path).returncode != 0


def test_short_sweep_fails(tmp_path):
    write_range(tmp_path / "sp_hg.txt")
    write_range(tmp_path / "sp_lg.txt")
    lines = (tmp_path / "sp_lg.txt").read_text().splitlines()
    (tmp_path / "sp_lg.txt").write_text("\n".join(lines[:-2]) + "\n")
    assert run_post("komra.post_sp", tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    write_range(tmp_path / "sp_hg.txt")
    write_range(tmp_path / "sp_lg.txt")
    lines = (tmp_path / "sp_hg.txt").read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 2)
    (tmp_path / "sp_hg.txt").write_text("\n".join(lines) + "\n")
    assert run_post("komra.post_sp", tmp_path).returncode != 0
