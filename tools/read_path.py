#!/usr/bin/env python3
"""Type out tools/read_path.sp, a few reads timed stage by stage from the macro's CLK pin.

`read_path.py drawn [PATH]` types out tools/read_path_drawn.sp, the same deck for the drawn
array's extracted netlist, which is flat: a bit cell's node xc0_0.q is xc0_0_q there.

`read_path.py report` reads the run's read_path.txt in $SIGNOFF_DIR and prints when each
stage of every read crossed half VDD, counted from the CLK pin's edge.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "gen"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import common as c  # noqa: E402
import decks  # noqa: E402
from wrdata import WaveformError, read_waveforms, rising_edges  # noqa: E402

# Starts from the inverse checkerboard, where word w holds 0xFF when its row and column
# differ in parity from the checkerboard's, so each read after the first moves every CQ bit.
# The first read only sets the output latches, which have no reset, and is not timed.
OPERATIONS = [
    ("r", 1, 0x00),
    ("r", 0, 0xFF),
    ("r", 1, 0x00),
    ("w", 2, 0xFF),
    ("r", 2, 0xFF),
    ("r", 30, 0x00),
    ("r", 31, 0xFF),
]
# The solver's own error control sets the steps on the edges, as in the readwrite bench.
MAX_STEP_NS = 10

# (label, node, direction) in path order; the wordline is the read row's
STAGES = [
    ("CCLK", "v(cclk)", "rise"),
    ("CK", "v(xcore.xctrl.ck)", "rise"),
    ("ACK", "v(xcore.xctrl.ack)", "rise"),
    ("CAQ1", "v(xcore.xctrl.caq1)", "any"),
    ("RA0", "v(xcore.ra0)", "any"),
    ("ACKD", "v(xcore.xctrl.ackd)", "rise"),
    ("ACC", "v(xcore.xctrl.acc)", "rise"),
    ("ACCB", "v(xcore.xctrl.accb)", "fall"),
    ("PCB", "v(xcore.pcb)", "rise"),
    ("SEL0", "v(xcore.sel0)", "fall"),
    ("SEL1", "v(xcore.sel1)", "fall"),
    ("WLEN", "v(xcore.wlen)", "rise"),
    ("WL", None, "rise"),
    ("RWL", "v(xcore.rwl)", "rise"),
    ("RBL", "v(xcore.rbl)", "fall"),
    ("CUT", "v(xcore.xctrl.cut)", "rise"),
    ("SAE", "v(xcore.sae)", "rise"),
    ("SO0", "v(xcore.so0)", "rise"),
    ("SOB0", "v(xcore.sob0)", "rise"),
    ("SAEL", "v(xcore.xctrl.sael)", "rise"),
    ("QL0", "v(xcore.xctrl.ql0)", "any"),
    ("QB0", "v(xcore.xctrl.qb0)", "any"),
]
WORDLINES = [f"v(xcore.wl{r})" for r in range(c.ROWS)]
# bit 0's data lines and sense amplifier nodes, whose splits are read when SAE crosses mid-supply
SPLITS = ["v(xcore.dl0)", "v(xcore.dlb0)", "v(xcore.xsa0.s)", "v(xcore.xsa0.sb)"]
SAVED = (["v(vdd)", "v(clk)"] + [node for _, node, _ in STAGES if node] + WORDLINES
         + [f"v(cq{i})" for i in range(c.BITS)] + SPLITS)


def deck(drawn: bool = False) -> str:
    events = c.cycles(OPERATIONS, decks.POWERED_START_NS)
    stop = decks.POWERED_START_NS + (len(OPERATIONS) + 1) * c.PERIOD_NS
    lines = decks.sequenced_reads(
        ["Eismark read path: reads timed stage by stage from the macro's CLK pin",
         "* Typed out by tools/read_path.py, do not edit by hand", decks.SOLVER, decks.CLOCKED],
        events, SAVED, f"tran 50p {stop:g}n 0 {MAX_STEP_NS}n", "read_path.txt",
        after_core=c.kit_cell_anchors())
    text = "\n".join(lines) + "\n"
    if drawn:
        text = text.replace(lines[0], lines[0].replace("read path:", "read path on the drawn array:"), 1)
        text, renamed = re.subn(r"\.xarr\.(xc\d+_\d+)\.(qb?)\)", r".xarr.\1_\2)", text)
        if renamed != 2 * c.ROWS * c.COLUMNS:
            raise ValueError(f"renamed {renamed} bit cell nodes for the drawn array, "
                             f"expected {2 * c.ROWS * c.COLUMNS}")
    return text


def column_name(node):
    return node[2:-1].split(".")[-1]


def first_crossing(time, signal, threshold, start, stop, direction):
    mask = (time >= start) & (time <= stop)
    index = np.nonzero(mask)[0]
    above = signal[index] > threshold
    change = np.nonzero(above[:-1] != above[1:])[0]
    for k in change:
        rising = not above[k]
        if direction == "any" or (direction == "rise") == rising:
            i = index[k]
            pair = signal[i:i + 2]
            return float(np.interp(threshold, pair if rising else pair[::-1],
                                   time[i:i + 2] if rising else time[i:i + 2][::-1]))
    return None


def evaluate(time, waves):
    """One line a read with each stage's crossing after the CLK pin's edge, and the figures."""
    half = float(np.median(waves["vdd"])) / 2
    edges = rising_edges(time, waves["clk"], half)
    if len(edges) < len(OPERATIONS):
        raise WaveformError(f"{len(edges)} CLK edges, expected {len(OPERATIONS)}")
    lines = []
    access = []
    splits = []
    bit_errors = 0
    first = True
    for (op, word, data), edge in zip(OPERATIONS, edges[-len(OPERATIONS):]):
        if op != "r":
            continue
        timed = not first
        first = False
        stop = edge + c.PERIOD_NS / 2
        parts = []
        for label, node, direction in STAGES:
            name = f"wl{word >> 1}" if node is None else column_name(node)
            at = first_crossing(time, waves[name], half, edge, stop, direction)
            parts.append(f"{label} {'-' if at is None else f'{at - edge:.3f}'}")
        sae = first_crossing(time, waves["sae"], half, edge, stop, "rise")
        if sae is None:
            raise WaveformError(f"read of word {word}: SAE did not fire")
        split = {name: 1000.0 * abs(float(np.interp(sae, time, waves[name])) - float(np.interp(sae, time, waves[bar])))
                 for name, bar in (("dl0", "dlb0"), ("s", "sb"))}
        parts.append(f"split at SAE {split['dl0']:.0f} mV on DL0, {split['s']:.0f} mV in the sense amplifier")
        crossings = [first_crossing(time, waves[f"cq{i}"], half, edge, stop, "any") for i in range(c.BITS)]
        for bit in range(c.BITS):
            if (float(np.interp(stop, time, waves[f"cq{bit}"])) > half) != bool((data >> bit) & 1):
                bit_errors += 1
        if not timed:
            parts.append("not timed")
        elif any(at is None for at in crossings):
            raise WaveformError(f"read of word {word}: CQ did not move on every bit")
        else:
            splits.append(split["s"])
            access.append(max(crossings) - edge)
            parts.append(f"last CQ {access[-1]:.3f}")
        lines.append(f"read {word} ({data:#04x}): " + ", ".join(parts))
    return lines, {"pin_access_ns": max(access), "sense_split_mv": min(splits), "bit_errors": bit_errors}


def report(folder: Path) -> int:
    columns = ["vdd", "clk"] + [column_name(node) for _, node, _ in STAGES if node]
    columns += [f"wl{r}" for r in range(c.ROWS)] + [f"cq{i}" for i in range(c.BITS)] + ["dl0", "dlb0", "s", "sb"]
    try:
        time, waves = read_waveforms(folder / "read_path.txt", columns)
        lines, figures = evaluate(time, waves)
    except (OSError, WaveformError) as error:
        print(f"read_path: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv) -> int:
    if len(argv) > 1 and argv[1] == "report":
        return report(Path(os.environ.get("SIGNOFF_DIR", ".")))
    if len(argv) > 1 and argv[1] == "drawn":
        default = Path(__file__).resolve().with_name("read_path_drawn.sp")
        target = Path(argv[2]) if len(argv) > 2 else default
        target.write_text(deck(drawn=True))
        return 0
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().with_suffix(".sp")
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
