# Harmonic fit tests

import cmath
import math

import numpy as np
import pytest

from komra.harmonic import fundamental, harmonics

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY


def uniform(periods, points_per_period):
    """Return a uniform time grid of whole periods from time zero, both ends included."""
    return np.arange(periods * points_per_period + 1) * PERIOD / points_per_period


def tone(time, amplitude, order=1):
    """Return Re(amplitude exp(j order w t)) on the time grid."""
    return np.real(amplitude * np.exp(1j * order * 2 * math.pi * FREQUENCY * time))


def test_known_sine_with_offset_and_third():
    print("checking DC, fundamental and 3rd harmonic of a known waveform on a uniform grid")
    time = uniform(12, 200)
    first = 0.2 * cmath.exp(1j * math.radians(40))
    third = 0.05 * cmath.exp(-1j * math.radians(110))
    values = 0.3 + tone(time, first) + tone(time, third, 3)
    dc, amplitudes = harmonics(time, values, FREQUENCY, 4)
    assert dc == pytest.approx(0.3, abs=1e-12)
    assert abs(amplitudes[0]) == pytest.approx(0.2, rel=1e-9)
    assert cmath.phase(amplitudes[0]) == pytest.approx(math.radians(40), abs=1e-9)
    assert amplitudes[2] == pytest.approx(third, abs=1e-12)
    assert np.allclose(amplitudes[[1, 3, 4]], 0, atol=1e-12)
    assert fundamental(time, values, FREQUENCY, 4) == pytest.approx(first, abs=1e-12)


def test_phase_refers_to_time_zero():
    print("checking that a cosine reads as a real amplitude and a sine as a negative imaginary one")
    time = uniform(6, 100)
    cosine = fundamental(time, 0.7 * np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY, 3)
    sine = fundamental(time, 0.7 * np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 3)
    assert cosine == pytest.approx(0.7, abs=1e-12)
    assert sine == pytest.approx(-0.7j, abs=1e-12)


def test_non_uniform_grid():
    print("checking the fit on a jittered, non-uniform grid with a step of at most a fiftieth of a period")
    generator = np.random.default_rng(7)
    steps = PERIOD / 50 * generator.uniform(0.3, 1.0, size=2000)
    time = 1.3e-11 + np.concatenate(([0.0], np.cumsum(steps)))
    first = 0.45 * cmath.exp(1j * math.radians(-75))
    values = -0.1 + tone(time, first) + tone(time, 0.08j, 2) + tone(time, 0.03, 5)
    dc, amplitudes = harmonics(time, values, FREQUENCY, 10)
    assert dc == pytest.approx(-0.1, abs=1e-12)
    assert amplitudes[0] == pytest.approx(first, abs=1e-12)
    assert amplitudes[1] == pytest.approx(0.08j, abs=1e-12)
    assert amplitudes[4] == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("first, third", [(1.0, 0.25), (0.25, 1.0)], ids=["first-larger", "third-larger"])
def test_unequal_tones_in_both_orders(first, third):
    print(f"checking a fundamental of {first} V beside a 3rd harmonic of {third} V")
    time = uniform(8, 64)
    values = tone(time, first) + tone(time, third, 3)
    assert fundamental(time, values, FREQUENCY, 5) == pytest.approx(first, abs=1e-12)
    assert harmonics(time, values, FREQUENCY, 5)[1][2] == pytest.approx(third, abs=1e-12)


def test_only_the_last_periods_count():
    print("checking that a larger amplitude before the last periods is left out")
    time = uniform(10, 100)
    values = np.where(time < 6 * PERIOD - 1e-15, 2.0, 1.0) * np.cos(2 * math.pi * FREQUENCY * time)
    assert fundamental(time, values, FREQUENCY, 4) == pytest.approx(1.0, abs=1e-12)
    assert abs(fundamental(time, values, FREQUENCY, 5)) > 1.1


def test_twenty_points_a_period_is_enough():
    print("checking that exactly 20 points a period are accepted")
    time = uniform(4, 20)
    assert fundamental(time, tone(time, 0.5j), FREQUENCY, 4) == pytest.approx(0.5j, abs=1e-12)


def garbled(kind):
    """Return time, values and periods made wrong in one way."""
    time = uniform(6, 50)
    values = tone(time, 1.0)
    periods = 4
    if kind == "repeated-time":
        time[10] = time[9]
    elif kind == "falling-time":
        time[[10, 11]] = time[[11, 10]]
    elif kind == "too-short":
        periods = 7
    elif kind == "nan-value":
        values[-5] = np.nan
    elif kind == "infinite-value":
        values[3] = np.inf
    elif kind == "infinite-time":
        time[-1] = np.inf
    elif kind == "19-points-a-period":
        time = uniform(6, 19)
        values = tone(time, 1.0)
    elif kind == "gap-in-window":
        time = np.delete(time, [200, 201, 202])
        values = np.delete(values, [200, 201, 202])
    elif kind == "length-mismatch":
        values = values[:-1]
    elif kind == "zero-periods":
        periods = 0
    elif kind == "fractional-periods":
        periods = 2.5
    elif kind == "empty":
        time, values = np.array([]), np.array([])
    return time, values, periods


@pytest.mark.parametrize(
    "kind",
    [
        "repeated-time", "falling-time", "too-short", "nan-value", "infinite-value", "infinite-time",
        "19-points-a-period", "gap-in-window", "length-mismatch", "zero-periods", "fractional-periods", "empty",
    ],
)
def test_garbled_input_raises(kind):
    print(f"checking that a {kind} input is refused")
    time, values, periods = garbled(kind)
    with pytest.raises(ValueError):
        fundamental(time, values, FREQUENCY, periods)


@pytest.mark.parametrize("frequency", [0.0, -5e9, math.nan], ids=["zero", "negative", "nan"])
def test_bad_frequency_raises(frequency):
    time = uniform(6, 50)
    with pytest.raises(ValueError):
        fundamental(time, tone(time, 1.0), frequency, 4)
