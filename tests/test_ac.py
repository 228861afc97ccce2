# Small-signal figures

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from komra import ac

FREQUENCY = np.logspace(8, 11, 301)


def one_pole(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCY / pole_hz)


def test_transducer_gain_counts_the_factor_two():
    print("checking 2 Vout,d / Vs,d")
    gain = ac.transducer_gain_db(np.array([2.5, 2.5]), vsource_differential=1.0)
    assert gain == pytest.approx([20 * math.log10(5)] * 2, abs=1e-9)


def test_transducer_gain_scales_with_the_source():
    print("checking a source of 2 V")
    assert ac.transducer_gain_db(np.array([2.5, 2.5]), 2.0)[0] == pytest.approx(20 * math.log10(2.5), abs=1e-9)


def test_bandwidth_of_one_pole_relative_to_1_ghz():
    print("checking a 12 GHz pole")
    pole = 12e9
    expected = pole * math.sqrt(1 + 2 * (1e9 / pole) ** 2)
    gain = ac.transducer_gain_db(one_pole(3.0, pole))
    assert ac.bandwidth(FREQUENCY, gain) == pytest.approx(expected, rel=5e-3)


def test_bandwidth_ignores_the_fall_below_1_ghz():
    print("checking a high-pass corner below the reference")
    def response(f):
        return abs((1j * f / 2e8) / (1 + 1j * f / 2e8) / (1 + 1j * f / 20e9))

    expected = brentq(lambda f: response(f) - response(1e9) / math.sqrt(2), 2e9, 1e11)
    gain = ac.transducer_gain_db(3.0 * np.array([response(f) for f in FREQUENCY]))
    assert ac.bandwidth(FREQUENCY, gain) == pytest.approx(expected, rel=5e-3)


def test_bandwidth_beyond_the_sweep_fails():
    print("checking a flat response")
    with pytest.raises(ValueError):
        ac.bandwidth(FREQUENCY, np.full(FREQUENCY.size, 10.0))


def test_value_at_interpolates_on_log_frequency():
    print("checking interpolation at 5 GHz")
    gain = ac.transducer_gain_db(one_pole(3.0, 12e9))
    expected = 20 * math.log10(2 * 3.0 / abs(1 + 1j * 5e9 / 12e9))
    assert ac.value_at(FREQUENCY, gain, 5e9) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("impedance, expected", [(300.0, -6.0206), (100 / 3, -6.0206), (150.0, -13.979)])
def test_s11_of_known_impedances(impedance, expected):
    print(f"checking S11 of {impedance:.1f} ohm")
    current = np.array([0.01, 0.01])
    assert ac.s11_db(impedance * current, current)[0] == pytest.approx(expected, abs=1e-3)


def test_s11_sign_of_current_matters():
    print("checking a reversed current")
    current = np.array([0.01, 0.01])
    assert ac.s11_db(150.0 * current, -current)[0] > 0


def test_largest_between_picks_the_worst_in_both_orders():
    print("checking the worst pick")
    frequency = np.array([0.5e9, 1e9, 5e9, 10e9, 20e9])
    assert ac.largest_between(frequency, np.array([0.0, -20, -8, -15, 0.0]), 1e9, 10e9) == -8
    assert ac.largest_between(frequency, np.array([0.0, -8, -20, -15, 0.0]), 1e9, 10e9) == -8
    assert ac.largest_between(frequency, np.array([0.0, -15, -20, -8, 0.0]), 1e9, 10e9) == -8


@pytest.mark.parametrize(
    "frequency, values",
    [
        (np.array([1e9, 2e9]), np.array([1.0])),
        (np.array([1e9, np.nan]), np.array([1.0, 2.0])),
        (np.array([1e9]), np.array([1.0])),
        (np.array([2e9, 1e9]), np.array([1.0, 2.0])),
    ],
)
def test_garbled_input_fails(frequency, values):
    print("checking a garbled input")
    with pytest.raises(ValueError):
        ac.value_at(frequency, values, 1.5e9)


def test_point_outside_sweep_fails():
    print("checking a point outside the sweep")
    with pytest.raises(ValueError):
        ac.value_at(FREQUENCY, np.zeros(FREQUENCY.size), 1e12)


def test_missing_ac_file_fails(tmp_path):
    print("checking a missing file")
    from komra import post_ac

    with pytest.raises(FileNotFoundError):
        post_ac.range_figures(tmp_path / "ac_hg.txt")
