"""Waveforms as ngspice's wrdata writes them, and clock edges in them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveforms(path: Path, columns, least_rows=100):
    """Time in ns and a dict of the saved vectors, from wrdata's time-value column pairs."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < least_rows:
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * len(columns)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, interpolated between points."""
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([np.interp(threshold, clock[i:i + 2], time[i:i + 2]) for i in index])
