#!/usr/bin/env python3
"""Bit cell offset sensitivities and regeneration noise from benches/cellnoise.sp."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Each measured device is stepped by STEP in a row of array cells, and the opposite
# pull-up of each cell gets one rung of a ladder of delvto offsets. The rung where the
# power-up value changes is the pull-up offset that balances the step, so every
# sensitivity is in pull-up volts and the two pull-ups are +1 and -1 by definition.
STEP = 0.040
RUNGS = 60
RUNG = 0.0005
BALANCE_RUNGS = 16
BALANCE_RUNG = 0.0005
COLUMNS = 16


@dataclass(frozen=True)
class Group:
    name: str
    device: str
    kind: str
    reference: str


DEVICES = {
    "pl": ("xl.xp", "pfet_01v8_hvt"),
    "pr": ("xr.xp", "pfet_01v8_hvt"),
    "nl": ("xl.xn", "nfet_01v8"),
    "nr": ("xr.xn", "nfet_01v8"),
    "al": ("xl.xa", "nfet_01v8"),
    "ar": ("xr.xa", "nfet_01v8"),
}

GROUPS = [
    Group("nl", *DEVICES["nl"], "pr"),
    Group("al", *DEVICES["al"], "pr"),
    Group("nr", *DEVICES["nr"], "pl"),
    Group("ar", *DEVICES["ar"], "pl"),
]

PASSES = {"corner": "", "hot": "_hot"}


def rung_offset(k):
    return (k - (RUNGS - 1) / 2) * RUNG


def balance_offset(k):
    return (k - (BALANCE_RUNGS - 1) / 2) * BALANCE_RUNG


def cell_name(index):
    return f"xc{index // COLUMNS}_{index % COLUMNS}"


def ladder():
    """(cell, stepped device or None, reference pull-up, reference offset) for all 256 cells."""
    cells = []
    for number, group in enumerate(GROUPS):
        for k in range(RUNGS):
            cells.append((cell_name(number * RUNGS + k), group.name, group.reference, rung_offset(k)))
    first = len(GROUPS) * RUNGS
    for k in range(BALANCE_RUNGS):
        cells.append((cell_name(first + k), None, "pr", balance_offset(k)))
    return cells


# reading

def read_outcomes(path: Path, nodes=None):
    """Final power-up value of every array cell, from wrdata with one scale and names.

    A cell left between the rails is None. Cells within a rung of balance can stay
    metastable to the end of the run, since the transient has no noise. nodes maps a
    cell to its column where the array's nodes are named otherwise.
    """
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = lines[0].split()
    try:
        last = [float(field) for field in lines[-1].split()]
    except ValueError:
        raise ValueError(f"{path}: the last row is not numbers") from None
    if len(last) != len(names):
        raise ValueError(f"{path}: {len(names)} names but {len(last)} values")
    values = dict(zip((name.lower() for name in names), last))
    supply = values.get("v(vdda)")
    if supply is None or not supply > 1.0:
        raise ValueError(f"{path}: VDDA did not reach its final level ({supply})")
    states = {}
    for cell, *_ in ladder():
        node = values.get((nodes or {}).get(cell, f"v(xarr.{cell}.q)").lower())
        if node is None:
            raise ValueError(f"{path}: no value for {cell}")
        if 0.1 * supply < node < 0.9 * supply:
            states[cell] = None
        else:
            states[cell] = int(node > 0.5 * supply)
    return states


def read_noise(path: Path):
    """Frequency, output and input-referred noise density, from wrdata with one scale and names."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0].split()] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise ValueError(f"{path}: expected columns frequency, onoise_spectrum, inoise_spectrum")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers") from None
    if len(rows) < 20:
        raise ValueError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ValueError(f"{path}: a value is not finite and positive")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def read_figures(path: Path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"{path}:{number}: not 'name = number'")
        figures[name.strip()] = float(value)
    for name in ("decision_supply", "gm_pullup", "metastable_split"):
        if name not in figures or not math.isfinite(figures[name]):
            raise ValueError(f"{path}: no {name}")
    return figures


# analysis

def transition(offsets, states, rising, margin=3, spread=12):
    """Offset at which the ladder changes state, by counting the cells on each side.

    rising means the cells go from 0 to 1 as the offset grows. Near balance the
    transient's own numerical error decides a few cells either way, so the count of
    early-state cells (undecided ones as half) sets the step, which a clean step and a
    symmetric scatter both place right. The first and last margin rungs must be settled
    and the mixed zone may span at most spread rungs.
    """
    if len(offsets) != len(states) or len(states) < 2 * margin + 1:
        raise ValueError("ladder is too short")
    spacing = np.diff(offsets)
    if not np.allclose(spacing, spacing[0], rtol=1e-6) or spacing[0] <= 0:
        raise ValueError("ladder offsets must rise evenly")
    early, late = (0, 1) if rising else (1, 0)
    if any(state != early for state in states[:margin]) or any(state != late for state in states[-margin:]):
        raise ValueError("ladder does not change state inside its range")
    mixed = [i for i, state in enumerate(states) if state != early]
    last_early = max(i for i, state in enumerate(states) if state != late)
    if last_early - mixed[0] + 1 > spread:
        raise ValueError(f"ladder changes state over {last_early - mixed[0] + 1} rungs")
    count = sum(1.0 if state == early else 0.5 if state is None else 0.0 for state in states)
    return offsets[0] - 0.5 * spacing[0] + count * spacing[0]


def sensitivities(states):
    """Offset of the cell in pull-up volts per volt of each device's delvto."""
    result = {"pl": 1.0, "pr": -1.0}
    cells = ladder()
    for group in GROUPS:
        rows = [cell for cell in cells if cell[1] == group.name]
        offsets = [row[3] for row in rows]
        values = [states[row[0]] for row in rows]
        if group.reference == "pr":
            # a stronger right pull-up pushes toward 0
            result[group.name] = transition(offsets, values, rising=False) / STEP
        else:
            result[group.name] = -transition(offsets, values, rising=True) / STEP
    return result


def balance(states):
    rows = [cell for cell in ladder() if cell[1] is None]
    return transition([row[3] for row in rows], [states[row[0]] for row in rows], rising=False)


def regeneration_noise(frequency, onoise, inoise, gm_pullup):
    """Input-referred noise of the metastable loop in pull-up volts.

    The output density already carries the loop's regeneration response, so its
    integral over the sweep, divided by the low-frequency transimpedance, is the input
    noise current weighted by that response. A pull-up threshold shift injects
    gm times the shift, which turns the current into pull-up volts.
    """
    if not gm_pullup > 0:
        raise ValueError(f"pull-up gm must be positive, got {gm_pullup}")
    transfer = onoise / inoise
    variance = float(np.sum(0.5 * (onoise[1:] ** 2 + onoise[:-1] ** 2) * np.diff(frequency)))
    current = math.sqrt(variance) / transfer[0]
    below = np.nonzero(transfer < transfer[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the loop response does not fall within the sweep")
    return current / gm_pullup, float(frequency[below[0]])


def evaluate(folder: Path, nodes=None):
    figures = {}
    for name, suffix in PASSES.items():
        states = read_outcomes(folder / f"outcome_{name}.txt", nodes)
        frequency, onoise, inoise = read_noise(folder / f"noise_{name}.txt")
        bench = read_figures(folder / f"figures_{name}.txt")
        if abs(bench["metastable_split"]) > 1e-3:
            raise ValueError(f"{name}: the noise pair is not on its metastable point")
        for device, value in sensitivities(states).items():
            figures[f"sens_{device}{suffix}"] = round(float(value), 6) + 0.0
        sigma, bandwidth = regeneration_noise(frequency, onoise, inoise, bench["gm_pullup"])
        figures[f"sigma_n_mv{suffix}"] = 1000.0 * sigma
        figures[f"regeneration_mhz{suffix}"] = bandwidth / 1e6
        figures[f"decision_supply_v{suffix}"] = bench["decision_supply"]
        figures[f"balance_uv{suffix}"] = round(1e6 * balance(states), 3) + 0.0
        figures[f"undecided_cells{suffix}"] = sum(state is None for state in states.values())
    return figures


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = evaluate(folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"cellnoise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
