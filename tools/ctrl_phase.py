#!/usr/bin/env python3
"""Type out tools/ctrl_phase.sp, the access phase of ctrl against its address registers."""

import sys
from pathlib import Path

# candidate delays from ACK to the access phase; "none" is the path before the fix
CANDIDATES = [
    "none",
    "sky130_fd_sc_hd__dlygate4sd1_1",
    "sky130_fd_sc_hd__clkdlybuf4s15_1",
    "sky130_fd_sc_hd__clkdlybuf4s25_1",
    "sky130_fd_sc_hd__dlygate4sd2_1",
    "sky130_fd_sc_hd__clkdlybuf4s50_1",
]


def deck() -> str:
    lines = [
        "Access phase against register clock-to-Q, delay cell candidates",
        "* Typed out by tools/ctrl_phase.py, do not edit by hand",
        "VCK CKS 0 PULSE(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)",
        "XCKB CKS 0 0 VDD VDD CKI sky130_fd_sc_hd__buf_2",
        "VDDS VDD 0 {vdd}",
        "* address toggles each cycle, set up before each rising edge",
        "VA AS 0 PULSE(0 {vdd} 0 0.1n 0.1n 19.9n 40n)",
        "XAB AS 0 0 VDD VDD CA sky130_fd_sc_hd__buf_2",
        "VR RSTB 0 PWL(0 0 1n 0 1.1n {vdd})",
    ]
    for i, cell in enumerate(CANDIDATES):
        lines += [
            f"* candidate {i}: {cell}",
            f"XCK{i} CKI 0 0 VDD VDD CK{i} sky130_fd_sc_hd__clkbuf_4",
            f"XF{i} CK{i} CA RSTB 0 0 VDD VDD Q{i} sky130_fd_sc_hd__dfrtp_1",
            f"XFT{i} CK{i} VDD RSTB 0 0 VDD VDD ACT{i} sky130_fd_sc_hd__dfrtp_1",
            f"XIQ{i} Q{i} 0 0 VDD VDD QB{i} sky130_fd_sc_hd__inv_1",
        ]
        if cell == "none":
            lines.append(f"RD{i} CK{i} CKD{i} 1")
        else:
            lines.append(f"XD{i} CK{i} 0 0 VDD VDD CKD{i} {cell}")
        lines += [
            f"XAC{i} ACT{i} CKD{i} 0 0 VDD VDD ACX{i} sky130_fd_sc_hd__and2_1",
            f"XBA{i} ACX{i} 0 0 VDD VDD ACC{i} sky130_fd_sc_hd__buf_4",
            f"XLA{i} ACC{i} 0 0 VDD VDD ACB{i} sky130_fd_sc_hd__inv_2",
            f"XL0{i} ACC{i} QB{i} 0 0 VDD VDD S0X{i} sky130_fd_sc_hd__nand2_1",
            f"XL1{i} ACC{i} Q{i} 0 0 VDD VDD S1X{i} sky130_fd_sc_hd__nand2_1",
            f"XW0{i} ACC{i} VDD QB{i} 0 0 VDD VDD W0X{i} sky130_fd_sc_hd__and3_1",
            f"XW1{i} ACC{i} VDD Q{i} 0 0 VDD VDD W1X{i} sky130_fd_sc_hd__and3_1",
            f"XWE{i} ACC{i} VDD 0 0 VDD VDD WEX{i} sky130_fd_sc_hd__and2_1",
            f"XSA{i} ACC{i} VDD 0 0 0 VDD VDD SAX{i} sky130_fd_sc_hd__and3_1",
            f"C{i}a ACC{i} 0 5f",
            "* both write selects high at once is the glitch",
            f"BG{i} G{i} 0 V=min(v(W0X{i}),v(W1X{i}))",
        ]
    lines += [".control", "tran 5p 100n"]
    for i in range(len(CANDIDATES)):
        lines += [
            f"meas tran glitch{i} max v(G{i}) from=20n to=100n",
            f"meas tran tq{i} when v(QB{i})={{vdd/2}} cross=3",
            f"meas tran tac{i} when v(ACC{i})={{vdd/2}} rise=3",
            f"meas tran tck{i} when v(CK{i})={{vdd/2}} rise=3",
            f"let dq{i} = (tq{i} - tck{i})*1e12",
            f"let dac{i} = (tac{i} - tck{i})*1e12",
            f"let margin{i} = dac{i} - dq{i}",
            f"print glitch{i} dq{i} dac{i} margin{i}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv) -> int:
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().with_suffix(".sp")
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
