# Loop gain and phase margin

import math

import numpy as np

NEGATIVE_FEEDBACK_WINDOW_DEG = 30.0


def loop_figures(freq, loop_gain_complex):
    """Return the low-frequency loop gain in dB and the phase margin in degrees."""
    # T is the return ratio T = -(returned signal) / (injected signal), so a negative
    # feedback loop has T positive and real at low frequency and PM = 180 + phase(T) at |T| = 1.
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop_gain_complex, dtype=complex)
    if freq.size < 2 or freq.shape != loop.shape:
        raise ValueError("need two or more points of matching length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("NaN or infinite frequency or loop gain")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if np.any(loop == 0):
        raise ValueError("zero loop gain")

    # Give both figures as -inf for a loop that is not negative feedback, since -inf fails
    # every lower limit and is never NaN.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > NEGATIVE_FEEDBACK_WINDOW_DEG:
        return {"loop_gain_db": -math.inf, "pm_deg": -math.inf}

    # Find every unity-gain crossing
    magnitude_db = 20 * np.log10(abs(loop))
    above = magnitude_db >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0 and above[0]:
        raise ValueError("loop gain does not fall to unity in the data")

    # Give a loop that is below unity everywhere its gain, and no margin, since it regulates
    # nothing and its phase margin is undefined
    if crossings.size == 0:
        return {"loop_gain_db": float(magnitude_db[0]), "pm_deg": -math.inf}

    # Take the least margin, in case the gain crosses unity more than once
    margins = []
    for i in crossings:
        fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        margins.append(180 + phase[i] + fraction * (phase[i + 1] - phase[i]))
    return {"loop_gain_db": float(magnitude_db[0]), "pm_deg": float(min(margins))}


def least(values_by_range):
    """Return the smaller figure of the gain ranges, the worst of them for a lower limit."""
    values = list(values_by_range.values()) if isinstance(values_by_range, dict) else list(values_by_range)
    if not values:
        raise ValueError("no figure given")
    if any(math.isnan(value) for value in values):
        raise ValueError("NaN figure")
    return min(values)


def double_injection(voltage_ratio, current_ratio):
    """Return the loop gain T from a voltage-injection and a current-injection run at one break."""
    # Middlebrook's double injection: Tv = -v_returned / v_forward with a series voltage source,
    # Ti = -i_returned / i_forward with a shunt current source, and T = (Tv Ti - 1) / (Tv + Ti + 2)
    # holds whatever the impedances on the two sides of the break.
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise ValueError("the two runs differ in length or are empty")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("NaN or infinite ratio")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("the two runs cancel")
    return (tv * ti - 1) / denominator
