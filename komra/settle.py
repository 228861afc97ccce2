# Settling and rise time

import numpy as np


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("need two or more samples of matching length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise")
    return t, v


def _crossing(t, v, i, level):
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def settle_time(t, v, target, band, t_start, run_length):
    """Return the time from t_start until v stays within target +- band, or run_length if it never does."""
    t, v = _check(t, v)
    if not (band > 0 and run_length > 0):
        raise ValueError("band and run length must be positive")
    if not t[0] <= t_start < t[-1]:
        raise ValueError("t_start lies outside the record")

    # Find the last sample outside the band
    error = abs(v - target)
    outside = np.flatnonzero((error > band) & (t >= t_start))
    if error[-1] > band:
        return run_length
    if outside.size == 0:
        return 0.0
    i = outside[-1]

    # Interpolate where it enters the band for good
    level = target + band if v[i] > target else target - band
    return float(_crossing(t, v, i, level) - t_start)


def rise_time(t, v, lo=0.1, hi=0.9, initial=None, final=None):
    """Return the lo-to-hi rise time of a rising step."""
    # Estimate the levels from the first and last tenth of the record
    t, v = _check(t, v)
    tenth = max(1, t.size // 10)
    initial = float(np.median(v[:tenth])) if initial is None else initial
    final = float(np.median(v[-tenth:])) if final is None else final
    if not final > initial:
        raise ValueError("not a rising edge, the final level is not above the initial one")
    if not 0 < lo < hi < 1:
        raise ValueError("need 0 < lo < hi < 1")

    # Find the first rise through the upper level
    low = initial + lo * (final - initial)
    high = initial + hi * (final - initial)
    up_high = np.flatnonzero((v[:-1] < high) & (v[1:] >= high))
    if up_high.size == 0:
        raise ValueError("signal never rises through the upper level")
    j = up_high[0]

    # Find the last rise through the lower level before it
    up_low = np.flatnonzero((v[: j + 1] < low) & (v[1 : j + 2] >= low))
    if up_low.size == 0:
        raise ValueError("signal never rises through the lower level")
    i = up_low[-1]
    return float(_crossing(t, v, j, high) - _crossing(t, v, i, low))
