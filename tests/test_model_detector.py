import math
import time
from fractions import Fraction

import pytest

from model import detector


def exact_tail(n, p, low, high):
    p = Fraction(p)
    return sum(math.comb(n, k) * p**k * (1 - p) ** (n - k) for k in range(low, high))


def test_first_published_case():
    point = detector.required_length(0.0926, 0.1578, 1e-3)
    assert (point.length, point.threshold) == (974, 120)
    assert point.eer < 1e-3


def test_second_published_case():
    point = detector.required_length(0.2070, 0.2545, 1e-2)
    assert (point.length, point.threshold) == (1706, 393)
    assert point.eer < 1e-2


def test_one_bit_shorter_misses_the_target():
    assert detector.equal_error(973, 0.0926, 0.1578).eer >= 1e-3
    assert detector.equal_error(1705, 0.2070, 0.2545).eer >= 1e-2


def test_searches_are_fast():
    start = time.perf_counter()
    detector.required_length(0.0926, 0.1578, 1e-3)
    detector.required_length(0.2070, 0.2545, 1e-2)
    assert time.perf_counter() - start < 5


def test_fair_coin_tails():
    # P[B(10, 1/2) >= 8] = (45 + 10 + 1) / 1024, and P[B < 3] the same by symmetry
    assert detector.frr(10, 8, 0.5) == pytest.approx(56 / 1024, rel=1e-12)
    assert detector.far(10, 3, 0.5) == pytest.approx(56 / 1024, rel=1e-12)


def test_distance_of_exactly_the_threshold_counts_as_aged():
    assert detector.frr(10, 10, 0.5) == pytest.approx(1 / 1024, rel=1e-12)
    assert detector.far(10, 10, 0.5) == pytest.approx(1 - 1 / 1024, rel=1e-12)


def test_log_space_sums_match_exact_fractions():
    n, p_intra, p_inter = 60, 0.0926, 0.1578
    far, frr = detector.error_rates(n, p_intra, p_inter)
    for threshold in range(0, n + 2):
        assert frr[threshold] == pytest.approx(float(exact_tail(n, p_intra, threshold, n + 1)), rel=1e-9, abs=1e-300)
        assert far[threshold] == pytest.approx(float(exact_tail(n, p_inter, 0, threshold)), rel=1e-9, abs=1e-300)


def test_threshold_minimises_the_larger_rate():
    n, p_intra, p_inter = 200, 0.1, 0.2
    point = detector.equal_error(n, p_intra, p_inter)
    for threshold in range(n + 2):
        other = max(detector.far(n, threshold, p_inter), detector.frr(n, threshold, p_intra))
        assert point.eer <= other + 1e-15


def test_eer_is_the_larger_rate_in_both_orders():
    assert detector.Operating(10, 3, far=0.2, frr=0.1).eer == 0.2
    assert detector.Operating(10, 3, far=0.1, frr=0.2).eer == 0.2


def test_swapped_probabilities_fail():
    with pytest.raises(ValueError):
        detector.equal_error(100, 0.1578, 0.0926)
    with pytest.raises(ValueError):
        detector.required_length(0.1578, 0.0926, 1e-3)


@pytest.mark.parametrize("p", [0, 1, -0.1, 1.5, float("nan"), "0.1", None])
def test_bad_probability_fails(p):
    with pytest.raises(ValueError):
        detector.binomial_pmf(10, p)


@pytest.mark.parametrize("n", [0, -3, 2.5, "10", True])
def test_bad_length_fails(n):
    with pytest.raises(ValueError):
        detector.binomial_pmf(n, 0.1)


@pytest.mark.parametrize("target", [0, -1e-3, 0.5, 2])
def test_bad_target_fails(target):
    with pytest.raises(ValueError):
        detector.required_length(0.0926, 0.1578, target)


def test_unreachable_target_fails():
    with pytest.raises(ValueError):
        detector.required_length(0.0926, 0.1578, 1e-3, limit=500)
