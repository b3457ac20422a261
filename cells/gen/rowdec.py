#!/usr/bin/env python3
"""Type out cells/rowdec.spice: two 2-to-4 NAND predecoders, the high one with the enable, a NOR2 and a WL driver per row."""

import importlib.util
import sys
from pathlib import Path

# The array script shares its name with a standard module, so it is loaded by path
_spec = importlib.util.spec_from_file_location("array_netlist", Path(__file__).resolve().parent / "array.py")
array_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_netlist)

ROWS = 16

# The replica row is built at half the scale of a data row, so its wordline carries about half a
# data wordline's load. With one load gate the split at SAE was 143 mV at ff_hot, so four more
# delay RWL a little.
REPLICA_LOAD_GATES = 5


def mos(name, kind, d, g, s, b, w, l, note=""):
    """One kit MOSFET with junction areas for a 0.29 um diffusion extension."""
    model = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "hvt": "sky130_fd_pr__pfet_01v8_hvt"}[kind]
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    line = f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={area} as={area} pd={perimeter} ps={perimeter}"
    return line + (f"  ; {note}" if note else "")


GATES = f"""* rowdec gates
.subckt rowdec_inv A Y VDD VSS
{mos("XN", "n", "Y", "A", "VSS", "VSS", 0.42, 0.15, "drives two predecoder inputs")}
{mos("XP", "p", "Y", "A", "VDD", "VDD", 0.84, 0.15, "twice the nMOS for equal edges")}
.ends rowdec_inv

.subckt rowdec_nand2 A B Y VDD VSS
{mos("XN1", "n", "Y", "A", "M", "VSS", 0.84, 0.15, "stack of two, doubled")}
{mos("XN2", "n", "M", "B", "VSS", "VSS", 0.84, 0.15)}
{mos("XP1", "p", "Y", "A", "VDD", "VDD", 0.84, 0.15, "four NOR inputs and 7 fF of wire")}
{mos("XP2", "p", "Y", "B", "VDD", "VDD", 0.84, 0.15)}
.ends rowdec_nand2

* The high predecoder also takes WLEN, so WLEN reaches the row NORs through as many stages as
* a new address and only the selected group of four rows sees it toggle.
.subckt rowdec_group A B EN Y VDD VSS
{mos("XN1", "n", "Y", "EN", "M1", "VSS", 1.68, 0.15, "stack of three, twice rowdec_nand2 per device")}
{mos("XN2", "n", "M1", "A", "M2", "VSS", 1.68, 0.15)}
{mos("XN3", "n", "M2", "B", "VSS", "VSS", 1.68, 0.15)}
{mos("XP1", "p", "Y", "EN", "VDD", "VDD", 3.36, 0.15, "four NOR inputs and 7 fF of wire, cuts the read")}
{mos("XP2", "p", "Y", "A", "VDD", "VDD", 0.84, 0.15)}
{mos("XP3", "p", "Y", "B", "VDD", "VDD", 0.84, 0.15)}
.ends rowdec_group

* Half of rowdec_group for the replica row, which drives half a data row's load
.subckt rowdec_group_replica EN Y VDD VSS
{mos("XN1", "n", "Y", "EN", "M1", "VSS", 0.84, 0.15)}
{mos("XN2", "n", "M1", "VDD", "M2", "VSS", 0.84, 0.15, "tied on, matches the stack")}
{mos("XN3", "n", "M2", "VDD", "VSS", "VSS", 0.84, 0.15)}
{mos("XP1", "p", "Y", "EN", "VDD", "VDD", 1.68, 0.15)}
{mos("XP2", "p", "Y", "VDD", "VDD", "VDD", 0.42, 0.15, "tied off, matches the load")}
{mos("XP3", "p", "Y", "VDD", "VDD", "VDD", 0.42, 0.15)}
.ends rowdec_group_replica

.subckt rowdec_nor2 A B Y VDD VSS
{mos("XN1", "n", "Y", "A", "VSS", "VSS", 0.84, 0.15)}
{mos("XN2", "n", "Y", "B", "VSS", "VSS", 1.26, 0.15, "drops SEL quickly, which ends a read")}
{mos("XP1", "p", "Y", "B", "M", "VDD", 1.26, 0.15, "stack of two pMOS, the group input at the output")}
{mos("XP2", "p", "M", "A", "VDD", "VDD", 1.26, 0.15)}
.ends rowdec_nor2

.subckt rowdec_nor2_replica A B Y VDD VSS
{mos("XN1", "n", "Y", "A", "VSS", "VSS", 0.42, 0.15, "half of rowdec_nor2")}
{mos("XN2", "n", "Y", "B", "VSS", "VSS", 0.63, 0.15)}
{mos("XP1", "p", "Y", "B", "M", "VDD", 0.63, 0.15)}
{mos("XP2", "p", "M", "A", "VDD", "VDD", 0.63, 0.15)}
.ends rowdec_nor2_replica

* WL = SEL or FLUSH. The final inverter drives 34 access gates and 12 fF of wire, about 80 fF.
* Its pull-down returns through RET, which is current-limited until RDY.
.subckt rowdec_driver SEL FLUSH WL RET VDD VSS
{mos("XN1", "n", "WLB", "SEL", "VSS", "VSS", 1.26, 0.15, "fast WLB fall for the wordline rise")}
{mos("XN2", "n", "WLB", "FLUSH", "VSS", "VSS", 0.84, 0.15)}
{mos("XP1", "p", "WLB", "SEL", "M", "VDD", 4.2, 0.15, "stack of two pMOS into an 8 um gate, cuts the read quickly")}
{mos("XP2", "p", "M", "FLUSH", "VDD", "VDD", 4.2, 0.15)}
{mos("XN3", "n", "WL", "WLB", "RET", "VSS", 4.0, 0.15, "in series with the shared footer, cuts the read quickly")}
{mos("XP3", "hvt", "WL", "WLB", "VDD", "VDD", 4.2, 0.15, "80 fF of wordline, high-Vt so the off drivers leave the limiter in charge")}
.ends rowdec_driver

* Half of rowdec_driver for the replica wordline, which carries half a data wordline's load
.subckt rowdec_driver_replica SEL WL VDD VSS
{mos("XN1", "n", "WLB", "SEL", "VSS", "VSS", 0.63, 0.15)}
{mos("XN2", "n", "WLB", "VSS", "VSS", "VSS", 0.42, 0.15, "FLUSH input tied off")}
{mos("XP1", "p", "WLB", "SEL", "M", "VDD", 2.1, 0.15)}
{mos("XP2", "p", "M", "VSS", "VDD", "VDD", 2.1, 0.15, "FLUSH input tied on, matches the stack")}
{mos("XN3", "n", "WL", "WLB", "VSS", "VSS", 2.0, 0.15)}
{mos("XP3", "hvt", "WL", "WLB", "VDD", "VDD", 2.1, 0.15)}
.ends rowdec_driver_replica
"""


def netlist() -> str:
    wordlines = " ".join(f"WL{r}" for r in range(ROWS))
    lines = [
        "* Eismark row decoder, static NAND-NOR",
        "* Generated by cells/gen/rowdec.py, do not edit by hand",
        "",
        GATES,
        f".subckt rowdec RA0 RA1 RA2 RA3 WLEN RWLEN FLUSH RDY {wordlines} RWL VDD VSS",
        "",
        "* address complements",
    ]
    for bit in range(4):
        lines.append(f"Xia{bit} RA{bit} RAB{bit} VDD VSS rowdec_inv")
    lines += ["", "* low predecoders, active low"]
    for k in range(4):
        low0 = "RA0" if k & 1 else "RAB0"
        low1 = "RA1" if k & 2 else "RAB1"
        lines.append(f"Xpl{k} {low1} {low0} PLB{k} VDD VSS rowdec_nand2")
    lines += ["", "* high predecoders with the enable, active low"]
    for k in range(4):
        high0 = "RA2" if k & 1 else "RAB2"
        high1 = "RA3" if k & 2 else "RAB3"
        lines.append(f"Xgrp{k} {high1} {high0} WLEN PHB{k} VDD VSS rowdec_group")
    lines += ["", "* row NORs and drivers"]
    for r in range(ROWS):
        lines.append(f"Xnor{r} PLB{r % 4} PHB{r // 4} SEL{r} VDD VSS rowdec_nor2")
        lines.append(f"Xdrv{r} SEL{r} FLUSH WL{r} RET VDD VSS rowdec_driver")
    lines += [
        "",
        "* replica wordline, the same stages as a data row at half scale",
        "Xrgrp RWLEN RWLENB VDD VSS rowdec_group_replica",
        "Xrnor VSS RWLENB RSEL VDD VSS rowdec_nor2_replica",
    ]
    for k in range(3):
        lines.append(f"Xrfan{k} VDD RWLENB RFAN{k} VDD VSS rowdec_nor2_replica")
    lines.append("Xrdrv RSEL RWL VDD VSS rowdec_driver_replica")
    lines += [
        "",
        "* replica wordline load",
        "* A data wordline inverts the channels of the access devices on its 0 nodes and only overlaps",
        "* those on its 1 nodes, and the replica cells all hold 0, so the load gate sits on VSS first.",
    ]
    inverted = array_netlist.COLUMNS - array_netlist.REPLICA_CELLS
    for k in range(REPLICA_LOAD_GATES):
        rail = "VSS" if k < inverted else "VDD"
        lines.append(mos(f"XRL{k}", "n", rail, "RWL", rail, "VSS", 0.6, 0.3))
    lines += [
        "",
        "* wordline return",
        "* When FLUSH falls before RDY, all sixteen wordlines discharge through the limiter, about",
        "* 1.3 pF in 3 us, so the access devices' channel charge drains to the grounded bitlines",
        "* and not into the cells. The footer takes over once RDY is high, so an accessed wordline",
        "* falls in under 0.1 ns.",
        mos("XFOOT", "n", "RET", "RDY", "VSS", "VSS", 16.0, 0.15, "wide, since every idle wordline follows RET as a read ends"),
        mos("XLIM", "n", "RET", "VB", "VSS", "VSS", 0.42, 2.0, "a quarter of the diode, about 0.75 uA"),
        "",
        "* limiter bias, off once RDY is high",
        mos("XBSW", "p", "NR", "RDY", "VDD", "VDD", 0.42, 0.15),
        "XBR NR VB VSS sky130_fd_pr__res_high_po w=0.35 l=460  ; about 400 kohm, 3 uA into the diode",
        mos("XBD", "n", "VB", "VB", "VSS", "VSS", 1.68, 2.0, "long, so the mirror holds as RET falls; four limiters wide"),
        "",
        "* wire loads, about 50 um of metal each",
    ]
    for k in range(4):
        lines.append(f"Cpl{k} PLB{k} VSS 7f")
        lines.append(f"Cph{k} PHB{k} VSS 7f")
    lines.append("Cren RWLENB VSS 3.5f")
    lines.append("Cfl FLUSH VSS 7f")
    lines.append("Cret RET VSS 7f")
    lines.append(".ends rowdec")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "rowdec.spice"
    out.write_text(netlist())
