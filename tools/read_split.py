#!/usr/bin/env python3
"""Type out tools/read_split.sp, read supply charge split by block from a powered state."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "gen"))

import common  # noqa: E402

START = 40.0
READS = 4

# block of each core instance, by instance name prefix
BLOCKS = [("Xhdr", "hdr"), ("Xctrl", "ctrl"), ("Xrow", "row"), ("Xcm", "col"), ("Xsa", "sa"), ("Xwd", "wd")]

SAVED = [
    "v(vdd)", "i(vsup)", "v(clk)", "v(cq0)", "v(xcore.sae)", "v(xcore.rbl)", "v(xcore.rwl)", "v(xcore.wlen)",
    "v(xcore.bl0)", "v(xcore.blb0)", "v(xcore.bl1)", "v(xcore.blb1)", "v(xcore.dl0)", "v(xcore.dlb0)",
    "v(xcore.pcb)", "v(xcore.sel0)", "v(xcore.sel1)", "v(xcore.wl0)", "v(xcore.wl1)", "v(xcore.wl2)",
    "v(xcore.wl3)", "v(xcore.xctrl.rpcb)", "v(xcore.xctrl.detb)", "v(xcore.xrow.phb0)", "v(xcore.xrow.rwlenb)",
]


# groups inside ctrl and rowdec, by instance name prefix, longest first
CTRL_GROUPS = [
    ("XBRDY", "pwr"), ("XIDS", "pwr"), ("XBDS", "pwr"), ("XBCK", "clk"), ("XAG", "clk"), ("XACG", "clk"),
    ("XWG", "clk"), ("XCG", "clk"), ("XF", "reg"), ("XBA", "reg"), ("XACD", "acc"), ("XACC", "acc"),
    ("XBACC", "acc"), ("XIACC", "acc"), ("XIA0", "acc"), ("XPC", "pcb"), ("XBPC", "pcb"), ("XRWE", "rwl"),
    ("XRWC", "rep"), ("XRD", "rep"), ("XRPG", "rep"), ("XPRBL", "rep"), ("XDP", "sae"), ("XDN", "sae"),
    ("XDSL", "lat"), ("XWLE", "wlen"), ("XISA", "sel"), ("XSL", "sel"), ("XBS", "sel"),
    ("XWE", "wr"), ("XBWE", "wr"), ("XWS", "wr"), ("XBW", "wr"), ("XG", "lat"), ("XL", "lat"), ("XQ", "out"),
]
ROW_GROUPS = [("Xia", "adr"), ("Xp", "adr"), ("Xgrp", "en"), ("Xnor", "en"), ("Xdrv", "drv"), ("Xr", "rep"), ("XB", "bias")]


def probed_block(path, name, groups):
    """A renamed copy of one block with a zero-volt probe in the supply of each group."""
    lines = []
    used = []
    inside = False
    instance = ""
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            inside = True
            lines.append(line.replace(f".subckt {name} ", f".subckt {name}_probed ", 1))
            continue
        if not inside:
            continue
        if line.startswith(".ends"):
            lines += [f"VP{group.upper()} VDD VDD_{group.upper()} 0" for group in used]
            lines.append(f".ends {name}_probed")
            break
        if line.startswith(("X", "C")):
            instance = line.split()[0]
        if instance:
            for prefix, group in sorted(groups, key=lambda g: -len(g[0])):
                if instance.startswith(prefix):
                    line = re.sub(r"\bVDD\b", f"VDD_{group.upper()}", line)
                    if group not in used:
                        used.append(group)
                    break
        lines.append(line)
    return lines, used


def probed_core():
    """eismark_core with a zero-volt probe in the supply of each block and of the array."""
    text = (ROOT / "cells" / "eismark_core.spice").read_text()
    lines = ["* core with supply probes, from cells/eismark_core.spice"]
    instance = ""
    for line in text.splitlines():
        if line.startswith("X") or line.startswith("C"):
            instance = line.split()[0]
        line = line.replace(" ctrl", " ctrl_probed").replace(" rowdec", " rowdec_probed")
        if line.startswith(".ends"):
            lines.append("VPARR VDDA VDDA_ARR 0")
            for _, block in BLOCKS:
                lines.append(f"VP{block.upper()} VDD VDD_{block.upper()} 0")
        if instance.startswith("Xarr") and not instance.startswith("Xarrw"):
            line = re.sub(r"\bVDDA\b", "VDDA_ARR", line)
        for prefix, block in BLOCKS:
            if instance.startswith(prefix) and not line.startswith(".subckt"):
                line = re.sub(r"\bVDD\b", f"VDD_{block.upper()}", line)
        lines.append(line)
    return lines


def deck():
    operations = [("r", word, 0) for word in range(READS)]
    events = common.cycles(operations, START)
    end = START + READS * common.PERIOD_NS
    ctrl_lines, ctrl_used = probed_block("cells/ctrl.spice", "ctrl", CTRL_GROUPS)
    row_lines, row_used = probed_block("cells/rowdec.spice", "rowdec", ROW_GROUPS)
    probes = ["arr"] + [block for _, block in BLOCKS]
    inner = [f"xctrl.vp{group}" for group in ctrl_used] + [f"xrow.vp{group}" for group in row_used]
    lines = [
        "Eismark read supply split by block: reads from a powered state",
        "* Typed out by tools/read_split.py, do not edit by hand",
        ".options klu",
        ".options method=gear",
        "",
        *common.powered_supply(),
        "",
        *common.tester(events),
        "",
        *common.block_includes(),
        *ctrl_lines,
        "",
        *row_lines,
        "",
        *probed_core(),
        "XCORE CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7 "
        "CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 PORB RDY VDD 0 eismark_core",
        "",
        "* read data loads",
        *[f"CL{bit} CQ{bit} 0 {common.Q_LOAD_FF:g}f" for bit in range(common.BITS)],
        "",
        *common.powered_state(common.checkerboard_bits()),
        "",
        ".save " + " ".join(SAVED),
        ".save " + " ".join(f"i(v.xcore.vp{probe})" for probe in probes),
        ".save " + " ".join(f"i(v.xcore.{probe})" for probe in inner),
        "",
        ".control",
        f"tran 20p {end + common.PERIOD_NS:.1f}n 0 10n",
        f"meas tran supply avg i(vsup) from={START:.1f}n to={end:.1f}n",
        f"meas tran vdd_level avg v(vdd) from={START:.1f}n to={end:.1f}n",
        "let power_uw = -1e6 * supply * vdd_level",
        "echo \"power_uw = $&power_uw\"",
        "let blocks_uw = 0",
    ]
    for probe in probes:
        lines += [
            f"meas tran i_{probe} avg i(v.xcore.vp{probe}) from={START:.1f}n to={end:.1f}n",
            f"let {probe}_uw = 1e6 * i_{probe} * vdd_level",
            f"echo \"{probe}_uw = $&{probe}_uw\"",
        ]
        if probe != "arr":
            lines.append(f"let blocks_uw = blocks_uw + {probe}_uw")
    lines += [
        "let tester_uw = power_uw - blocks_uw",
        *[line for probe in inner for line in (
            f"meas tran i_{probe.replace('.', '_')} avg i(v.xcore.{probe}) from={START:.1f}n to={end:.1f}n",
            f"let {probe.replace('.', '_')}_uw = 1e6 * i_{probe.replace('.', '_')} * vdd_level",
            f"echo \"{probe.replace('.', '_').replace('_vp', '_')}_uw = $&{probe.replace('.', '_')}_uw\"",
        )],
        "echo \"tester_uw = $&tester_uw\"",
        "* the array draws its supply through the header",
        "let header_own_uw = hdr_uw - arr_uw",
        "echo \"header_own_uw = $&header_own_uw\"",
        "* wordline and replica timing against SAE, per read",
    ]
    for k in range(READS):
        edge = START + k * common.PERIOD_NS
        word = k
        row = word >> 1
        column = word & 1
        lines += [
            f"meas tran tsae{k} when v(xcore.sae)=0.9 rise=1 from={edge:.1f}n",
            f"meas tran twl{k} when v(xcore.wl{row})=0.9 fall=1 from={edge:.1f}n",
            f"meas tran trwl{k} when v(xcore.rwl)=0.9 fall=1 from={edge:.1f}n",
            f"meas tran low{k} min v(xcore.bl{column}) from={edge:.1f}n to={edge + 10:.1f}n",
            f"meas tran lowb{k} min v(xcore.blb{column}) from={edge:.1f}n to={edge + 10:.1f}n",
            f"meas tran bls{k} find v(xcore.bl{column}) at=$&tsae{k}",
            f"meas tran blbs{k} find v(xcore.blb{column}) at=$&tsae{k}",
            f"let wl_after{k} = 1e12 * (twl{k} - tsae{k})",
            f"let rwl_after{k} = 1e12 * (trwl{k} - tsae{k})",
            f"let drop{k} = vdd_level - min(low{k}, lowb{k})",
            f"let split{k} = 1000 * abs(bls{k} - blbs{k})",
            f"echo \"wl_after_sae_ps_{k} = $&wl_after{k}\"",
            f"echo \"rwl_after_sae_ps_{k} = $&rwl_after{k}\"",
            f"echo \"bl_lowest_drop_v_{k} = $&drop{k}\"",
            f"echo \"split_mv_{k} = $&split{k}\"",
        ]
    lines += [
        "wrdata read_split.txt " + " ".join(s for s in SAVED if not s.startswith("i(")),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(common.type_out(sys.argv, __file__, deck))
