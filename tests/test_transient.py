# Transient measurement tests

import math

import numpy as np
import pytest

from conftest import kit_root
from komra.transient import largest_vce, mean_power, read_npn_terminals, read_table, step_gain_db, window_mean

TIME = np.linspace(0, 10e-9, 10001)
EDGE = 4e-9


def write_table(path, time, columns):
    lines = [" time " + " ".join(columns)]
    for i, t in enumerate(time):
        lines.append(f" {t:.10e} " + " ".join(f"{values[i]:.10e}" for values in columns.values()))
    path.write_text("\n".join(lines) + "\n")


def test_read_table(tmp_path):
    print("checking that a wrdata table is read by its header")
    write_table(tmp_path / "table.txt", TIME[:5], {"vcc": np.full(5, 2.5), "Vcc#branch": -np.arange(5.0)})
    time, vectors = read_table(tmp_path / "table.txt")
    assert np.allclose(time, TIME[:5])
    assert sorted(vectors) == ["vcc", "vcc#branch"]
    assert np.allclose(vectors["vcc#branch"], [0, -1, -2, -3, -4])


@pytest.mark.parametrize("garble", ["nan", "short-row", "word", "header-only", "repeated", "time-falls"])
def test_read_table_garbled(tmp_path, garble):
    path = tmp_path / "table.txt"
    write_table(path, TIME[:5], {"a": np.arange(5.0), "b": np.arange(5.0)})
    lines = path.read_text().splitlines()
    if garble == "nan":
        lines[3] = lines[3].replace(lines[3].split()[2], "nan")
    elif garble == "short-row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif garble == "word":
        lines[2] = lines[2].replace(lines[2].split()[1], "volts")
    elif garble == "header-only":
        lines = lines[:1]
    elif garble == "repeated":
        lines[0] = " time a a"
    elif garble == "time-falls":
        lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_window_mean_of_ramp_and_step():
    print("checking window means of a ramp and of a step inside the window")
    assert window_mean(TIME, TIME, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)
    step = np.where(TIME < 5e-9, 0.0, 1.0)
    assert window_mean(TIME, step, 4e-9, 8e-9) == pytest.approx(0.75, abs=1e-3)
    assert window_mean(TIME, step, 4.00005e-9, 4.00095e-9) == pytest.approx(0.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (8e-9, 11e-9), (3e-9, 3e-9), (5e-9, 2e-9)])
def test_window_outside_or_empty(start, stop):
    with pytest.raises(ValueError):
        window_mean(TIME, TIME, start, stop)


def pulse(amplitude, tau=20e-12, offset=0.0):
    """Return an exponential step of the given amplitude at EDGE on an offset."""
    return offset + np.where(TIME < EDGE, 0.0, amplitude * (1 - np.exp(-np.clip(TIME - EDGE, 0, None) / tau)))


def test_step_gain_counts_the_transducer_factor():
    print("checking that 20 mV in and 63.2 mV of differential output read as 16.02 dB")
    source = pulse(20e-3, tau=1e-12)
    output = pulse(63.2e-3, offset=-4e-3)
    gain = step_gain_db(TIME, output, source, EDGE, 2e-9, 0.9e-9)
    assert gain == pytest.approx(20 * math.log10(2 * 63.2 / 20), abs=1e-3)


def test_step_gain_refuses_inverted_output():
    print("checking that an output that falls when the source rises is refused")
    with pytest.raises(ValueError, match="does not follow"):
        step_gain_db(TIME, pulse(-63.2e-3), pulse(20e-3, tau=1e-12), EDGE, 2e-9, 0.9e-9)


def test_step_gain_refuses_falling_source():
    with pytest.raises(ValueError, match="source does not rise"):
        step_gain_db(TIME, pulse(63.2e-3), pulse(-20e-3, tau=1e-12), EDGE, 2e-9, 0.9e-9)


def test_step_gain_window_outside_record():
    with pytest.raises(ValueError):
        step_gain_db(TIME, pulse(63.2e-3), pulse(20e-3), EDGE, 6e-9, 0.9e-9)


def test_mean_power_of_a_supply():
    print("checking that 13.7 mA from 2.5 V reads as 34.25 mW")
    current = np.where(TIME < 5e-9, -13.7e-3, -20e-3)
    assert mean_power(TIME, np.full_like(TIME, 2.5), current, 1e-9, 4e-9) == pytest.approx(34.25e-3, rel=1e-9)


def test_mean_power_refuses_a_sinking_supply():
    with pytest.raises(ValueError):
        mean_power(TIME, np.full_like(TIME, 2.5), np.full_like(TIME, 13.7e-3), 1e-9, 4e-9)


LISTING = """	* flattened
  12 : .model xdut.xa:npn13g2_nx_vbic npn level=9
  13 : q.xdut.xa.qnpn13g2 xdut.c1 inp xdut.e1 xdut.xa.s1 xdut.xa.t xdut.xa:npn13g2_nx_vbic dtemp=0 m=1
  14 : q.xdut.xb.qnpn13g2 outp xdut.c1 0 xdut.xb.s1 xdut.xb.t xdut.xb:npn13g2_nx_vbic dtemp=0 m=1
  15 : q.xdut.xl.qnpn13g2l vcc inp outn xdut.xl.s1 xdut.xl.t xdut.xl:npn13g2l_nx_vbic dtemp=0 m=1
  16 : n.xdut.xr.nr1 xdut.c1 xdut.e1 0 rppd_model w=1e-06 l=2e-06
"""


def test_read_npn_terminals(tmp_path):
    print("checking that only npn13G2 devices are taken, with collector and emitter")
    (tmp_path / "listing.txt").write_text(LISTING)
    assert read_npn_terminals(tmp_path / "listing.txt") == {
        "xdut.xa": ("xdut.c1", "xdut.e1"),
        "xdut.xb": ("outp", "0"),
    }


def test_listing_without_npn_fails(tmp_path):
    (tmp_path / "listing.txt").write_text(LISTING.replace("npn13g2_nx_vbic", "other_model"))
    with pytest.raises(ValueError):
        read_npn_terminals(tmp_path / "listing.txt")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_npn_terminals(tmp_path / "listing.txt")


def test_listing_of_kit_devices(ngspice):
    """ngspice's expanded listing names each kit npn13G2 by its instance path, with c and e."""
    library = kit_root() / "libs.tech/ngspice/models/cornerHBT.lib"
    deck = f"""npn13G2 listing
.lib {library} hbt_typ
.subckt pair c1 c2 b1 b2 t
XQ1 c1 b1 e1 0 npn13G2 Nx=1
XQ2 c2 b2 t 0 npn13G2 Nx=2
XQ3 c2 b2 t 0 npn13G2l Nx=1
R1 e1 t 100
.ends pair
vcc vcc 0 2.5
vb b 0 1.0
rc1 vcc x1 1k
rc2 vcc x2 1k
it t 0 1m
X1 x1 x2 b b t pair
.control
set num_threads=1
listing expand > listing.txt
op
.endc
.end
"""
    folder = ngspice(deck, kit=True)
    terminals = read_npn_terminals(folder / "listing.txt")
    print(f"terminals {terminals}")
    assert terminals == {"x1.xq1": ("x1", "x1.e1"), "x1.xq2": ("x2", "t")}


def test_largest_vce_picks_the_worst_device_in_both_orders():
    print("checking that the larger Vce wins whichever device holds it")
    terminals = {"xa": ("c", "e"), "xb": ("d", "0")}
    bump = 0.3 * np.exp(-(((TIME - 6e-9) / 0.2e-9) ** 2))
    for high, low in (("c", "d"), ("d", "c")):
        voltages = {"e": np.full_like(TIME, 0.5), high: 1.6 + bump, low: np.full_like(TIME, 1.2)}
        if high == "d":
            voltages[high] = voltages[high] - 0.5
        vce, device, when = largest_vce(TIME, voltages, terminals)
        expected = ("xa", 1.4) if high == "c" else ("xb", 1.4)
        assert (device, round(vce, 6)) == expected
        assert when == pytest.approx(6e-9, abs=2e-12)


def test_largest_vce_from_start():
    terminals = {"xa": ("c", "0")}
    voltages = {"c": np.where(TIME < 1e-9, 1.7, 1.3)}
    assert largest_vce(TIME, voltages, terminals)[0] == pytest.approx(1.7)
    assert largest_vce(TIME, voltages, terminals, start=2e-9)[0] == pytest.approx(1.3)


def test_largest_vce_missing_node_fails():
    print("checking that an unsaved terminal fails")
    with pytest.raises(ValueError, match="not saved"):
        largest_vce(TIME, {"c": np.ones_like(TIME)}, {"xa": ("c", "e")})
