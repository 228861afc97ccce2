# ngspice output forms

import math

import numpy as np
import pytest

from komra.noise import noise_figure_db, noise_shares, read_noise_parts
from komra.sparam import k_min, mixed_mode, read_sparameters


def test_sp_wrdata_of_balanced_attenuator(ngspice):
    """A balanced 25 ohm series, 100 ohm shunt attenuator has Sdd21 = 0.5, Sdd11 = 0, Sdd22 = -0.25 and K = 2."""
    deck = """balanced attenuator
vinp inp 0 dc 0 ac 1 portnum 1 z0 50
vinn inn 0 dc 0 ac 1 portnum 2 z0 50
voutp outp 0 dc 0 ac 1 portnum 3 z0 50
voutn outn 0 dc 0 ac 1 portnum 4 z0 50
rp inp outp 25
rn inn outn 25
rx outp outn 100
.control
set num_threads=1
sp dec 2 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
"""
    folder = ngspice(deck)
    sdd = mixed_mode(read_sparameters(folder / "sp.txt"))
    print(f"Sdd21 {sdd.s[0, 1, 0]:.4f}, Sdd11 {sdd.s[0, 0, 0]:.4f}, K {k_min(sdd):.4f}")
    assert len(sdd.f) == 5
    assert np.allclose(sdd.s[:, 1, 0], 0.5, atol=1e-6)
    assert np.allclose(sdd.s[:, 0, 0], 0.0, atol=1e-6)
    assert np.allclose(sdd.s[:, 1, 1], -0.25, atol=1e-6)
    assert k_min(sdd) == pytest.approx(2.0, rel=1e-5)


def test_noise_parts_and_noiseless_resistor(ngspice):
    """Two resistors of 100 and 300 ohm in parallel share the output noise 75 to 25; a noisy=0 one adds none."""
    deck = """resistor noise shares
.temp 16.85
iin 0 out dc 0 ac 1
ra out 0 100
rb out 0 300
rquiet out 0 1k noisy=0
.control
set num_threads=1
noise v(out) iin lin 1 1e6 1e6 1
print all > parts.txt
.endc
.end
"""
    folder = ngspice(deck)
    frequency, total, devices = read_noise_parts(folder / "parts.txt")
    shares = noise_shares(total, devices, {"a": ["ra"], "b": ["rb"]})
    print(f"devices {sorted(devices)}, shares {shares}")
    assert sorted(devices) == ["ra", "rb"]
    assert shares == pytest.approx({"a": 75.0, "b": 25.0, "other": 0.0}, abs=0.01)


def test_terminated_input_is_3db(ngspice):
    """A 100 ohm source into a 100 ohm termination at 290 K has a noise figure of 3.01 dB."""
    deck = """matched termination
.temp 16.85
vsource source 0 dc 0 ac 1
rsource source in 100 noisy=0
rterm in 0 100
.control
set num_threads=1
noise v(in) vsource lin 1 5e9 5e9 1
print all > parts.txt
.endc
.end
"""
    folder = ngspice(deck)
    _, total, _ = read_noise_parts(folder / "parts.txt")
    nf = noise_figure_db(total**2, 0.5, source_ohm=100)
    print(f"terminated input NF {nf:.4f} dB")
    assert nf == pytest.approx(10 * math.log10(2), abs=0.01)
    assert noise_figure_db(total**2, 0.5, source_ohm=50) > nf + 1
