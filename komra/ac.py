# Small-signal figures

import numpy as np


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 or array.size < 2 for array in arrays):
        raise ValueError("each input must be a vector of two or more points")
    if len({array.size for array in arrays}) != 1:
        raise ValueError("inputs differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("NaN or infinite value")
    return arrays


def transducer_gain_db(vout_differential, vsource_differential=1.0):
    """Return 20 log10 |2 Vout,d / Vs,d|, with Vs,d the open-circuit differential source voltage."""
    vout, = _checked(vout_differential)
    if vsource_differential == 0 or not np.isfinite(vsource_differential):
        raise ValueError("the source voltage must be finite and non-zero")
    ratio = np.abs(2 * vout / vsource_differential)
    if np.any(ratio == 0):
        raise ValueError("zero output")
    return 20 * np.log10(ratio)


def value_at(frequency, values, at):
    """Return values interpolated at frequency at, on a logarithmic frequency axis."""
    frequency, values = _checked(frequency, values)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise and be positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), values))


def bandwidth(frequency, gain_db, reference=1e9, drop_db=3.0):
    """Return the first frequency above reference where the gain is drop_db below its value there."""
    frequency, gain_db = _checked(frequency, gain_db)
    level = value_at(frequency, gain_db, reference) - drop_db

    # Walk up from the reference to the first point below the level
    above = frequency > reference
    below = np.flatnonzero(above & (gain_db < level))
    if below.size == 0:
        raise ValueError(f"the gain stays within {drop_db} dB up to {frequency[-1]:g} Hz")
    i = below[0]
    low, high = max(i - 1, np.flatnonzero(above)[0] - 1), i
    fraction = (gain_db[low] - level) / (gain_db[low] - gain_db[high])
    return float(np.exp(np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low]))))


def s11_db(v_differential, i_differential, reference_ohm=100.0):
    """Return the differential S11 in dB from the input pin voltage and current."""
    v_differential, i_differential = _checked(v_differential, i_differential)
    if np.any(i_differential == 0):
        raise ValueError("zero input current")
    impedance = v_differential / i_differential
    reflection = np.abs((impedance - reference_ohm) / (impedance + reference_ohm))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(reflection)


def largest_between(frequency, values, start, stop):
    """Return the largest value from start to stop, both included."""
    frequency, values = _checked(frequency, values)
    inside = (frequency >= start) & (frequency <= stop)
    if not inside.any():
        raise ValueError(f"no point from {start:g} to {stop:g} Hz")
    return float(values[inside].max())
