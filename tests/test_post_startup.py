# Start-up bench figures

import math

import numpy as np
import pytest

from conftest import printed_figures, run_post

LISTING = (
    "  13 : q.xdut.xt.qnpn13g2 xdut.tail xdut.steer xdut.et xdut.xt.s1 xdut.xt.t xdut.xt:npn13g2_nx_vbic dtemp=0 m=1\n"
    "  14 : q.xdut.xc.qnpn13g2 xdut.colp xdut.inp xdut.ec xdut.xc.s1 xdut.xc.t xdut.xc:npn13g2_nx_vbic dtemp=0 m=1\n"
)

# Supply ramp, reference ramp and length of each sequence of benches/startup.sp
SEQUENCES = {
    "": ((0, 100e-9), (0, 100e-9), 1600e-9),
    "late_": ((0, 100e-9), (1000e-9, 1100e-9), 2600e-9),
    "slow_": ((0, 10e-6), (0, 10e-6), 11500e-9),
}
FIGURES = {"": "settle_ns", "late_": "settle_late_ns", "slow_": "settle_slow_ns"}


def write_table(path, time, columns):
    lines = [" time " + " ".join(columns)]
    lines += [f" {t:.12e} " + " ".join(f"{values[i]:.12e}" for values in columns.values()) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def ramp(t, span):
    start, end = span
    return np.clip((t - start) / (end - start), 0, 1)


def write_range(folder, name, tau, prefix="", error=0.1, final=0.0, vce=(1.1, 1.2), references=None):
    """Write a start-up whose collector common mode decays from error at the last ramp end to final."""
    supply, late, length = SEQUENCES[prefix]
    late = references or late
    ramp_end = max(supply[1], late[1])
    t = np.unique(np.round(np.concatenate([np.linspace(0, length, 3201), np.linspace(ramp_end, ramp_end + 50 * tau, 2001)]), 15))
    t = t[t <= length]
    decay = np.where(t < ramp_end, error, final + (error - final) * np.exp(-np.clip(t - ramp_end, 0, None) / tau))
    vcc = 2.5 * ramp(t, supply)
    vcmi = 2.0 * ramp(t, late)
    hg = vcc if name == "hg" else np.zeros_like(t)
    columns = {"vcc": vcc, "vcmi": vcmi, "hg": hg, "xdut.colp": vcmi + decay + 0.01, "xdut.coln": vcmi + decay - 0.01}
    write_table(folder / f"startup_{prefix}{name}.txt", t, columns)
    nodes = {
        "xdut.tail": 0.2 + (vce[0] - 0.2) * ramp(t, supply),
        "xdut.et": np.zeros_like(t),
        "xdut.colp": 0.2 + (vce[1] - 0.2) * ramp(t, supply),
        "xdut.ec": np.zeros_like(t),
    }
    write_table(folder / f"terminals_{prefix}{name}.txt", t, nodes)


def write_all(folder, tau=20e-9, **changes):
    """Write every sequence in both ranges, with changes keyed by file stem such as late_lg."""
    for prefix in SEQUENCES:
        for name in ("hg", "lg"):
            write_range(folder, name, prefix=prefix, **({"tau": tau} | changes.get(f"{prefix}{name}", {})))
    (folder / "listing.txt").write_text(LISTING)



def figures(result):
    return printed_figures(result, FIGURES.values())


@pytest.mark.parametrize("tau_hg, tau_lg", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_slower_range_sets_the_figure(tmp_path, tau_hg, tau_lg):
    print("checking that the slower of the two start-ups is the figure of each sequence")
    for prefix in SEQUENCES:
        write_range(tmp_path, "hg", tau_hg, prefix=prefix)
        write_range(tmp_path, "lg", tau_lg, prefix=prefix)
    (tmp_path / "listing.txt").write_text(LISTING)
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    for value in figures(result).values():
        assert value == pytest.approx(50 * math.log(0.1 / 0.025), rel=1e-3)
    assert "1.200 V in xdut.xc" in result.stdout


def test_late_sequence_timed_from_its_last_ramp(tmp_path):
    print("checking that the late sequence is timed from the end of the VCMI ramp at 1100 ns")
    write_all(tmp_path, late_hg={"tau": 100e-9}, late_lg={"tau": 10e-9})
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert values["settle_late_ns"] == pytest.approx(100 * math.log(0.1 / 0.025), rel=1e-3)
    assert values["settle_ns"] == pytest.approx(20 * math.log(0.1 / 0.025), rel=1e-3)
    assert values["settle_slow_ns"] == pytest.approx(20 * math.log(0.1 / 0.025), rel=1e-3)


@pytest.mark.parametrize("error", [-0.2, 0.2])
def test_either_sign_settles(tmp_path, error):
    print(f"checking a slow start-up that approaches from {error:+g} V")
    write_all(tmp_path, slow_lg={"tau": 30e-9, "error": error})
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    assert figures(result)["settle_slow_ns"] == pytest.approx(30 * math.log(0.2 / 0.025), rel=1e-3)


def test_stuck_loop_gives_run_length(tmp_path):
    print("checking that a common mode stuck 0.3 V away gives the run length of each sequence")
    write_all(tmp_path, lg={"error": 0.3, "final": 0.3}, late_hg={"error": 0.3, "final": 0.3}, slow_lg={"error": -0.3, "final": -0.3})
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert values["settle_ns"] == pytest.approx(1600)
    assert values["settle_late_ns"] == pytest.approx(1500)
    assert values["settle_slow_ns"] == pytest.approx(1500)


@pytest.mark.parametrize("vce", [(1.6, 1.2), (1.2, 1.6)], ids=["first-device", "second-device"])
def test_largest_vce_of_each_sequence(tmp_path, vce):
    write_all(tmp_path, late_lg={"vce": vce})
    result = run_post("komra.post_startup", tmp_path)
    assert result.returncode == 0
    device = "xdut.xt" if vce[0] > vce[1] else "xdut.xc"
    assert f"late sequence: largest Vce over both ranges 1.600 V in {device}" in result.stdout
    assert "together sequence: largest Vce over both ranges 1.200 V in xdut.xc" in result.stdout


@pytest.mark.parametrize(
    "stem, references",
    [("late_hg", (0, 100e-9)), ("late_lg", (1100e-9, 1200e-9)), ("hg", (1000e-9, 1100e-9)), ("slow_lg", (0, 100e-9))],
    ids=["late-references-early", "late-references-later", "together-references-late", "slow-references-fast"],
)
def test_misplaced_ramp_fails(tmp_path, stem, references):
    print(f"checking that a VCMI ramp from {references[0]:g} to {references[1]:g} s in {stem} fails")
    write_all(tmp_path, **{stem: {"references": references}})
    assert run_post("komra.post_startup", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["startup_lg.txt", "startup_late_hg.txt", "terminals_slow_lg.txt", "terminals_hg.txt", "listing.txt"])
def test_missing_file_fails(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    assert run_post("komra.post_startup", tmp_path).returncode != 0


def test_swapped_range_files_fail(tmp_path):
    print("checking that an HG run with HG held low fails")
    write_all(tmp_path)
    (tmp_path / "startup_late_lg.txt").replace(tmp_path / "startup_late_hg.txt")
    (tmp_path / "terminals_late_lg.txt").replace(tmp_path / "terminals_late_hg.txt")
    write_range(tmp_path, "lg", 20e-9, prefix="late_")
    assert run_post("komra.post_startup", tmp_path).returncode != 0


def test_short_run_fails(tmp_path):
    print("checking that a late run cut short of 1500 ns after its last ramp fails")
    write_all(tmp_path)
    for kind in ("startup", "terminals"):
        path = tmp_path / f"{kind}_late_hg.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert run_post("komra.post_startup", tmp_path).returncode != 0


@pytest.mark.parametrize("old, new", [("xdut.colp", "xdut.colq"), ("2.500000000000e+00", "2.5x")], ids=["renamed-node", "text-field"])
def test_garbled_table_fails(tmp_path, old, new):
    write_all(tmp_path)
    path = tmp_path / "startup_slow_hg.txt"
    path.write_text(path.read_text().replace(old, new))
    assert run_post("komra.post_startup", tmp_path).returncode != 0
