#!/usr/bin/env python3
"""Power-up states of the 256 cells: flips between runs, ones, node split, threshold sign.

Reads the files that the generated core benches write into $SIGNOFF_DIR and prints
figures as `name = number`. Usage: states.py ramps|sweep|tempflips|remanence|parked
"""

import math
import os
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
RESOLVED_V = 0.2   # |V(Q) - V(QB)| at the sample time for a cell to count as resolved
READY_SHARE = 0.9  # RDY at the sample time, as a share of VDD, for a power-up to count as done
SWEEP_TAGS = ["100n", "1u", "2u", "5u", "10u"]


class StatesError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StatesError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StatesError(f"{where}: '{text}' is not finite")
    return value


def read_states(path: Path):
    """Start time and, for every cell, (V(Q), V(QB), split at start, higher node at start)."""
    start = None
    cells = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "start" and len(fields) == 2:
            start = _number(fields[1], where)
        elif fields[0] == "cell" and len(fields) == 7:
            row, column = int(fields[1]), int(fields[2])
            if not (0 <= row < ROWS and 0 <= column < COLUMNS) or (row, column) in cells:
                raise StatesError(f"{where}: bad or repeated cell {row} {column}")
            q, qb, start_q, start_qb = (_number(text, where) for text in fields[3:])
            cells[(row, column)] = (q, qb, start_q - start_qb, max(abs(start_q), abs(start_qb)))
        else:
            raise StatesError(f"{where}: unparsed line '{line}'")
    if start is None or start <= 0:
        raise StatesError(f"{path}: no header start time")
    if len(cells) != CELLS:
        raise StatesError(f"{path}: {len(cells)} cells, expected {CELLS}")
    return start, cells


def read_cell_values(path: Path, width):
    """{(row, column): [value, ...]} from lines 'cell ROW COLUMN' and width numbers, every cell once."""
    cells = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "cell" or len(fields) != 3 + width:
            raise StatesError(f"{where}: unparsed line '{line}'")
        key = (int(fields[1]), int(fields[2]))
        if key in cells:
            raise StatesError(f"{where}: cell {key[0]} {key[1]} repeated")
        cells[key] = [_number(text, where) for text in fields[3:]]
    if len(cells) != CELLS:
        raise StatesError(f"{path}: {len(cells)} cells, expected {CELLS}")
    return cells


def read_thresholds(path: Path):
    """Pull-up delvto of the Q side and of the QB side of every cell."""
    return {key: tuple(values) for key, values in read_cell_values(path, 2).items()}


def read_ready(path: Path):
    """For each power-up of the sweep: RDY rise time, sample time, RDY and VDD at the sample time."""
    ready = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "ready" or len(fields) != 6 or fields[1] in ready:
            raise StatesError(f"{where}: unparsed or repeated line '{line}'")
        ready[fields[1]] = tuple(_number(text, where) for text in fields[2:])
    return ready


def ready_in_time(rise, sample, rdy, vdd):
    return 0 < rise < sample and rdy >= READY_SHARE * vdd


def values(cells):
    """Stored bit of each cell (1 when Q is above QB) and the count of unresolved cells."""
    bits = {key: int(q > qb) for key, (q, qb, *_) in cells.items()}
    unresolved = sum(1 for q, qb, *_ in cells.values() if abs(q - qb) < RESOLVED_V)
    return bits, unresolved


def flips(first, second):
    return sum(1 for key in first if first[key] != second[key])


def ones_pct(bits):
    return 100.0 * sum(bits.values()) / len(bits)


def largest_split_mv(cells):
    return 1000.0 * max(abs(split) for _, _, split, *_ in cells.values())


def highest_node_mv(cells):
    """Highest cell node, either side, when the header starts."""
    return 1000.0 * max(level for *_, level in cells.values())


def follow_pct(bits, thresholds):
    """Share of cells whose value follows the sign of their pull-up threshold difference.

    delvto is added to the threshold, so a less negative pMOS delvto is a lower |Vt|
    and a stronger pull-up. The Q side wins, and the cell stores 1, when the Q side's
    delvto is the larger.
    """
    agree = sum(1 for key, (left, right) in thresholds.items() if int(left > right) == bits[key])
    return 100.0 * agree / len(thresholds)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def ramps(folder: Path):
    runs = [read_states(folder / f"ramp_{tag}.txt")[1] for tag in "abc"]
    bits = [values(cells) for cells in runs]
    thresholds = read_thresholds(folder / "thresholds.txt")
    return {
        "flip_pct": 100.0 * flips(bits[0][0], bits[2][0]) / CELLS,
        "repeat_flips": flips(bits[0][0], bits[1][0]),
        "ones_pct": ones_pct(bits[0][0]),
        "follow_pct": follow_pct(bits[0][0], thresholds),
        "split_mv": max(largest_split_mv(runs[0]), largest_split_mv(runs[2])),
        "level_mv": max(highest_node_mv(runs[0]), highest_node_mv(runs[2])),
        "unresolved": sum(count for _, count in bits),
    }


def sweep_runs(folder: Path):
    """Stored bits, unresolved cells and RDY for each board ramp of the sweep, by tag."""
    ready = read_ready(folder / "sweep_ready.txt")
    runs = {}
    for tag in SWEEP_TAGS:
        if tag not in ready:
            raise StatesError(f"{folder / 'sweep_ready.txt'}: no line for the {tag} ramp")
        bits, unresolved = values(read_states(folder / f"sweep_{tag}.txt")[1])
        runs[tag] = (bits, unresolved, ready_in_time(*ready[tag]), ready[tag])
    return runs


def sweep(folder: Path):
    runs = sweep_runs(folder)
    reference = runs[SWEEP_TAGS[0]][0]
    figures = {f"flips_{tag}": flips(reference, runs[tag][0]) for tag in SWEEP_TAGS[1:]}
    figures["ones_pct"] = ones_pct(reference)
    figures["unresolved"] = sum(run[1] for run in runs.values())
    figures["rdy_late"] = sum(1 for run in runs.values() if not run[2])
    figures["rdy_margin_us"] = 1e6 * min(sample - rise for _, _, _, (rise, sample, *_) in runs.values())
    return figures


def tempflips(folder: Path):
    cold = values(read_states(folder / "temp_cold.txt")[1])
    hot = values(read_states(folder / "temp_hot.txt")[1])
    return {
        "flip_pct": 100.0 * flips(cold[0], hot[0]) / CELLS,
        "ones_pct": ones_pct(cold[0]),
        "unresolved": cold[1] + hot[1],
    }


def remanence(folder: Path):
    first = values(read_states(folder / "power_first.txt")[1])
    written = values(read_states(folder / "power_written.txt")[1])
    second = values(read_states(folder / "power_second.txt")[1])
    # A cell that did not take its one would pass as remanence-free, so the figure is void.
    missed = sum(1 for bit in written[0].values() if not bit) + written[1]
    if missed:
        raise StatesError(f"{missed} of {CELLS} cells do not hold the written one, so remanence is void")
    return {
        "unlike_pct": 100.0 * flips(first[0], second[0]) / CELLS,
        "written_ones_pct": ones_pct(written[0]),
        "unresolved": first[1] + second[1],
    }


def parked(folder: Path):
    quiet = values(read_states(folder / "parked_quiet.txt")[1])
    high = values(read_states(folder / "parked_high.txt")[1])
    return {
        "flips": flips(quiet[0], high[0]),
        "ones_pct": ones_pct(high[0]),
        "unresolved": quiet[1] + high[1],
    }


BENCHES = {"ramps": ramps, "sweep": sweep, "tempflips": tempflips, "remanence": remanence, "parked": parked}


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: states.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (OSError, StatesError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
