"""Pieces shared by the generated core benches: the tester's pins and the cell names."""

import os
from pathlib import Path

ROWS = 16
COLUMNS = 16
WORDS = 32
BITS = 8
PERIOD_NS = 20.0          # 50 MHz
EDGE_NS = 0.1             # tester source edge, before the kit buffer
Q_LOAD_FF = 10.0

PINS_IN = ["CLK", "CEN", "CWE"] + [f"CA{i}" for i in range(5)] + [f"D{i}" for i in range(BITS)]


def cell_node(row: int, column: int, node: str = "q") -> str:
    return f"xcore.xarr.xc{row}_{column}.{node}"


def pull_up(row: int, column: int, side: str) -> str:
    """The pull-up of the Q side (xl) or of the QB side (xr) of one cell."""
    return f"@m.xcore.xarr.xc{row}_{column}.{side}.xp.msky130_fd_pr__pfet_01v8_hvt[delvto]"


def word_cells(word: int):
    """(row, column) of bit 0 to 7 of a word: A[4:1] is the row, A[0] the column of each pair."""
    row = word >> 1
    return [(row, 2 * bit + (word & 1)) for bit in range(BITS)]


def pwl(points, name):
    """A PWL source line from (time_ns, level) pairs, levels 0 or 1 in units of {vdd}."""
    pairs = [f"{t:.3f}n " + ("{vdd}" if level else "0") for t, level in points]
    lines = [f"V{name} {name}_T 0 PWL("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def waveform(events, start_level=0):
    """Turn a list of (time_ns, level) changes into PWL corners with EDGE_NS edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in sorted(events):
        if new == level:
            continue
        points.append((time, level))
        points.append((time + EDGE_NS, new))
        level = new
    return points


def tester(events_by_pin, comment="pins from the tester, each through a kit buffer", supply="VDD"):
    """PWL sources behind sky130_fd_sc_hd__buf_2 drivers for every core input, on the given supply."""
    lines = [f"* {comment}"]
    for pin in PINS_IN:
        events = events_by_pin.get(pin, [])
        lines.append(pwl(waveform(events), pin))
        lines.append(f"XT{pin} {pin}_T 0 0 {supply} {supply} {pin} sky130_fd_sc_hd__buf_2")
    return lines


def core_instance(clock="CLK", sequencer_inputs=False):
    """The core and its read data loads; sequencer_inputs adds the sequencer's input gate on each CQ."""
    inputs = [clock] + PINS_IN[1:]
    pins = " ".join(inputs) + " " + " ".join(f"CQ{i}" for i in range(BITS)) + " PORB RDY VDD 0"
    lines = ["* core", ".include $ROOT/cells/eismark_core.spice", f"XCORE {pins} eismark_core", "", "* read data loads"]
    for i in range(BITS):
        lines.append(f"CL{i} CQ{i} 0 {Q_LOAD_FF:g}f")
    if sequencer_inputs:
        lines.append("* the sequencer's input gate on each CQ")
        for i in range(BITS):
            lines.append(f"XSQ{i} CQ{i} 0 0 VDD VDD CQN{i} sky130_fd_sc_hd__inv_1")
    return lines


KIT_LIBRARY = "sky130_fd_sc_hd"


def kit_cells_of_core(cells_dir=None):
    """The kit cells that the blocks in cells/ place, sorted by name.

    Every block file is read, so a kit cell added to any block is found without a list here.
    """
    folder = Path(cells_dir) if cells_dir else Path(__file__).resolve().parents[2] / "cells"
    found = set()
    for path in sorted(folder.glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0][0] in "Xx" and words[-1].startswith(f"{KIT_LIBRARY}__"):
                found.add(words[-1])
    return sorted(found)


def kit_ports(kit_file=None):
    """Port count of every cell in the kit's SPICE netlist of the library."""
    if kit_file is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        kit = os.environ.get("PDK", "sky130A")
        kit_file = Path(root) / kit / "libs.ref" / KIT_LIBRARY / "spice" / f"{KIT_LIBRARY}.spice"
    ports = {}
    for line in Path(kit_file).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = len(words) - 2
    return ports


def kit_cell_anchors(cells_dir=None, kit_file=None):
    """One unpowered instance of each kit cell that the core places, every pin on ground.

    With parasitics = "c" signoff writes a bench's cells file with the extracted netlist of
    each kit cell that the deck itself places, and the plain netlist of each kit cell that our
    own blocks place, after it; ngspice keeps the first definition of a name. These instances
    make every kit cell inside the core the extracted one. They sit after the core, so its
    devices draw the same mismatch, and carry no current.
    """
    ports = kit_ports(kit_file)
    lines = ["* one of each kit cell that the core places, every pin on ground: where the configuration",
             "* takes kit cells from their layout, the cells file then defines each from it before the",
             "* blocks' plain copies, and ngspice keeps the first definition"]
    for name in kit_cells_of_core(cells_dir):
        if name not in ports:
            raise ValueError(f"{name} is not in the kit's netlist")
        short = name.split("__", 1)[1]
        lines.append(f"XKIT_{short} " + " ".join(["0"] * ports[name]) + f" {name}")
    return lines


def sequencer_clock_gate():
    """The sequencer's clock gate between the macro's CLK pin and the core's CCLK, as the flow maps it."""
    return [
        "* the sequencer's clock gate, CLK pin to the core's CCLK",
        "* CEN stands for the gate's latched enable, which the sequencer holds while CLK is high.",
        "* The tester too changes CEN only as CLK falls.",
        "XSEQG CLK CEN 0 0 VDD VDD CCLK sky130_fd_sc_hd__and2_1",
    ]


# Nodes of the powered state, in units of vdd: the header fully on with its flush latch
# clear and its timers charged, VDDA at VDD. The DC solution holds the rest.
POWERED_HEADER = {
    "xcore.vdda": 1,
    "xcore.xhdr.hg": 0,
    "xcore.xhdr.xcontrol.lat": 0,
    "xcore.xhdr.xcontrol.latb": 1,
    "xcore.xhdr.xcontrol.f": 1,
    "xcore.xhdr.xcontrol.dc": 1,
    "xcore.xhdr.xcontrol.rep": 1,
    "porb": 1,
    "rdy": 1,
}


def powered_supply():
    """Board supply already at vdd, for benches that start from the powered state."""
    return [
        "* board supply, settled",
        "VSUP SUP 0 {vdd}",
        "RSUP SUP VDD 1",
    ]


def powered_state(bits):
    """.ic lines for the header's powered state and each cell's stored bit.

    bits maps (row, column) to 0 or 1. Without an initial state a nominal cell has a
    metastable DC solution, which would leave it between the rails.
    """
    def level(units):
        return "{vdd}" if units else "0"

    nodes = [f"v({node})={level(units)}" for node, units in POWERED_HEADER.items()]
    for (row, column), bit in sorted(bits.items()):
        nodes.append(f"v({cell_node(row, column, 'q')})={level(bit)}")
        nodes.append(f"v({cell_node(row, column, 'qb')})={level(1 - bit)}")
    lines = ["* powered state"]
    for start in range(0, len(nodes), 6):
        lines.append(".ic " + " ".join(nodes[start:start + 6]))
    return lines


def checkerboard_bits(inverse=0):
    return {(r, c): (r + c) % 2 ^ inverse for r in range(ROWS) for c in range(COLUMNS)}


def supply(ramp_param="tramp", extra=""):
    """Board supply: a PWL ramp through 1 ohm of board resistance."""
    return [
        "* board supply",
        f"VSUP SUP 0 PWL(0 0 {{{ramp_param}}} {{vdd}}{extra})",
        "RSUP SUP VDD 1",
    ]


def cycles(operations, start_ns):
    """Tester events for a list of (op, word, data) cycles, op 'r' or 'w' or '-'.

    Inputs change at the falling edge before their cycle, half a period ahead of the
    rising edge that samples them.
    """
    events = {pin: [] for pin in PINS_IN}
    for index, (op, word, data) in enumerate(operations):
        rise = start_ns + index * PERIOD_NS
        change = rise - PERIOD_NS / 2
        events["CLK"].append((rise, 1))
        events["CLK"].append((rise + PERIOD_NS / 2, 0))
        events["CEN"].append((change, 0 if op == "-" else 1))
        events["CWE"].append((change, 1 if op == "w" else 0))
        for bit in range(5):
            events[f"CA{bit}"].append((change, (word >> bit) & 1))
        for bit in range(BITS):
            events[f"D{bit}"].append((change, (data >> bit) & 1 if op == "w" else 0))
    end = start_ns + len(operations) * PERIOD_NS
    events["CEN"].append((end - PERIOD_NS / 2, 0))
    events["CWE"].append((end - PERIOD_NS / 2, 0))
    return events


def save_cells(extra=()):
    nodes = [f"v({cell_node(r, c, n)})" for r in range(ROWS) for c in range(COLUMNS) for n in ("q", "qb")]
    nodes += list(extra)
    lines = []
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(nodes[start:start + 8]))
    return lines


def states_block(tag, sample_ns, path, start_level=0.05, after_ns=0, node=cell_node):
    """sample_ns is a time in ns, or a control-language value such as $&t_sample (in s)."""
    sample = f"{sample_ns}n" if isinstance(sample_ns, (int, float)) else sample_ns
    return _states_block(tag, sample, path, start_level, after_ns, node)


def _states_block(tag, sample, path, start_level, after_ns, node):
    """Control lines that write one power-up's cell states to a file.

    Each line holds row, column, V(Q) and V(QB) at the sample time, then V(Q) and V(QB)
    when VDDA first passes start_level after PORB has risen, that is when the header
    starts. Only PORB rises later than after_ns count. node(row, column, "q") names a
    cell's node in the circuit simulated.
    """
    lines = [
        f"meas tran tporb_{tag} when v(porb)=0.8 rise=1 td={after_ns}n",
        f"meas tran tstart_{tag} when v(xcore.vdda)={start_level} rise=1 td=$&tporb_{tag}",
        f"echo \"start $&tstart_{tag}\" > {path}",
    ]
    for r in range(ROWS):
        for c in range(COLUMNS):
            q, qb = node(r, c, "q"), node(r, c, "qb")
            lines.append(f"meas tran q_{tag}_{r}_{c} find v({q}) at={sample}")
            lines.append(f"meas tran qb_{tag}_{r}_{c} find v({qb}) at={sample}")
            lines.append(f"meas tran sq_{tag}_{r}_{c} find v({q}) at=$&tstart_{tag}")
            lines.append(f"meas tran sqb_{tag}_{r}_{c} find v({qb}) at=$&tstart_{tag}")
            lines.append(
                f"echo \"cell {r} {c} $&q_{tag}_{r}_{c} $&qb_{tag}_{r}_{c} $&sq_{tag}_{r}_{c} $&sqb_{tag}_{r}_{c}\""
                f" >> {path}"
            )
    return lines


def thresholds_block(path):
    """Control lines that write each cell's pull-up threshold shifts (Q side, QB side)."""
    lines = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"let vtl = {pull_up(r, c, 'xl')}")
            lines.append(f"let vtr = {pull_up(r, c, 'xr')}")
            lines.append(f"echo \"cell {r} {c} $&vtl $&vtr\" >> {path}")
    return lines


def type_out(argv, script, deck) -> int:
    """Write a design deck to the path given, or beside its script."""
    target = Path(argv[1]) if len(argv) > 1 else Path(script).resolve().with_suffix(".sp")
    target.write_text(deck())
    return 0


# the core's blocks below the header, for design decks that wire the core themselves
BLOCK_FILES = ["bitcell", "array", "rowdec", "colmux", "senseamp", "wdriver", "ctrl"]


def block_includes():
    return [f".include $ROOT/cells/{name}.spice" for name in BLOCK_FILES]

