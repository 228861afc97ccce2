# Sigma confidence interval tests

import math

import pytest

from komra.confidence import sigma_interval


def test_two_degrees_of_freedom():
    print("checking three samples, whose chi-square quantiles are -2 ln(1 - p)")
    low, high = sigma_interval(1.0, 3)
    assert low == pytest.approx(math.sqrt(2 / (-2 * math.log(0.025))), rel=1e-9)
    assert high == pytest.approx(math.sqrt(2 / (-2 * math.log(0.975))), rel=1e-9)
    assert low == pytest.approx(0.5207, abs=1e-4)
    assert high == pytest.approx(6.285, abs=1e-3)


def test_three_hundred_samples():
    print("checking 300 samples of sigma 1")
    low, high = sigma_interval(1.0, 300)
    assert low == pytest.approx(0.9259, abs=1e-4)
    assert high == pytest.approx(1.0871, abs=1e-4)


def test_thirty_samples_scale_with_sigma():
    print("checking that the interval of 30 samples scales with sigma")
    low, high = sigma_interval(1.96, 30)
    assert low == pytest.approx(1.96 * 0.7964, abs=1e-3)
    assert high == pytest.approx(1.96 * 1.3443, abs=1e-3)
    assert sigma_interval(2.0, 30) == pytest.approx(tuple(2 * end for end in sigma_interval(1.0, 30)), rel=1e-12)


def test_wider_level_gives_wider_interval():
    narrow = sigma_interval(1.0, 300, level=0.9)
    wide = sigma_interval(1.0, 300, level=0.99)
    assert wide[0] < narrow[0] < 1 < narrow[1] < wide[1]


@pytest.mark.parametrize(
    "sigma, samples, level",
    [(1.0, 1, 0.95), (1.0, 300.0, 0.95), (1.0, True, 0.95), (1.0, None, 0.95), (0.0, 300, 0.95),
     (-1.0, 300, 0.95), (math.nan, 300, 0.95), (math.inf, 300, 0.95), ("1.0", 300, 0.95), (None, 300, 0.95),
     (1.0, 300, 0.0), (1.0, 300, 1.0), (1.0, 300, 95)],
    ids=["one-sample", "float-count", "bool-count", "no-count", "zero-sigma", "negative-sigma", "nan-sigma",
         "infinite-sigma", "text-sigma", "no-sigma", "zero-level", "full-level", "percent-level"],
)
def test_wrong_input_fails(sigma, samples, level):
    with pytest.raises(ValueError):
        sigma_interval(sigma, samples, level)
