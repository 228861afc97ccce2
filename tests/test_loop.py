# Loop gain and phase margin tests

import math

import numpy as np
import pytest

from komra.loop import double_injection, least, loop_figures

FREQ = np.logspace(-2, 6, 1601)


def poles(gain, *pole_hz):
    response = np.full(FREQ.shape, gain, dtype=complex)
    for pole in pole_hz:
        response /= 1 + 1j * FREQ / pole
    return response


def test_one_pole():
    print("checking a one-pole loop")
    figures = loop_figures(FREQ, poles(1000, 10))
    assert figures["loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.05)


def test_two_pole():
    print("checking a two-pole loop against its closed form")
    gain, pole1, pole2 = 1000.0, 10.0, 10e3
    # Solve (1 + u)(1 + u / p^2) = A^2 for u = (f / pole1)^2 with p = pole2 / pole1
    ratio = pole2 / pole1
    a, b, c = 1 / ratio**2, 1 + 1 / ratio**2, 1 - gain**2
    x = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(x) + math.atan(x / ratio))
    figures = loop_figures(FREQ, poles(gain, pole1, pole2))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)


def test_three_pole_negative_margin():
    print("checking that a negative margin is read through the phase wrap")
    figures = loop_figures(FREQ, poles(100, 10, 10, 10))
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 ** (2 / 3) - 1)))
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)


def test_positive_feedback_does_not_count():
    print("checking that a positive-feedback loop fails")
    figures = loop_figures(FREQ, -poles(1000, 10))
    assert figures == {"loop_gain_db": -math.inf, "pm_deg": -math.inf}


def test_phase_just_inside_and_outside_window():
    inside = loop_figures(FREQ, poles(1000, 10) * np.exp(1j * math.radians(25)))
    outside = loop_figures(FREQ, poles(1000, 10) * np.exp(1j * math.radians(35)))
    assert inside["loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert outside["loop_gain_db"] == -math.inf


def test_gain_above_unity_over_the_whole_sweep():
    with pytest.raises(ValueError):
        loop_figures(FREQ, poles(1e9, 10))


def test_gain_below_unity_over_the_whole_sweep():
    figures = loop_figures(FREQ, poles(0.05, 10))
    assert figures["loop_gain_db"] == pytest.approx(-26.02, abs=0.01)
    assert figures["pm_deg"] == -math.inf


@pytest.mark.parametrize(
    "freq, loop",
    [
        (FREQ, np.where(FREQ > 100, math.nan, poles(1000, 10))),
        (FREQ[::-1], poles(1000, 10)),
        (FREQ[:-1], poles(1000, 10)),
        ([], []),
    ],
    ids=["nan", "falling-frequency", "length", "empty"],
)
def test_garbled(freq, loop):
    with pytest.raises(ValueError):
        loop_figures(freq, loop)


def test_least_both_orders():
    print("checking the worst pick over the two ranges")
    assert least({"hg": 62.0, "lg": 55.0}) == 55.0
    assert least({"hg": 55.0, "lg": 62.0}) == 55.0
    assert least([41.0, -math.inf]) == -math.inf


def test_least_refuses_nan_and_nothing():
    with pytest.raises(ValueError):
        least([60.0, math.nan])
    with pytest.raises(ValueError):
        least({})


def middlebrook_runs(loop, ratio):
    """Return the two injection ratios of a loop whose break sees impedances Za / Zb = ratio."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def test_double_injection_recovers_a_known_loop():
    print("checking double injection against a two-pole loop")
    frequency = np.logspace(3, 10, 50)
    loop = 100 / (1 + 1j * frequency / 1e6) / (1 + 1j * frequency / 1e9)
    for ratio in (0.3, 3.0, 0.05 + 0.2j):
        tv, ti = middlebrook_runs(loop, ratio)
        assert np.allclose(double_injection(tv, ti), loop, rtol=1e-9)


def test_double_injection_differs_from_either_run_alone():
    print("checking that one run alone is not the loop gain")
    loop = np.array([100.0 + 0j, 10.0 + 0j])
    tv, ti = middlebrook_runs(loop, 0.5)
    assert not np.allclose(tv, loop, rtol=0.1)
    assert not np.allclose(ti, loop, rtol=0.1)


def test_double_injection_keeps_the_sign():
    print("checking a positive-feedback loop")
    loop = np.array([-50.0 + 0j, -40.0 + 0j])
    tv, ti = middlebrook_runs(loop, 0.7)
    assert np.allclose(double_injection(tv, ti), loop)


@pytest.mark.parametrize(
    "tv, ti",
    [(np.array([1.0, 2.0]), np.array([1.0])), (np.array([np.nan]), np.array([1.0])), (np.array([]), np.array([]))],
)
def test_double_injection_garbled_input_fails(tv, ti):
    print("checking garbled injection runs")
    with pytest.raises(ValueError):
        double_injection(tv, ti)
