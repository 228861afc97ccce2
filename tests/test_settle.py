# Settling and rise time tests

import math

import numpy as np
import pytest

from komra.settle import rise_time, settle_time

TAU = 2e-9
TIME = np.linspace(0, 100e-9, 20001)
START = 10e-9


def step(time, start=START, tau=TAU):
    return np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))


def test_exponential_settles():
    print("checking settling of an exponential to 1 percent")
    value = settle_time(TIME, step(TIME), target=1.0, band=0.01, t_start=START, run_length=90e-9)
    assert value == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_falling_exponential_settles():
    value = settle_time(TIME, 1 - step(TIME), target=0.0, band=0.01, t_start=START, run_length=90e-9)
    assert value == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_never_settles_gives_run_length():
    print("checking that a ramp that never settles gives the run length")
    assert settle_time(TIME, TIME / 50e-9, 1.0, 0.01, START, 90e-9) == 90e-9


def test_outside_at_last_sample_gives_run_length():
    wave = step(TIME)
    wave[-1] += 0.05
    assert settle_time(TIME, wave, 1.0, 0.01, START, 90e-9) == 90e-9


def test_already_settled():
    assert settle_time(TIME, np.ones_like(TIME), 1.0, 0.01, START, 90e-9) == 0.0


@pytest.mark.parametrize(
    "time, wave, band, start",
    [
        (TIME, np.where(TIME > 50e-9, math.nan, 1.0), 0.01, START),
        (TIME[::-1], np.ones_like(TIME), 0.01, START),
        (TIME, np.ones_like(TIME), 0.0, START),
        (TIME, np.ones_like(TIME), 0.01, 200e-9),
        (TIME[:-1], np.ones_like(TIME), 0.01, START),
    ],
    ids=["nan", "falling-time", "zero-band", "start-outside", "length"],
)
def test_settle_garbled(time, wave, band, start):
    with pytest.raises(ValueError):
        settle_time(time, wave, 1.0, band, start, 90e-9)


def test_exponential_rise():
    print("checking the 10-90 rise of an RC step")
    assert rise_time(TIME, step(TIME)) == pytest.approx(TAU * math.log(9), rel=1e-3)


def test_ramp_rise_with_given_levels():
    ramp = np.clip((TIME - START) / 1e-9, 0, 1) * 0.4 + 1.2
    assert rise_time(TIME, ramp, initial=1.2, final=1.6) == pytest.approx(0.8e-9, rel=1e-6)
    assert rise_time(TIME, ramp, lo=0.2, hi=0.8) == pytest.approx(0.6e-9, rel=1e-6)


def test_falling_edge_refused():
    print("checking that a falling edge is refused")
    with pytest.raises(ValueError):
        rise_time(TIME, 1 - step(TIME))
    with pytest.raises(ValueError):
        rise_time(TIME, step(TIME), initial=1.0, final=0.0)


@pytest.mark.parametrize(
    "time, wave",
    [(TIME, np.where(TIME > 50e-9, math.nan, step(TIME))), (TIME[:-1], step(TIME)), ([], []), (TIME, np.ones_like(TIME))],
    ids=["nan", "length", "empty", "flat"],
)
def test_rise_garbled(time, wave):
    with pytest.raises(ValueError):
        rise_time(time, wave)
