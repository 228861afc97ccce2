# Start-up bench figures

import math

import numpy as np
import pytest

from conftest import run_post

RAMP_END = 100e-9
LENGTH = 1600e-9
LISTING = "  13 : q.xdut.xt.qnpn13g2 xdut.tail xdut.steer xdut.et xdut.xt.s1 xdut.xt.t xdut.xt:npn13g2_nx_vbic dtemp=0 m=1\n"


def write_table(path, time, columns):
    lines = [" time " + " ".join(columns)]
    lines += [f" {t:.12e} " + " ".join(f"{values[i]:.12e}" for values in columns.values()) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def write_range(folder, name, tau, error=0.1, final=0.0, vce=1.1):
    """Write a start-up whose collector common mode decays from error at the ramp end to final."""
    t = np.unique(np.round(np.concatenate([np.linspace(0, LENGTH, 3201), np.linspace(RAMP_END, RAMP_END + 50 * tau, 2001)]), 15))
    ramp = np.clip(t / RAMP_END, 0, 1)
    decay = np.where(t < RAMP_END, error, final + (error - final) * np.exp(-np.clip(t - RAMP_END, 0, None) / tau))
    vcmi = 2.0 * ramp
    hg = 2.5 * ramp if name == "hg" else np.zeros_like(t)
    columns = {"vcc": 2.5 * ramp, "vcmi": vcmi, "hg": hg, "xdut.colp": vcmi + decay + 0.01, "xdut.coln": vcmi + decay - 0.01}
    write_table(folder / f"startup_{name}.txt", t, columns)
    tail = 0.2 + (vce - 0.2) * ramp
    write_table(folder / f"terminals_{name}.txt", t, {"xdut.tail": tail, "xdut.et": np.zeros_like(t)})


def settle(result):
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert len(lines) == 1 and lines[0].startswith("settle_ns = ")
    return float(lines[0].split(" = ")[1])


@pytest.mark.parametrize("tau_hg, tau_lg", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_slower_range_sets_the_figure(tmp_path, tau_hg, tau_lg):
    print("checking that the slower of the two start-ups is the figure")
    write_range(tmp_path, "hg", tau_hg)
    write_range(tmp_path, "lg", tau_lg)
    (tmp_path / "listing.txt").write_text(LISTING)
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    assert settle(result) == pytest.approx(50 * math.log(0.1 / 0.025), rel=1e-3)
    assert "1.100 V in xdut.xt" in result.stdout


def test_rise_from_below_settles(tmp_path):
    write_range(tmp_path, "hg", 30e-9, error=-0.2)
    write_range(tmp_path, "lg", 1e-9, error=0.01)
    (tmp_path / "listing.txt").write_text(LISTING)
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    assert settle(result) == pytest.approx(30 * math.log(0.2 / 0.025), rel=1e-3)


def test_stuck_loop_gives_run_length(tmp_path):
    print("checking that a common mode stuck 0.3 V away gives the run length")
    write_range(tmp_path, "hg", 20e-9)
    write_range(tmp_path, "lg", 20e-9, error=0.3, final=0.3)
    (tmp_path / "listing.txt").write_text(LISTING)
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    assert settle(result) == pytest.approx(1e9 * LENGTH)


@pytest.mark.parametrize("name", ["startup_lg.txt", "terminals_hg.txt", "listing.txt"])
def test_missing_file_fails(tmp_path, name):
    write_range(tmp_path, "hg", 20e-9)
    write_range(tmp_path, "lg", 20e-9)
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / name).unlink()
    assert run_post("komra.post_startup", tmp_path).returncode != 0


def test_swapped_range_files_fail(tmp_path):
    print("checking that an HG run with HG held low fails")
    write_range(tmp_path, "lg", 20e-9)
    (tmp_path / "startup_lg.txt").rename(tmp_path / "startup_hg.txt")
    (tmp_path / "terminals_lg.txt").rename(tmp_path / "terminals_hg.txt")
    write_range(tmp_path, "lg", 20e-9)
    (tmp_path / "listing.txt").write_text(LISTING)
    assert run_post("komra.post_startup", tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write_range(tmp_path, "hg", 20e-9)
    write_range(tmp_path, "lg", 20e-9)
    (tmp_path / "listing.txt").write_text(LISTING)
    text = (tmp_path / "startup_hg.txt").read_text().replace("xdut.colp", "xdut.colq")
    (tmp_path / "startup_hg.txt").write_text(text)
    assert run_post("komra.post_startup", tmp_path).returncode != 0
