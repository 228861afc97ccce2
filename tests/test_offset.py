# Input offset tests

import math

import numpy as np
import pytest

from komra.offset import input_offset

SWEEP = np.linspace(-10e-3, 10e-3, 41)


@pytest.mark.parametrize("offset", [1.3e-3, -2.7e-3])
@pytest.mark.parametrize("gain", [5.0, -5.0])
def test_linear_amplifier(offset, gain):
    print(f"checking offset {offset * 1e3} mV at gain {gain}")
    assert input_offset(SWEEP, gain * (SWEEP - offset)) == pytest.approx(offset, abs=1e-12)


def test_falling_sweep():
    sweep = SWEEP[::-1]
    assert input_offset(sweep, 5.0 * (sweep - 1.3e-3)) == pytest.approx(1.3e-3, abs=1e-12)


def test_zero_on_a_sample():
    assert input_offset(SWEEP, 5.0 * (SWEEP - SWEEP[25])) == pytest.approx(SWEEP[25], abs=1e-15)


def test_curved_transfer():
    print("checking a tanh transfer with a known offset")
    assert input_offset(SWEEP, np.tanh((SWEEP - 0.8e-3) / 26e-3)) == pytest.approx(0.8e-3, abs=1e-6)


def test_no_zero_crossing():
    with pytest.raises(ValueError):
        input_offset(SWEEP, 5.0 * (SWEEP - 20e-3))


def test_sweep_not_monotonic():
    sweep = SWEEP.copy()
    sweep[[3, 4]] = sweep[[4, 3]]
    with pytest.raises(ValueError):
        input_offset(sweep, 5.0 * sweep)


def test_output_not_monotonic():
    with pytest.raises(ValueError):
        input_offset(SWEEP, SWEEP**2 - 1e-5)


@pytest.mark.parametrize(
    "vid, vout",
    [(SWEEP, np.where(SWEEP > 0.005, math.nan, SWEEP)), ([], []), (SWEEP, SWEEP[:-1]), ([1e-3], [0.0])],
    ids=["nan", "empty", "length", "one-point"],
)
def test_garbled(vid, vout):
    with pytest.raises(ValueError):
        input_offset(vid, vout)
