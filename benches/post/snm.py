#!/usr/bin/env python3
"""Read static noise margin from the two half-cell transfer curves of benches/snm.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def read_butterfly(path: Path):
    """Columns as wrdata writes them: scale and value for x1, y1, x2, y2."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 8:
            raise ValueError(f"{path}:{number}: expected 8 columns, found {len(fields)}")
        rows.append([float(fields[i]) for i in (1, 3, 5, 7)])
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def lobe_margins(x1, y1, x2, y2):
    """Sides of the largest squares in the two lobes of the butterfly.

    Curve 1 is y = f1(x) from half 1, curve 2 is x = f2(y) from half 2, mirrored.
    Along each line x - y = c the curves meet at x1(c) and x2(c); a square with its
    diagonal on that line has side x1(c) - x2(c). One lobe is the largest positive
    side, the other the largest negative one.
    """
    for name, x, y in (("half 1", x1, y1), ("half 2", x2, y2)):
        if np.any(np.diff(x) <= 0):
            raise ValueError(f"{name}: the swept input does not rise")
        if np.any(np.diff(y) > 1e-3):
            raise ValueError(f"{name}: the transfer curve is not falling")
    # curve 1: u = x - f1(x) rises with x
    u1 = x1 - y1
    # curve 2 mirrored: points (f2(y), y), u = f2(y) - y falls with y
    u2 = y2 - x2
    low = max(u1.min(), u2.min())
    high = min(u1.max(), u2.max())
    grid = np.linspace(low, high, 4001)
    cross1 = np.interp(grid, u1, x1)
    order = np.argsort(u2)
    cross2 = np.interp(grid, u2[order], y2[order])
    side = cross1 - cross2
    return max(side.max(), 0.0), max(-side.min(), 0.0)


def snm_mv(x1, y1, x2, y2) -> float:
    first, second = lobe_margins(x1, y1, x2, y2)
    return 1000.0 * min(first, second)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        curves = read_butterfly(folder / "butterfly.txt")
        value = snm_mv(*curves)
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(value):
        print("snm: no finite margin", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
