# Pulse bench figures

import math

import numpy as np
import pytest

from conftest import printed_figures, run_post

EDGES = {"lg": 1200e-9, "hg": 2300e-9}
GAIN_DB = {"lg": 7.5, "hg": 16.0}
TAU = 15e-12
RAMP = 25e-12
WIDTH = 3e-9

LISTING = """  13 : q.xdut.xa.qnpn13g2 xdut.colp inp xdut.e1 xdut.xa.s1 xdut.xa.t xdut.xa:npn13g2_nx_vbic dtemp=0 m=1
  14 : q.xdut.xb.qnpn13g2 xdut.vfc xdut.colp outp xdut.xb.s1 xdut.xb.t xdut.xb:npn13g2_nx_vbic dtemp=0 m=1
"""


def time_grid():
    """Return 1 ns steps, 0.1 ns steps near each pulse and 0.5 ps steps through each edge."""
    parts = [np.arange(0, 2330e-9, 1e-9)]
    for edge in EDGES.values():
        parts.append(np.arange(edge - 1e-9, edge + 4e-9, 0.1e-9))
        parts.append(np.arange(edge - 0.1e-9, edge + 1e-9, 0.5e-12))
    return np.unique(np.round(np.concatenate(parts), 16))


def exponential(t, start):
    return np.where(t < start, 0.0, 1 - np.exp(-np.clip(t - start, 0, None) / TAU))


def gate_wave(t, fall, rise):
    """Return a switch gate with straight edges, so that each 10 to 90 percent edge is 0.8 of its ramp."""
    return np.interp(t, [205e-9, 205e-9 + fall, 1305e-9, 1305e-9 + rise], [2.5, 0.0, 0.0, 2.5])


def write_table(path, time, columns):
    lines = [" time " + " ".join(columns)]
    lines += [f" {t:.12e} " + " ".join(f"{values[i]:.12e}" for values in columns.values()) for i, t in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, current_hg=-13.7e-3, current_lg=-14.1e-3, invert=False, hg_stuck=False, vce_peak=1.42,
              fall=20e-9, rise=25e-9):
    """Write the files of a pulse run whose figures are known."""
    t = time_grid()

    # Source pulses and first-order output steps
    stim = np.zeros_like(t)
    output = np.zeros_like(t)
    for name, edge in EDGES.items():
        stim += np.interp(t, [edge, edge + RAMP, edge + RAMP + WIDTH, edge + 2 * RAMP + WIDTH], [0, 20e-3, 20e-3, 0])
        amplitude = 10 ** (GAIN_DB[name] / 20) * 20e-3 / 2
        output += amplitude * (exponential(t, edge) - exponential(t, edge + RAMP + WIDTH))
    if invert:
        output = -output

    # Range, supply and switch gate
    low = np.interp(t, [200e-9, 201e-9, 1300e-9, 1301e-9], [0, 1, 1, 0])
    hg = 2.5 * (1 - low) if not hg_stuck else np.full_like(t, 2.5)
    current = current_hg * (1 - low) + current_lg * low
    columns = {
        "stim": stim, "outp": 1.15 + output / 2, "outn": 1.15 - output / 2, "xdut.colp": np.full_like(t, 2.0),
        "xdut.coln": np.full_like(t, 2.0), "hg": hg, "vcmi": np.full_like(t, 2.0), "vcc": np.full_like(t, 2.5),
        "xdut.xcore.gate": gate_wave(t, fall, rise) if not hg_stuck else hg, "vcc#branch": current,
    }
    write_table(folder / "pulse.txt", t, columns)

    # Terminals of two devices, the second peaking during the HG burst
    vfc = 2.15 + (vce_peak - 1.0) * np.exp(-(((t - 2312e-9) / 1e-9) ** 2))
    terminals = {"xdut.colp": np.full_like(t, 2.0), "xdut.e1": np.full_like(t, 1.2), "xdut.vfc": vfc, "outp": np.full_like(t, 1.15)}
    write_table(folder / "terminals.txt", t, terminals)
    (folder / "listing.txt").write_text(LISTING)


def figures(result):
    return printed_figures(result)


@pytest.mark.parametrize("current_hg, current_lg", [(-13.7e-3, -14.1e-3), (-14.1e-3, -13.7e-3)])
def test_known_pulse_run(tmp_path, current_hg, current_lg):
    print("checking power, gain, rise and Vce of a pulse run with known figures")
    write_run(tmp_path, current_hg, current_lg)
    result = run_post("komra.post_pulse", tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert sorted(values) == ["gate_edge_ns", "power_mw", "pulse_gain_hg_db", "rise_hg_ps", "vce_max_v"]
    assert values["power_mw"] == pytest.approx(2.5 * 14.1, abs=1e-3)
    assert values["pulse_gain_hg_db"] == pytest.approx(16.0, abs=2e-3)
    assert values["rise_hg_ps"] == pytest.approx(1e12 * TAU * math.log(9), abs=0.05)
    assert values["vce_max_v"] == pytest.approx(1.42, abs=1e-3)
    assert "xdut.xb" in result.stdout


def test_inverted_output_fails(tmp_path):
    print("checking that an output of the wrong sign fails")
    write_run(tmp_path, invert=True)
    assert run_post("komra.post_pulse", tmp_path).returncode != 0


def test_range_not_changed_fails(tmp_path):
    write_run(tmp_path, hg_stuck=True)
    assert run_post("komra.post_pulse", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["pulse.txt", "terminals.txt", "listing.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert run_post("komra.post_pulse", tmp_path).returncode != 0


def test_unsaved_terminal_fails(tmp_path):
    print("checking that an npn13G2 whose emitter was not saved fails")
    write_run(tmp_path)
    (tmp_path / "listing.txt").write_text(LISTING.replace("xdut.e1", "xdut.e9"))
    result = run_post("komra.post_pulse", tmp_path)
    assert result.returncode != 0
    assert "not saved" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "pulse.txt").read_text().splitlines()
    text[500] = text[500].replace(text[500].split()[3], "nan")
    (tmp_path / "pulse.txt").write_text("\n".join(text) + "\n")
    assert run_post("komra.post_pulse", tmp_path).returncode != 0


@pytest.mark.parametrize("fall, rise", [(20e-9, 25e-9), (25e-9, 20e-9)])
def test_gate_edge_is_the_faster_of_the_two(tmp_path, fall, rise):
    print(f"checking a {1e9 * fall:g} ns fall and a {1e9 * rise:g} ns rise")
    write_run(tmp_path, fall=fall, rise=rise)
    result = run_post("komra.post_pulse", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["gate_edge_ns"] == pytest.approx(0.8 * 20, rel=0.02)
