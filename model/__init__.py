"""Eismark power-up model: cell probabilities, NBTI flips and the aging detector."""

from .cell import CellFigures, flip_probability, p_one, predict, select_sensitive, sensitive_probability
from .detector import equal_error, far, frr, required_length

__all__ = [
    "CellFigures",
    "equal_error",
    "far",
    "flip_probability",
    "frr",
    "p_one",
    "predict",
    "required_length",
    "select_sensitive",
    "sensitive_probability",
]
