# KOMRA model parameter fits

import dataclasses

import numpy as np
import scipy.optimize

from komra import model

FIT_HZ = (1e9, 40e9)
CAPACITANCE_HZ = (1e9, 20e9)
HYBRID_PI = ("rpi", "cpi", "cmu", "cmux", "rb", "re", "ro", "ccs")
FIT_TOLERANCE = 0.05


def _checked(frequency, y, ports):
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y)
    if y.shape != (frequency.size, ports, ports):
        raise ValueError(f"expected {frequency.size} admittance matrices of {ports} ports, got shape {y.shape}")
    if not np.all(np.isfinite(y)) or not np.all(np.isfinite(frequency)):
        raise ValueError("admittances or frequencies that are not finite")
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise over three points or more")
    return frequency, y


def _capacitance(frequency, values):
    """Return the capacitance that best explains the imaginary part of values over the band."""
    band = (frequency >= CAPACITANCE_HZ[0]) & (frequency <= CAPACITANCE_HZ[1])
    if band.sum() < 2:
        raise ValueError(f"fewer than two points from {CAPACITANCE_HZ[0]:g} to {CAPACITANCE_HZ[1]:g} Hz")
    omega = 2 * np.pi * frequency[band]
    return float(np.sum(np.imag(values[band]) * omega) / np.sum(omega**2))


def shunt(frequency, y, noisy=True):
    """Return a branch to ground from a one-port admittance: its lowest-frequency conductance and a capacitance."""
    frequency, y = _checked(frequency, np.asarray(y)[:, None, None], 1)
    values = y[:, 0, 0]
    return model.Branch(g=float(np.real(values[0])), c=_capacitance(frequency, values), noisy=noisy)


def fit_branch(frequency, y, noisy=True):
    """Return the pi branch of a two-terminal element from its two-port admittances."""
    frequency, y = _checked(frequency, y, 2)
    series = -(y[:, 0, 1] + y[:, 1, 0]) / 2
    return model.Branch(
        g=float(np.real(series[0])),
        c=_capacitance(frequency, series),
        c1=_capacitance(frequency, y[:, 0, 0] - series),
        c2=_capacitance(frequency, y[:, 1, 1] - series),
        noisy=noisy,
    )


def _device(values, gm, ic, ib):
    return model.HybridPi(gm=gm, **dict(zip(HYBRID_PI, values)), ic=ic, ib=ib)


def _start(frequency, y, gm):
    """Return starting values of the hybrid pi from the lowest and the 1 GHz admittances."""
    low = 0
    mid = int(np.argmin(np.abs(frequency - 1e9)))
    omega = 2 * np.pi * frequency[mid]
    cmu = max(-np.imag(y[mid, 0, 1]) / omega, 1e-18)
    cpi = max(np.imag(y[mid, 0, 0]) / omega - cmu, 1e-17)
    return np.array([
        1 / max(np.real(y[low, 0, 0]), 1e-9),
        cpi,
        0.7 * cmu,
        0.3 * cmu,
        0.05 / gm * 10,
        0.1 / gm,
        1 / max(abs(np.real(y[low, 1, 1])), 1e-9),
        max(np.imag(y[mid, 1, 1]) / omega - cmu, 1e-17),
    ])


def fit_hybrid_pi(frequency, y, gm, ic, ib):
    """Fit rpi, Cpi, Cmu, rb, re, ro and the collector-substrate capacitance to common-emitter Y.

    gm is the device's own, from its operating point, since the admittances alone do not
    part gm from re. The fit starts at FIT_HZ, above the thermal pole of the self-heating
    devices, weights each entry by its own size at each frequency, and fails where it leaves
    more than FIT_TOLERANCE of relative error in any entry.
    """
    frequency, y = _checked(frequency, y, 2)
    band = (frequency >= FIT_HZ[0]) & (frequency <= FIT_HZ[1])
    frequency, y = frequency[band], y[band]
    scale = np.abs(y) + 1e-3 * np.max(np.abs(y), axis=0)[None]

    def residual(logs):
        error = (model.device_y(_device(np.exp(logs), gm, ic, ib), frequency) - y) / scale
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    if not gm > 0:
        raise ValueError("the device has no transconductance")
    start = np.log(np.abs(_start(frequency, y, gm)))
    found = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=20000)
    worst = float(np.max(np.abs(residual(found.x))))
    if not found.success or worst > FIT_TOLERANCE:
        raise ArithmeticError(f"the hybrid pi leaves {100 * worst:.1f} percent of error in the admittances")
    return _device(np.exp(found.x), gm, ic, ib)


def fit_junction(device, vbe):
    """Return the exponential junction that gives the device's collector current and gm at its Vbe."""
    if device.ic <= 0 or device.ib <= 0 or device.gm <= 0:
        raise ValueError("the device carries no forward current")
    thermal = device.ic / device.gm
    inner = vbe - device.ib * device.rb - (device.ic + device.ib) * device.re
    return model.Junction(saturation=device.ic * np.exp(-inner / thermal), thermal=thermal, beta=device.ic / device.ib)


def fit_diode(vbe, current, low=1e-6, high=1e-3):
    """Return the exponential junction of a swept diode, fitted on log current between low and high."""
    vbe = np.asarray(vbe, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    band = (current >= low) & (current <= high)
    if band.sum() < 3:
        raise ValueError(f"fewer than three points of the sweep carry {low:g} to {high:g} A")
    slope, intercept = np.polyfit(vbe[band], np.log(current[band]), 1)
    if slope <= 0:
        raise ValueError("the swept current does not rise with Vbe")
    return model.Junction(saturation=float(np.exp(intercept)), thermal=float(1 / slope), beta=np.inf)
