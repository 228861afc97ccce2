# Harmonic fit of a periodic waveform

import math

import numpy as np

HARMONICS = 5
LEAST_POINTS_PER_PERIOD = 20


def harmonics(time, values, frequency, periods):
    """Return the DC term and the complex peak amplitudes of harmonics 1 to 5 of the last whole periods.

    The fit is linear least squares of a DC term and the cosine and sine of each harmonic over
    the samples of the last `periods` periods. A harmonic amplitude A stands for Re(A exp(j k w t)),
    with t the time as given, so its phase is referred to time zero.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values must be one-dimensional and of one length, not {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError("need two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"periods must be a whole number of one or more, not {periods}")

    # Window of the last whole periods
    # Leave out the sample one whole window before the end, which repeats the phase of the last
    # sample, so that a uniform grid of whole periods is fitted without a doubled point.
    period = 1 / frequency
    start = time[-1] - periods * period
    tolerance = 1e-9 * period
    if start < time[0] - tolerance:
        raise ValueError(f"the record of {time[-1] - time[0]:g} s is shorter than {periods} periods of {period:g} s")
    inside = time > start + tolerance
    first = int(np.argmax(inside))
    steps = np.diff(time[max(first - 1, 0):])
    if steps.max() > period / LEAST_POINTS_PER_PERIOD * (1 + 1e-9):
        raise ValueError(
            f"a step of {steps.max():g} s leaves fewer than {LEAST_POINTS_PER_PERIOD} points a period of {period:g} s"
        )

    # Fit DC and harmonics 1 to 5
    t = time[inside]
    phase = 2 * math.pi * frequency * t
    columns = [np.ones_like(t)]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values[inside], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"the samples do not fix the {matrix.shape[1]} terms of the fit (rank {rank})")

    # Turn each cosine and sine pair into a complex amplitude
    cosine, sine = solution[1::2], solution[2::2]
    return float(solution[0]), cosine - 1j * sine


def fundamental(time, values, frequency, periods):
    """Return the complex peak amplitude at frequency of the last whole periods of a sampled waveform."""
    return complex(harmonics(time, values, frequency, periods)[1][0])
