# Input-referred offset

import numpy as np


def input_offset(vid, vout_d):
    """Return the input differential voltage that nulls the differential output of a DC sweep."""
    vid = np.asarray(vid, dtype=float)
    vout_d = np.asarray(vout_d, dtype=float)
    if vid.size < 2 or vid.shape != vout_d.shape:
        raise ValueError("need two or more sweep points of matching length")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vout_d))):
        raise ValueError("NaN or infinite sweep value")

    # Check that input and output are monotonic
    for name, values in (("input", vid), ("output", vout_d)):
        step = np.diff(values)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise ValueError(f"{name} sweep is not strictly monotonic")

    # Interpolate at the zero crossing
    sign = np.sign(vout_d)
    if np.any(sign == 0):
        return float(vid[np.argmax(sign == 0)])
    crossing = np.flatnonzero(sign[:-1] != sign[1:])
    if crossing.size == 0:
        raise ValueError("output does not cross zero in the sweep")
    i = crossing[0]
    return float(vid[i] - vout_d[i] * (vid[i + 1] - vid[i]) / (vout_d[i + 1] - vout_d[i]))
