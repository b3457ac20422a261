#!/usr/bin/env python3
"""Bit errors, access times, unselected wordline, write select overlap and split at SAE of benches/readwrite.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "gen"))

import common  # noqa: E402
import decks  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wrdata import WaveformError, rising_edges  # noqa: E402
from wrdata import read_waveforms as read_wrdata  # noqa: E402

import powered  # noqa: E402

COLUMNS = (["vdd", "clk", "cclk"] + [f"cq{i}" for i in range(common.BITS)] + [f"wl{r}" for r in range(common.ROWS)]
           + ["wsel0", "wsel1", "vdda", "rdy", "sae", "bl0", "blb0", "bl1", "blb1"])
SETTLE_NS = 0.2   # read data is sampled this long before the next rising edge


def read_waveforms(path: Path):
    return read_wrdata(path, COLUMNS)


def last_crossing(time, signal, threshold, start, stop):
    """Time of the last crossing of threshold in [start, stop], or None."""
    mask = (time >= start) & (time <= stop)
    index = np.nonzero(mask)[0]
    if len(index) < 2:
        return None
    window = signal[index] > threshold
    changes = np.nonzero(window[:-1] != window[1:])[0]
    if len(changes) == 0:
        return None
    i = index[changes[-1]]
    return float(np.interp(threshold, sorted(signal[i:i + 2]), time[i:i + 2] if signal[i] < signal[i + 1] else time[i:i + 2][::-1]))


def evaluate(time, waves, operations, period_ns):
    vdd = float(np.median(waves["vdd"]))
    half = vdd / 2
    pin_edges = access_edges(time, waves["clk"], half, operations, "CLK")
    edges = access_edges(time, waves["cclk"], half, operations, "CCLK")
    if np.any(edges < pin_edges) or np.any(edges > pin_edges + period_ns / 2):
        raise WaveformError("a CCLK edge is not within half a period after its CLK edge")
    bit_errors = 0
    access = []
    pin_access = []
    splits = []
    unselected = 0.0
    for (op, word, data), edge, pin_edge in zip(operations, edges, pin_edges):
        stop = edge + period_ns
        row = word >> 1
        for r in range(common.ROWS):
            if r == row:
                continue
            mask = (time >= edge) & (time <= stop)
            unselected = max(unselected, float(waves[f"wl{r}"][mask].max()))
        if op != "r":
            continue
        splits.append(split_at_sae(time, waves, word & 1, edge, stop, half))
        for bit in range(common.BITS):
            signal = waves[f"cq{bit}"]
            expected = (data >> bit) & 1
            before = float(np.interp(edge, time, signal)) > half
            after = float(np.interp(stop - SETTLE_NS, time, signal)) > half
            if after != bool(expected):
                bit_errors += 1
                continue
            if before != after:
                crossing = last_crossing(time, signal, half, edge, stop - SETTLE_NS)
                if crossing is None:
                    raise WaveformError(f"cq{bit} changed without a crossing after {edge:.3f} ns")
                access.append(crossing - edge)
                pin_access.append(crossing - pin_edge)
    if not access:
        raise WaveformError("no read changed any bit, so no access time was measured")

    # both write selects up at once writes one word into both columns of its row
    overlap = float(np.minimum(waves["wsel0"], waves["wsel1"]).max())
    figures = {"bit_errors": bit_errors, "access_ns": max(access), "pin_access_ns": max(pin_access),
               "wl_unselected_v": unselected,
               "wsel_overlap_v": overlap, "sae_split_mv": min(splits)}
    figures.update(powered.evaluate(time, waves, powered.WINDOWS["readwrite"]))
    return figures


def access_edges(time, clock, threshold, operations, name):
    """The rising edges of one clock that carry the operations, the last ones if there are more."""
    edges = rising_edges(time, clock, threshold)
    if len(edges) < len(operations):
        raise WaveformError(f"{len(edges)} {name} edges, expected {len(operations)}")
    return edges[-len(operations):]


def split_at_sae(time, waves, column, start, stop, half):
    """Split of the read column's bitlines in slice 0 when SAE rises, in mV; 0 if SAE never fires."""
    mask = (time >= start) & (time <= stop)
    index = np.nonzero(mask)[0]
    sae = waves["sae"][index]
    rising = np.nonzero((sae[:-1] <= half) & (sae[1:] > half))[0]
    if len(rising) == 0:
        return 0.0
    i = index[rising[0]]
    at = float(np.interp(half, waves["sae"][i:i + 2], time[i:i + 2]))
    bl = float(np.interp(at, time, waves[f"bl{column}"]))
    blb = float(np.interp(at, time, waves[f"blb{column}"]))
    return 1000.0 * abs(bl - blb)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_waveforms(folder / "readwrite.txt")
        figures = evaluate(time, waves, decks.checkerboard_operations(), common.PERIOD_NS)
    except (OSError, WaveformError) as error:
        print(f"readwrite: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"readwrite: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
