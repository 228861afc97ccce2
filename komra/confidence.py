# Sigma confidence interval

import math
import numbers

from scipy.stats import chi2


def sigma_interval(sigma, samples, level=0.95):
    """Return the two-sided confidence interval of a normal spread from its sample sigma over samples draws."""
    # The sample sigma divides by samples - 1, so (samples - 1) s^2 / sigma^2 follows chi-square
    # with samples - 1 degrees of freedom.
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 2:
        raise ValueError(f"need an integer count of two or more samples, got {samples!r}")
    if isinstance(sigma, bool) or not isinstance(sigma, numbers.Real) or not math.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"need a positive finite sigma, got {sigma!r}")
    if not 0 < level < 1:
        raise ValueError(f"need a confidence level between 0 and 1, got {level!r}")

    freedom = samples - 1
    tail = (1 - level) / 2
    low = sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return low, high
