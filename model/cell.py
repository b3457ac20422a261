"""Power-up probability of a bit cell from its device thresholds.

Each cell's offset is a linear combination of its six delvto values,

    V_os = sum_i s_i * delvto_i,   P(1) = Phi(V_os / sigma_n),

with V_os in pull-up volts (s_pl = +1, s_pr = -1) and positive toward a stored 1
(Q high). The sensitivities s_i and the noise sigma_n come from the cell noise bench
at the same corner. sigma_n is an estimate from .noise at the cell's metastable point,
weighted by the loop's regeneration response, since ngspice has no noise in transient.
"""

from dataclasses import dataclass
import math

import numpy as np

DEVICES = ("pl", "pr", "nl", "nr", "al", "ar")
AGING_SHIFT = 0.020


def normal_cdf(x):
    values = np.asarray(x, dtype=float)
    flat = [0.5 * (1.0 + math.erf(v / math.sqrt(2.0))) for v in values.ravel()]
    return np.array(flat).reshape(values.shape)


@dataclass(frozen=True)
class CellFigures:
    sensitivities: tuple
    sigma_n: float

    def __post_init__(self):
        if len(self.sensitivities) != len(DEVICES):
            raise ValueError(f"need {len(DEVICES)} sensitivities, got {len(self.sensitivities)}")
        if not all(math.isfinite(s) for s in self.sensitivities):
            raise ValueError("a sensitivity is not finite")
        if not (math.isfinite(self.sigma_n) and self.sigma_n > 0):
            raise ValueError(f"sigma_n must be positive, got {self.sigma_n}")

    @classmethod
    def from_figures(cls, figures, suffix=""):
        """From bench figures sens_pl .. sens_ar and sigma_n_mv, with an optional suffix."""
        missing = [f"sens_{d}{suffix}" for d in DEVICES if f"sens_{d}{suffix}" not in figures]
        if f"sigma_n_mv{suffix}" not in figures:
            missing.append(f"sigma_n_mv{suffix}")
        if missing:
            raise ValueError("missing figures: " + ", ".join(missing))
        return cls(
            tuple(float(figures[f"sens_{d}{suffix}"]) for d in DEVICES),
            float(figures[f"sigma_n_mv{suffix}"]) / 1000.0,
        )


def _thresholds(delvto):
    values = np.asarray(delvto, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(DEVICES):
        raise ValueError(f"delvto must have one column per device {DEVICES}, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a delvto value is not finite")
    return values


def offset(delvto, figures):
    return _thresholds(delvto) @ np.array(figures.sensitivities)


def p_one(delvto, figures):
    return normal_cdf(offset(delvto, figures) / figures.sigma_n)


def aged(delvto, stored, shift=AGING_SHIFT):
    """Thresholds after NBTI on the pull-up that conducts while the cell holds stored.

    A cell holding 1 has Q high, so its left pull-up conducts. A larger |Vt| is a more
    negative delvto for a pMOS.
    """
    values = _thresholds(delvto).copy()
    stored = np.broadcast_to(np.asarray(stored), values.shape[:1])
    if not np.all((stored == 0) | (stored == 1)):
        raise ValueError("stored values must be 0 or 1")
    left, right = DEVICES.index("pl"), DEVICES.index("pr")
    values[stored == 1, left] -= shift
    values[stored == 0, right] -= shift
    return values


def flip_probability(delvto, figures, shift=AGING_SHIFT, aged_figures=None):
    """Probability that a fresh power-up and one after aging differ, cell by cell.

    The aged pull-up is the one that conducted while the cell held its fresh value.
    """
    aged_figures = aged_figures or figures
    fresh = p_one(delvto, figures)
    after_one = p_one(aged(delvto, 1, shift), aged_figures)
    after_zero = p_one(aged(delvto, 0, shift), aged_figures)
    return fresh * (1.0 - after_one) + (1.0 - fresh) * after_zero


def repeat_flip_probability(delvto, figures):
    """Probability that two fresh power-ups of one cell differ."""
    fresh = p_one(delvto, figures)
    return 2.0 * fresh * (1.0 - fresh)


@dataclass(frozen=True)
class Prediction:
    cells: int
    ones_fraction: float
    flip_fraction: float
    p_intra: float
    p_inter: float


def predict(delvto, figures, shift=AGING_SHIFT):
    """Array figures, with p_inter the mean flip probability over every cell."""
    fresh = p_one(delvto, figures)
    flips = float(flip_probability(delvto, figures, shift).mean())
    return Prediction(
        cells=len(fresh),
        ones_fraction=float(fresh.mean()),
        flip_fraction=flips,
        p_intra=float(repeat_flip_probability(delvto, figures).mean()),
        p_inter=flips,
    )


# aging-sensitive cells

def sensitive_probability(p_room, p_hot, evaluations):
    """Chance that N evaluations at 25 C all agree, N at 85 C all agree, and the two differ."""
    if not isinstance(evaluations, int) or evaluations < 1:
        raise ValueError(f"evaluations must be a positive integer, got {evaluations!r}")
    room = np.asarray(p_room, dtype=float)
    hot = np.asarray(p_hot, dtype=float)
    if room.shape != hot.shape or np.any((room < 0) | (room > 1)) or np.any((hot < 0) | (hot > 1)):
        raise ValueError("probabilities must match in shape and lie in [0, 1]")
    n = evaluations
    return room**n * (1.0 - hot) ** n + (1.0 - room) ** n * hot**n


def select_sensitive(room_values, hot_values):
    """Cells whose N room readings agree, whose N hot readings agree, and that differ.

    Both arrays hold one power-up per row and one cell per column.
    """
    room = np.asarray(room_values)
    hot = np.asarray(hot_values)
    if room.ndim != 2 or room.shape != hot.shape or room.shape[0] < 1:
        raise ValueError("room and hot readings must be equal arrays of evaluations by cells")
    if not np.all(np.isin(room, (0, 1))) or not np.all(np.isin(hot, (0, 1))):
        raise ValueError("readings must be 0 or 1")
    room_stable = np.all(room == room[0], axis=0)
    hot_stable = np.all(hot == hot[0], axis=0)
    return room_stable & hot_stable & (room[0] != hot[0])


def sensitive_detector_rates(delvto, room_figures, hot_figures, evaluations, shift=AGING_SHIFT):
    """Expected count of aging-sensitive cells and their p_intra and p_inter.

    Each cell is weighted by its chance of being selected. Aging is judged at room
    temperature, where the parts are read in the field.
    """
    room = p_one(delvto, room_figures)
    hot = p_one(delvto, hot_figures)
    weight = sensitive_probability(room, hot, evaluations)
    count = float(weight.sum())
    if count <= 0:
        raise ValueError("no cell has any chance of selection")
    intra = float((weight * repeat_flip_probability(delvto, room_figures)).sum() / count)
    inter = float((weight * flip_probability(delvto, room_figures, shift)).sum() / count)
    return count, intra, inter
