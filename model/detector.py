"""Binomial aging detector over n response bits.

A part is judged aged when the distance between its enrolled response and a new
power-up is n_th or more. Fresh parts differ in B(n, p_intra) bits and aged parts in
B(n, p_inter) bits, so

    FRR(n, n_th) = P[B(n, p_intra) >= n_th]
    FAR(n, n_th) = P[B(n, p_inter) <  n_th]

n_EER is the threshold that minimises max(FAR, FRR), and the EER is that minimum.
The method is that of "Detecting Recycled Commodity SoCs: Exploiting Aging-Induced
SRAM PUF Unreliability" (Gao et al.), sections "Detecting Capability" and "Selecting
ASRs", with the sums taken so that a distance of exactly n_th counts as aged.
"""

from dataclasses import dataclass
import math

import numpy as np


@dataclass(frozen=True)
class Operating:
    length: int
    threshold: int
    far: float
    frr: float

    @property
    def eer(self):
        return max(self.far, self.frr)


def _check_probability(name, p):
    if not isinstance(p, (int, float)) or isinstance(p, bool) or not 0 < p < 1:
        raise ValueError(f"{name} must be a probability strictly between 0 and 1, got {p!r}")


def _check_length(n):
    if not isinstance(n, (int, np.integer)) or isinstance(n, bool) or n < 1:
        raise ValueError(f"response length must be a positive integer, got {n!r}")


class _LogFactorials:
    """log k! for k up to a growing limit, summed once."""

    def __init__(self):
        self.table = np.zeros(1)

    def upto(self, n):
        if n >= len(self.table):
            size = max(n + 1, 2 * len(self.table))
            logs = np.log(np.arange(1, size, dtype=float))
            self.table = np.concatenate(([0.0], np.cumsum(logs)))
        return self.table[: n + 1]


_log_factorials = _LogFactorials()


def binomial_pmf(n, p):
    """P[B(n, p) = k] for k = 0..n, formed in log space."""
    _check_length(n)
    _check_probability("p", p)
    log_fact = _log_factorials.upto(n)
    k = np.arange(n + 1)
    log_pmf = log_fact[n] - log_fact[k] - log_fact[n - k] + k * math.log(p) + (n - k) * math.log1p(-p)
    return np.exp(log_pmf)


def error_rates(n, p_intra, p_inter):
    """FAR and FRR for every threshold n_th = 0..n+1, as two arrays indexed by n_th."""
    _check_probability("p_intra", p_intra)
    _check_probability("p_inter", p_inter)
    fresh = binomial_pmf(n, p_intra)
    aged = binomial_pmf(n, p_inter)

    # upper tail of the fresh distance, lower tail of the aged one
    frr = np.concatenate((np.cumsum(fresh[::-1])[::-1], [0.0]))
    far = np.concatenate(([0.0], np.cumsum(aged)))
    return np.minimum(far, 1.0), np.minimum(frr, 1.0)


def far(n, n_th, p_inter):
    _check_length(n)
    _check_probability("p_inter", p_inter)
    if n_th <= 0:
        return 0.0
    aged = binomial_pmf(n, p_inter)
    return float(min(1.0, aged[: min(n_th, n + 1)].sum()))


def frr(n, n_th, p_intra):
    _check_length(n)
    _check_probability("p_intra", p_intra)
    if n_th > n:
        return 0.0
    fresh = binomial_pmf(n, p_intra)
    return float(min(1.0, fresh[max(n_th, 0):].sum()))


def equal_error(n, p_intra, p_inter):
    """The threshold n_EER that minimises max(FAR, FRR) at length n, and both rates there."""
    _check_length(n)
    if not p_intra < p_inter:
        raise ValueError(f"p_inter ({p_inter}) must exceed p_intra ({p_intra}) for a detector")
    far_all, frr_all = error_rates(n, p_intra, p_inter)
    worst = np.maximum(far_all, frr_all)

    # ties go to the lower threshold
    threshold = int(np.argmin(worst))
    return Operating(n, threshold, float(far_all[threshold]), float(frr_all[threshold]))


def required_length(p_intra, p_inter, target, limit=100000):
    """The smallest n whose EER is below target."""
    if not 0 < target < 0.5:
        raise ValueError(f"target EER must lie between 0 and 0.5, got {target!r}")
    for n in range(1, limit + 1):
        point = equal_error(n, p_intra, p_inter)
        if point.eer < target:
            return point
    raise ValueError(f"no length up to {limit} reaches an EER below {target}")
