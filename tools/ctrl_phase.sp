Access phase against register clock-to-Q, delay cell candidates
* Typed out by tools/ctrl_phase.py, do not edit by hand
VCK CKS 0 PULSE(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
XCKB CKS 0 0 VDD VDD CKI sky130_fd_sc_hd__buf_2
VDDS VDD 0 {vdd}
* address toggles each cycle, set up before each rising edge
VA AS 0 PULSE(0 {vdd} 0 0.1n 0.1n 19.9n 40n)
XAB AS 0 0 VDD VDD CA sky130_fd_sc_hd__buf_2
VR RSTB 0 PWL(0 0 1n 0 1.1n {vdd})
* candidate 0: none
XCK0 CKI 0 0 VDD VDD CK0 sky130_fd_sc_hd__clkbuf_4
XF0 CK0 CA RSTB 0 0 VDD VDD Q0 sky130_fd_sc_hd__dfrtp_1
XFT0 CK0 VDD RSTB 0 0 VDD VDD ACT0 sky130_fd_sc_hd__dfrtp_1
XIQ0 Q0 0 0 VDD VDD QB0 sky130_fd_sc_hd__inv_1
RD0 CK0 CKD0 1
XAC0 ACT0 CKD0 0 0 VDD VDD ACX0 sky130_fd_sc_hd__and2_1
XBA0 ACX0 0 0 VDD VDD ACC0 sky130_fd_sc_hd__buf_4
XLA0 ACC0 0 0 VDD VDD ACB0 sky130_fd_sc_hd__inv_2
XL00 ACC0 QB0 0 0 VDD VDD S0X0 sky130_fd_sc_hd__nand2_1
XL10 ACC0 Q0 0 0 VDD VDD S1X0 sky130_fd_sc_hd__nand2_1
XW00 ACC0 VDD QB0 0 0 VDD VDD W0X0 sky130_fd_sc_hd__and3_1
XW10 ACC0 VDD Q0 0 0 VDD VDD W1X0 sky130_fd_sc_hd__and3_1
XWE0 ACC0 VDD 0 0 VDD VDD WEX0 sky130_fd_sc_hd__and2_1
XSA0 ACC0 VDD 0 0 0 VDD VDD SAX0 sky130_fd_sc_hd__and3_1
C0a ACC0 0 5f
* both write selects high at once is the glitch
BG0 G0 0 V=min(v(W0X0),v(W1X0))
* candidate 1: sky130_fd_sc_hd__dlygate4sd1_1
XCK1 CKI 0 0 VDD VDD CK1 sky130_fd_sc_hd__clkbuf_4
XF1 CK1 CA RSTB 0 0 VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
XFT1 CK1 VDD RSTB 0 0 VDD VDD ACT1 sky130_fd_sc_hd__dfrtp_1
XIQ1 Q1 0 0 VDD VDD QB1 sky130_fd_sc_hd__inv_1
XD1 CK1 0 0 VDD VDD CKD1 sky130_fd_sc_hd__dlygate4sd1_1
XAC1 ACT1 CKD1 0 0 VDD VDD ACX1 sky130_fd_sc_hd__and2_1
XBA1 ACX1 0 0 VDD VDD ACC1 sky130_fd_sc_hd__buf_4
XLA1 ACC1 0 0 VDD VDD ACB1 sky130_fd_sc_hd__inv_2
XL01 ACC1 QB1 0 0 VDD VDD S0X1 sky130_fd_sc_hd__nand2_1
XL11 ACC1 Q1 0 0 VDD VDD S1X1 sky130_fd_sc_hd__nand2_1
XW01 ACC1 VDD QB1 0 0 VDD VDD W0X1 sky130_fd_sc_hd__and3_1
XW11 ACC1 VDD Q1 0 0 VDD VDD W1X1 sky130_fd_sc_hd__and3_1
XWE1 ACC1 VDD 0 0 VDD VDD WEX1 sky130_fd_sc_hd__and2_1
XSA1 ACC1 VDD 0 0 0 VDD VDD SAX1 sky130_fd_sc_hd__and3_1
C1a ACC1 0 5f
* both write selects high at once is the glitch
BG1 G1 0 V=min(v(W0X1),v(W1X1))
* candidate 2: sky130_fd_sc_hd__clkdlybuf4s15_1
XCK2 CKI 0 0 VDD VDD CK2 sky130_fd_sc_hd__clkbuf_4
XF2 CK2 CA RSTB 0 0 VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
XFT2 CK2 VDD RSTB 0 0 VDD VDD ACT2 sky130_fd_sc_hd__dfrtp_1
XIQ2 Q2 0 0 VDD VDD QB2 sky130_fd_sc_hd__inv_1
XD2 CK2 0 0 VDD VDD CKD2 sky130_fd_sc_hd__clkdlybuf4s15_1
XAC2 ACT2 CKD2 0 0 VDD VDD ACX2 sky130_fd_sc_hd__and2_1
XBA2 ACX2 0 0 VDD VDD ACC2 sky130_fd_sc_hd__buf_4
XLA2 ACC2 0 0 VDD VDD ACB2 sky130_fd_sc_hd__inv_2
XL02 ACC2 QB2 0 0 VDD VDD S0X2 sky130_fd_sc_hd__nand2_1
XL12 ACC2 Q2 0 0 VDD VDD S1X2 sky130_fd_sc_hd__nand2_1
XW02 ACC2 VDD QB2 0 0 VDD VDD W0X2 sky130_fd_sc_hd__and3_1
XW12 ACC2 VDD Q2 0 0 VDD VDD W1X2 sky130_fd_sc_hd__and3_1
XWE2 ACC2 VDD 0 0 VDD VDD WEX2 sky130_fd_sc_hd__and2_1
XSA2 ACC2 VDD 0 0 0 VDD VDD SAX2 sky130_fd_sc_hd__and3_1
C2a ACC2 0 5f
* both write selects high at once is the glitch
BG2 G2 0 V=min(v(W0X2),v(W1X2))
* candidate 3: sky130_fd_sc_hd__clkdlybuf4s25_1
XCK3 CKI 0 0 VDD VDD CK3 sky130_fd_sc_hd__clkbuf_4
XF3 CK3 CA RSTB 0 0 VDD VDD Q3 sky130_fd_sc_hd__dfrtp_1
XFT3 CK3 VDD RSTB 0 0 VDD VDD ACT3 sky130_fd_sc_hd__dfrtp_1
XIQ3 Q3 0 0 VDD VDD QB3 sky130_fd_sc_hd__inv_1
XD3 CK3 0 0 VDD VDD CKD3 sky130_fd_sc_hd__clkdlybuf4s25_1
XAC3 ACT3 CKD3 0 0 VDD VDD ACX3 sky130_fd_sc_hd__and2_1
XBA3 ACX3 0 0 VDD VDD ACC3 sky130_fd_sc_hd__buf_4
XLA3 ACC3 0 0 VDD VDD ACB3 sky130_fd_sc_hd__inv_2
XL03 ACC3 QB3 0 0 VDD VDD S0X3 sky130_fd_sc_hd__nand2_1
XL13 ACC3 Q3 0 0 VDD VDD S1X3 sky130_fd_sc_hd__nand2_1
XW03 ACC3 VDD QB3 0 0 VDD VDD W0X3 sky130_fd_sc_hd__and3_1
XW13 ACC3 VDD Q3 0 0 VDD VDD W1X3 sky130_fd_sc_hd__and3_1
XWE3 ACC3 VDD 0 0 VDD VDD WEX3 sky130_fd_sc_hd__and2_1
XSA3 ACC3 VDD 0 0 0 VDD VDD SAX3 sky130_fd_sc_hd__and3_1
C3a ACC3 0 5f
* both write selects high at once is the glitch
BG3 G3 0 V=min(v(W0X3),v(W1X3))
* candidate 4: sky130_fd_sc_hd__dlygate4sd2_1
XCK4 CKI 0 0 VDD VDD CK4 sky130_fd_sc_hd__clkbuf_4
XF4 CK4 CA RSTB 0 0 VDD VDD Q4 sky130_fd_sc_hd__dfrtp_1
XFT4 CK4 VDD RSTB 0 0 VDD VDD ACT4 sky130_fd_sc_hd__dfrtp_1
XIQ4 Q4 0 0 VDD VDD QB4 sky130_fd_sc_hd__inv_1
XD4 CK4 0 0 VDD VDD CKD4 sky130_fd_sc_hd__dlygate4sd2_1
XAC4 ACT4 CKD4 0 0 VDD VDD ACX4 sky130_fd_sc_hd__and2_1
XBA4 ACX4 0 0 VDD VDD ACC4 sky130_fd_sc_hd__buf_4
XLA4 ACC4 0 0 VDD VDD ACB4 sky130_fd_sc_hd__inv_2
XL04 ACC4 QB4 0 0 VDD VDD S0X4 sky130_fd_sc_hd__nand2_1
XL14 ACC4 Q4 0 0 VDD VDD S1X4 sky130_fd_sc_hd__nand2_1
XW04 ACC4 VDD QB4 0 0 VDD VDD W0X4 sky130_fd_sc_hd__and3_1
XW14 ACC4 VDD Q4 0 0 VDD VDD W1X4 sky130_fd_sc_hd__and3_1
XWE4 ACC4 VDD 0 0 VDD VDD WEX4 sky130_fd_sc_hd__and2_1
XSA4 ACC4 VDD 0 0 0 VDD VDD SAX4 sky130_fd_sc_hd__and3_1
C4a ACC4 0 5f
* both write selects high at once is the glitch
BG4 G4 0 V=min(v(W0X4),v(W1X4))
* candidate 5: sky130_fd_sc_hd__clkdlybuf4s50_1
XCK5 CKI 0 0 VDD VDD CK5 sky130_fd_sc_hd__clkbuf_4
XF5 CK5 CA RSTB 0 0 VDD VDD Q5 sky130_fd_sc_hd__dfrtp_1
XFT5 CK5 VDD RSTB 0 0 VDD VDD ACT5 sky130_fd_sc_hd__dfrtp_1
XIQ5 Q5 0 0 VDD VDD QB5 sky130_fd_sc_hd__inv_1
XD5 CK5 0 0 VDD VDD CKD5 sky130_fd_sc_hd__clkdlybuf4s50_1
XAC5 ACT5 CKD5 0 0 VDD VDD ACX5 sky130_fd_sc_hd__and2_1
XBA5 ACX5 0 0 VDD VDD ACC5 sky130_fd_sc_hd__buf_4
XLA5 ACC5 0 0 VDD VDD ACB5 sky130_fd_sc_hd__inv_2
XL05 ACC5 QB5 0 0 VDD VDD S0X5 sky130_fd_sc_hd__nand2_1
XL15 ACC5 Q5 0 0 VDD VDD S1X5 sky130_fd_sc_hd__nand2_1
XW05 ACC5 VDD QB5 0 0 VDD VDD W0X5 sky130_fd_sc_hd__and3_1
XW15 ACC5 VDD Q5 0 0 VDD VDD W1X5 sky130_fd_sc_hd__and3_1
XWE5 ACC5 VDD 0 0 VDD VDD WEX5 sky130_fd_sc_hd__and2_1
XSA5 ACC5 VDD 0 0 0 VDD VDD SAX5 sky130_fd_sc_hd__and3_1
C5a ACC5 0 5f
* both write selects high at once is the glitch
BG5 G5 0 V=min(v(W0X5),v(W1X5))
.control
tran 5p 100n
meas tran glitch0 max v(G0) from=20n to=100n
meas tran tq0 when v(QB0)={vdd/2} cross=3
meas tran tac0 when v(ACC0)={vdd/2} rise=3
meas tran tck0 when v(CK0)={vdd/2} rise=3
let dq0 = (tq0 - tck0)*1e12
let dac0 = (tac0 - tck0)*1e12
let margin0 = dac0 - dq0
print glitch0 dq0 dac0 margin0
meas tran glitch1 max v(G1) from=20n to=100n
meas tran tq1 when v(QB1)={vdd/2} cross=3
meas tran tac1 when v(ACC1)={vdd/2} rise=3
meas tran tck1 when v(CK1)={vdd/2} rise=3
let dq1 = (tq1 - tck1)*1e12
let dac1 = (tac1 - tck1)*1e12
let margin1 = dac1 - dq1
print glitch1 dq1 dac1 margin1
meas tran glitch2 max v(G2) from=20n to=100n
meas tran tq2 when v(QB2)={vdd/2} cross=3
meas tran tac2 when v(ACC2)={vdd/2} rise=3
meas tran tck2 when v(CK2)={vdd/2} rise=3
let dq2 = (tq2 - tck2)*1e12
let dac2 = (tac2 - tck2)*1e12
let margin2 = dac2 - dq2
print glitch2 dq2 dac2 margin2
meas tran glitch3 max v(G3) from=20n to=100n
meas tran tq3 when v(QB3)={vdd/2} cross=3
meas tran tac3 when v(ACC3)={vdd/2} rise=3
meas tran tck3 when v(CK3)={vdd/2} rise=3
let dq3 = (tq3 - tck3)*1e12
let dac3 = (tac3 - tck3)*1e12
let margin3 = dac3 - dq3
print glitch3 dq3 dac3 margin3
meas tran glitch4 max v(G4) from=20n to=100n
meas tran tq4 when v(QB4)={vdd/2} cross=3
meas tran tac4 when v(ACC4)={vdd/2} rise=3
meas tran tck4 when v(CK4)={vdd/2} rise=3
let dq4 = (tq4 - tck4)*1e12
let dac4 = (tac4 - tck4)*1e12
let margin4 = dac4 - dq4
print glitch4 dq4 dac4 margin4
meas tran glitch5 max v(G5) from=20n to=100n
meas tran tq5 when v(QB5)={vdd/2} cross=3
meas tran tac5 when v(ACC5)={vdd/2} rise=3
meas tran tck5 when v(CK5)={vdd/2} rise=3
let dq5 = (tq5 - tck5)*1e12
let dac5 = (tac5 - tck5)*1e12
let margin5 = dac5 - dq5
print glitch5 dq5 dac5 margin5
.endc
.end
