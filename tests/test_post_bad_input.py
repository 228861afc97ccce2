# Bad input bench figures

import math

import numpy as np
import pytest

from conftest import printed_figures, run_post

LISTING = (
    "  13 : q.xdut.xt.qnpn13g2 xdut.tail xdut.steer xdut.et xdut.xt.s1 xdut.xt.t xdut.xt:npn13g2_nx_vbic dtemp=0 m=1\n"
    "  14 : q.xdut.xc.qnpn13g2 xdut.colp xdut.inp xdut.ec xdut.xc.s1 xdut.xc.t xdut.xc:npn13g2_nx_vbic dtemp=0 m=1\n"
)
START = 200e-9
RESTORE = 1200e-9
LENGTH = 3700e-9
VCMI = 2.0
OUTPUT_CM = 1.17


def write_table(path, time, columns):
    lines = [" time " + " ".join(columns)]
    lines += [f" {t:.12e} " + " ".join(f"{values[i]:.12e}" for values in columns.values()) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, tau=50e-9, collector=0.3, output=0.0, differential=0.0, marker=None, current=(15e-3, 30e-3, 35e-3), vce=(1.1, 1.3)):
    """Write a bad input run whose errors decay with tau from their values at the restore time."""
    t = np.unique(np.round(np.concatenate([np.linspace(0, LENGTH, 3701), np.linspace(RESTORE, RESTORE + 50 * tau, 2001)]), 15))
    t = t[t <= LENGTH]
    during = (t > START) & (t < RESTORE)
    after = np.exp(-np.clip(t - RESTORE, 0, None) / tau) * (t >= RESTORE)
    fault = np.interp(t, [0, START - 0.5e-9, START + 0.5e-9, RESTORE - 0.5e-9, RESTORE + 0.5e-9, LENGTH], [0, 0, 1, 1, 0, 0])
    shape = lambda size: np.where(during, size, size * after)
    colp = VCMI + shape(collector) + shape(differential) / 2
    coln = VCMI + shape(collector) - shape(differential) / 2
    outp = OUTPUT_CM + shape(output) + shape(differential) / 2 + 1e-3
    outn = OUTPUT_CM + shape(output) - shape(differential) / 2 - 1e-3

    # Draw a supply current with a spike at the middle of the fault
    idle, mean, peak = current
    supply = np.where(during, mean, idle)
    supply[np.argmin(abs(t - 700e-9))] = peak
    columns = {
        "fault": fault if marker is None else marker(t), "vcc": np.full_like(t, 2.5), "vcmi": np.full_like(t, VCMI),
        "hg": np.full_like(t, 2.5), "outp": outp, "outn": outn, "xdut.colp": colp, "xdut.coln": coln, "vcc#branch": -supply,
    }
    write_table(folder / "bad.txt", t, columns)
    nodes = {
        "xdut.tail": np.where(during, vce[0], 1.0), "xdut.et": np.zeros_like(t),
        "xdut.colp": np.where(during, vce[1], 1.0), "xdut.ec": np.zeros_like(t),
    }
    write_table(folder / "terminals.txt", t, nodes)
    (folder / "listing.txt").write_text(LISTING)



def figures(result):
    return printed_figures(result, ["recovery_ns", "supply_fault_ma", "supply_idle_ma", "supply_peak_ma", "vce_max_v"])


@pytest.mark.parametrize("sign", [1, -1])
def test_collector_recovery(tmp_path, sign):
    print(f"checking a collector common mode {sign * 300:+d} mV off that decays with 50 ns")
    write_run(tmp_path, collector=sign * 0.3)
    result = run_post("komra.post_bad_input", tmp_path)
    assert result.returncode == 0
    assert figures(result)["recovery_ns"] == pytest.approx(50 * math.log(0.3 / 0.025), rel=1e-3)
    assert "the collector common mode last" in result.stdout


def test_slowest_quantity_sets_recovery(tmp_path):
    print("checking that a differential output 100 mV off, with a 10 mV band, sets the recovery")
    write_run(tmp_path, tau=80e-9, collector=0.05, output=0.05, differential=0.1)
    values = figures(run_post("komra.post_bad_input", tmp_path))
    assert values["recovery_ns"] == pytest.approx(80 * math.log(0.1 / 0.01), rel=1e-3)


def test_output_common_mode_against_its_baseline(tmp_path):
    write_run(tmp_path, tau=40e-9, collector=0.0, output=-0.4)
    values = figures(run_post("komra.post_bad_input", tmp_path))
    assert values["recovery_ns"] == pytest.approx(40 * math.log(0.4 / 0.025), rel=1e-3)


def test_stuck_circuit_gives_the_window(tmp_path):
    print("checking that a collector common mode that never returns gives 2500 ns")
    write_run(tmp_path, tau=1e-3)
    assert figures(run_post("komra.post_bad_input", tmp_path))["recovery_ns"] == pytest.approx(2500)


def test_supply_current(tmp_path):
    print("checking the idle, mean and peak supply current")
    write_run(tmp_path, current=(15e-3, 30e-3, 45e-3))
    values = figures(run_post("komra.post_bad_input", tmp_path))
    assert values["supply_idle_ma"] == pytest.approx(15, rel=1e-6)
    assert values["supply_fault_ma"] == pytest.approx(30, rel=2e-3)
    assert values["supply_peak_ma"] == pytest.approx(45, rel=1e-6)


def test_supply_current_of_wrong_sign_fails(tmp_path):
    write_run(tmp_path, current=(-15e-3, -30e-3, -30e-3))
    assert run_post("komra.post_bad_input", tmp_path).returncode != 0


@pytest.mark.parametrize("vce, device", [((1.6, 1.3), "xdut.xt"), ((1.3, 1.6), "xdut.xc")])
def test_largest_vce_either_device(tmp_path, vce, device):
    write_run(tmp_path, vce=vce)
    result = run_post("komra.post_bad_input", tmp_path)
    assert figures(result)["vce_max_v"] == pytest.approx(1.6)
    assert f"1.600 V in {device}" in result.stdout


@pytest.mark.parametrize(
    "marker",
    [
        lambda t: 1.0 - np.interp(t, [0, 199.5e-9, 200.5e-9, 1199.5e-9, 1200.5e-9, 1], [0, 0, 1, 1, 0, 0]),
        lambda t: np.zeros_like(t),
        lambda t: np.interp(t, [0, 199.5e-9, 200.5e-9, 600e-9, 601e-9, 800e-9, 801e-9, 1199.5e-9, 1200.5e-9, 1], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]),
        lambda t: np.interp(t, [0, 50e-9, 51e-9, 1199.5e-9, 1200.5e-9, 1], [0, 0, 1, 1, 0, 0]),
        lambda t: np.interp(t, [0, 199.5e-9, 200.5e-9, 1999.5e-9, 2000.5e-9, 1], [0, 0, 1, 1, 0, 0]),
    ],
    ids=["inverted", "no-fault", "two-faults", "too-early", "too-late"],
)
def test_wrong_fault_marker_fails(tmp_path, marker):
    print("checking that a fault marker with the wrong edges fails")
    write_run(tmp_path, marker=marker)
    assert run_post("komra.post_bad_input", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["bad.txt", "terminals.txt", "listing.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert run_post("komra.post_bad_input", tmp_path).returncode != 0


@pytest.mark.parametrize("old, new", [("vcc#branch", "vcc#brunch"), ("2.500000000000e+00", "nan")], ids=["renamed-node", "nan"])
def test_garbled_table_fails(tmp_path, old, new):
    write_run(tmp_path)
    path = tmp_path / "bad.txt"
    path.write_text(path.read_text().replace(old, new, 1) if old == "vcc#branch" else path.read_text().replace(old, new))
    assert run_post("komra.post_bad_input", tmp_path).returncode != 0
