"""Readers for the model's two inputs.

Thresholds file (CSV, one row per cell): a header line `cell,pl,pr,nl,nr,al,ar`, then
the cell's name and the six delvto values in volts, as read back from the instances of
the transistor run (corner shift and mismatch draw included). The columns name the
devices of `bitcell`:

| Column | Device | Role |
|---|---|---|
| pl | XL.XP | pull-up of Q |
| pr | XR.XP | pull-up of QB |
| nl | XL.XN | pull-down of Q |
| nr | XR.XN | pull-down of QB |
| al | XL.XA | access device of Q |
| ar | XR.XA | access device of QB |

For example `xc0_3,-0.0121,0.0304,0.0021,-0.0065,0.0102,0.0003`. Lines starting with #
are skipped.

Figures file: `name = number` lines as the cell noise bench prints them (sens_pl to
sens_ar, sigma_n_mv, and the same with _hot for the 85 C pass). Other figures are kept
and ignored. Blank lines and lines starting with # are skipped. Every other line must
parse, so a garbled file fails rather than dropping a figure.
"""

import csv
import math
import re

import numpy as np

from .cell import DEVICES

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_LIMIT_V = 0.5


def read_figures(path):
    figures = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            match = _FIGURE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            if name in figures and figures[name] != value:
                raise ValueError(f"{path}:{number}: {name} given twice with different values")
            figures[name] = value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def read_thresholds(path):
    """Cell names and a cells x 6 array of delvto in volts."""
    with open(path, newline="") as source:
        rows = [row for row in csv.reader(source) if row and not row[0].lstrip().startswith("#")]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = [field.strip() for field in rows[0]]
    if header != ["cell", *DEVICES]:
        raise ValueError(f"{path}: header must be cell,{','.join(DEVICES)}, got {','.join(header)}")
    names, values = [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, found {len(row)}")
        try:
            numbers = [float(field) for field in row[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: a delvto is not a number") from None
        if not all(math.isfinite(v) and abs(v) < _LIMIT_V for v in numbers):
            raise ValueError(f"{path}:{number}: a delvto is not finite or beyond {_LIMIT_V} V")
        names.append(row[0].strip())
        values.append(numbers)
    if not names:
        raise ValueError(f"{path}: no cells")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a cell is listed twice")
    return names, np.array(values)
