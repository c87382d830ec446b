import numpy as np
import pytest

from latos import confidence

# Five samples 1 to 5: mean 3, s = sqrt(2.5) = 1.581139. From the tables, chi-square's 10% point
# with 4 degrees of freedom is 1.063623 and Student's t's 90% point is 1.533206, so
#   sigma bound = 1.581139 sqrt(4 / 1.063623) = 3.066240
#   mean bound  = 3 + 1.533206 * 1.581139 / sqrt(5) = 4.084141
FIVE = [1.0, 2.0, 3.0, 4.0, 5.0]


def test_sigma_bound_by_hand():
    assert confidence.sigma_upper(FIVE) == pytest.approx(3.066240, abs=1e-5)


def test_sigma_bound_of_ten_samples_by_hand():
    # chi-square's 10% point with 9 degrees of freedom is 4.168159: the bound is s sqrt(9 / 4.168159)
    values = np.array([0.3, -1.2, 0.8, 2.1, -0.4, 0.0, 1.5, -2.2, 0.9, -0.6])
    assert confidence.sigma_upper(values) / values.std(ddof=1) == pytest.approx(1.469430, abs=1e-5)


def test_mean_bound_by_hand():
    assert confidence.mean_magnitude_upper(FIVE) == pytest.approx(4.084141, abs=1e-5)


def test_mean_bound_keeps_the_sign_of_the_mean():
    assert confidence.mean_magnitude_upper([-value for value in FIVE]) == pytest.approx(-4.084141, abs=1e-5)
    # the bound grows the magnitude whatever the order of the samples
    assert confidence.mean_magnitude_upper(FIVE[::-1]) == pytest.approx(4.084141, abs=1e-5)


def test_mean_bound_of_a_centred_set_is_its_margin():
    # mean 0: the bound is t s / sqrt(n) alone, drawn positive
    assert confidence.mean_magnitude_upper([-2.0, -1.0, 0.0, 1.0, 2.0]) == pytest.approx(1.084141, abs=1e-5)


def test_bounds_tighten_with_more_samples():
    rng = np.random.default_rng(5)
    few, many = rng.normal(0, 1, 4), rng.normal(0, 1, 40)
    assert confidence.sigma_upper(few) / few.std(ddof=1) > 2.0
    assert confidence.sigma_upper(many) / many.std(ddof=1) < 1.2


def test_spread_is_the_two_bounds():
    assert confidence.spread(FIVE) == (pytest.approx(4.084141, abs=1e-5), pytest.approx(3.066240, abs=1e-5))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_bounds_refuse_what_is_not_a_set_of_samples(values):
    with pytest.raises(confidence.ConfidenceError):
        confidence.sigma_upper(values)


# Clopper-Pearson, 95%: 5 of 10 gives 0.187086 to 0.812914 (beta quantiles); 0 of 10 gives 0 to
# 1 - 0.025^(1/10) = 0.308497, and 10 of 10 gives 0.025^(1/10) = 0.691503 to 1.
def test_binomial_interval_by_hand():
    low, high = confidence.binomial_interval(5, 10)
    assert low == pytest.approx(0.187086, abs=1e-6) and high == pytest.approx(0.812914, abs=1e-6)


def test_binomial_interval_at_the_ends():
    assert confidence.binomial_interval(0, 10) == (0.0, pytest.approx(0.308497, abs=1e-6))
    assert confidence.binomial_interval(10, 10) == (pytest.approx(0.691503, abs=1e-6), 1.0)


def test_binomial_interval_of_a_yield_near_the_limit():
    # 9900 of 10000: the interval straddles neither 98.7% nor 99.2%
    low, high = confidence.binomial_interval(9900, 10000)
    assert 0.9878 < low < 0.9879 and 0.9918 < high < 0.9919


@pytest.mark.parametrize("count", [(11, 10), (-1, 10), (0, 0)])
def test_binomial_interval_refuses_impossible_counts(count):
    with pytest.raises(confidence.ConfidenceError):
        confidence.binomial_interval(*count)
