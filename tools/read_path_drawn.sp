Eismark read path on the drawn array: reads timed stage by stage from the macro's CLK pin
* Typed out by tools/read_path.py, do not edit by hand
.options klu
.options method=gear bypass=1

* board supply, settled
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* pins from the tester, each through a kit buffer
VCLK CLK_T 0 PWL(
+ 0.000n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0 100.100n {vdd} 110.000n {vdd}
+ 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd} 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd}
+ 150.100n 0 160.000n 0 160.100n {vdd} 170.000n {vdd} 170.100n 0
+ )
XTCLK CLK_T 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
VCEN CEN_T 0 PWL(
+ 0.000n 0 30.000n 0 30.100n {vdd} 170.000n {vdd} 170.100n 0
+ )
XTCEN CEN_T 0 0 VDD VDD CEN sky130_fd_sc_hd__buf_2
VCWE CWE_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTCWE CWE_T 0 0 VDD VDD CWE sky130_fd_sc_hd__buf_2
VCA0 CA0_T 0 PWL(
+ 0.000n 0 30.000n 0 30.100n {vdd} 50.000n {vdd} 50.100n 0 70.000n 0 70.100n {vdd} 90.000n {vdd}
+ 90.100n 0 150.000n 0 150.100n {vdd}
+ )
XTCA0 CA0_T 0 0 VDD VDD CA0 sky130_fd_sc_hd__buf_2
VCA1 CA1_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd}
+ )
XTCA1 CA1_T 0 0 VDD VDD CA1 sky130_fd_sc_hd__buf_2
VCA2 CA2_T 0 PWL(
+ 0.000n 0 130.000n 0 130.100n {vdd}
+ )
XTCA2 CA2_T 0 0 VDD VDD CA2 sky130_fd_sc_hd__buf_2
VCA3 CA3_T 0 PWL(
+ 0.000n 0 130.000n 0 130.100n {vdd}
+ )
XTCA3 CA3_T 0 0 VDD VDD CA3 sky130_fd_sc_hd__buf_2
VCA4 CA4_T 0 PWL(
+ 0.000n 0 130.000n 0 130.100n {vdd}
+ )
XTCA4 CA4_T 0 0 VDD VDD CA4 sky130_fd_sc_hd__buf_2
VD0 D0_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD0 D0_T 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
VD1 D1_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD1 D1_T 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
VD2 D2_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD2 D2_T 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
VD3 D3_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD3 D3_T 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
VD4 D4_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD4 D4_T 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2
VD5 D5_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD5 D5_T 0 0 VDD VDD D5 sky130_fd_sc_hd__buf_2
VD6 D6_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD6 D6_T 0 0 VDD VDD D6 sky130_fd_sc_hd__buf_2
VD7 D7_T 0 PWL(
+ 0.000n 0 90.000n 0 90.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTD7 D7_T 0 0 VDD VDD D7 sky130_fd_sc_hd__buf_2

* the sequencer's clock gate, CLK pin to the core's CCLK
* CEN stands for the gate's latched enable, which the sequencer holds while CLK is high.
* The tester too changes CEN only as CLK falls.
XSEQG CLK CEN 0 0 VDD VDD CCLK sky130_fd_sc_hd__and2_1

* core
.include $ROOT/cells/eismark_core.spice
XCORE CCLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 PORB RDY VDD 0 eismark_core

* read data loads
CL0 CQ0 0 10f
CL1 CQ1 0 10f
CL2 CQ2 0 10f
CL3 CQ3 0 10f
CL4 CQ4 0 10f
CL5 CQ5 0 10f
CL6 CQ6 0 10f
CL7 CQ7 0 10f
* the sequencer's input gate on each CQ
XSQ0 CQ0 0 0 VDD VDD CQN0 sky130_fd_sc_hd__inv_1
XSQ1 CQ1 0 0 VDD VDD CQN1 sky130_fd_sc_hd__inv_1
XSQ2 CQ2 0 0 VDD VDD CQN2 sky130_fd_sc_hd__inv_1
XSQ3 CQ3 0 0 VDD VDD CQN3 sky130_fd_sc_hd__inv_1
XSQ4 CQ4 0 0 VDD VDD CQN4 sky130_fd_sc_hd__inv_1
XSQ5 CQ5 0 0 VDD VDD CQN5 sky130_fd_sc_hd__inv_1
XSQ6 CQ6 0 0 VDD VDD CQN6 sky130_fd_sc_hd__inv_1
XSQ7 CQ7 0 0 VDD VDD CQN7 sky130_fd_sc_hd__inv_1

* powered state
.ic v(xcore.vdda)={vdd} v(xcore.xhdr.hg)=0 v(xcore.xhdr.xcontrol.lat)=0 v(xcore.xhdr.xcontrol.latb)={vdd} v(xcore.xhdr.xcontrol.f)={vdd} v(xcore.xhdr.xcontrol.dc)={vdd}
.ic v(xcore.xhdr.xcontrol.rep)={vdd} v(porb)={vdd} v(rdy)={vdd} v(xcore.xarr.xc0_0_q)={vdd} v(xcore.xarr.xc0_0_qb)=0 v(xcore.xarr.xc0_1_q)=0
.ic v(xcore.xarr.xc0_1_qb)={vdd} v(xcore.xarr.xc0_2_q)={vdd} v(xcore.xarr.xc0_2_qb)=0 v(xcore.xarr.xc0_3_q)=0 v(xcore.xarr.xc0_3_qb)={vdd} v(xcore.xarr.xc0_4_q)={vdd}
.ic v(xcore.xarr.xc0_4_qb)=0 v(xcore.xarr.xc0_5_q)=0 v(xcore.xarr.xc0_5_qb)={vdd} v(xcore.xarr.xc0_6_q)={vdd} v(xcore.xarr.xc0_6_qb)=0 v(xcore.xarr.xc0_7_q)=0
.ic v(xcore.xarr.xc0_7_qb)={vdd} v(xcore.xarr.xc0_8_q)={vdd} v(xcore.xarr.xc0_8_qb)=0 v(xcore.xarr.xc0_9_q)=0 v(xcore.xarr.xc0_9_qb)={vdd} v(xcore.xarr.xc0_10_q)={vdd}
.ic v(xcore.xarr.xc0_10_qb)=0 v(xcore.xarr.xc0_11_q)=0 v(xcore.xarr.xc0_11_qb)={vdd} v(xcore.xarr.xc0_12_q)={vdd} v(xcore.xarr.xc0_12_qb)=0 v(xcore.xarr.xc0_13_q)=0
.ic v(xcore.xarr.xc0_13_qb)={vdd} v(xcore.xarr.xc0_14_q)={vdd} v(xcore.xarr.xc0_14_qb)=0 v(xcore.xarr.xc0_15_q)=0 v(xcore.xarr.xc0_15_qb)={vdd} v(xcore.xarr.xc1_0_q)=0
.ic v(xcore.xarr.xc1_0_qb)={vdd} v(xcore.xarr.xc1_1_q)={vdd} v(xcore.xarr.xc1_1_qb)=0 v(xcore.xarr.xc1_2_q)=0 v(xcore.xarr.xc1_2_qb)={vdd} v(xcore.xarr.xc1_3_q)={vdd}
.ic v(xcore.xarr.xc1_3_qb)=0 v(xcore.xarr.xc1_4_q)=0 v(xcore.xarr.xc1_4_qb)={vdd} v(xcore.xarr.xc1_5_q)={vdd} v(xcore.xarr.xc1_5_qb)=0 v(xcore.xarr.xc1_6_q)=0
.ic v(xcore.xarr.xc1_6_qb)={vdd} v(xcore.xarr.xc1_7_q)={vdd} v(xcore.xarr.xc1_7_qb)=0 v(xcore.xarr.xc1_8_q)=0 v(xcore.xarr.xc1_8_qb)={vdd} v(xcore.xarr.xc1_9_q)={vdd}
.ic v(xcore.xarr.xc1_9_qb)=0 v(xcore.xarr.xc1_10_q)=0 v(xcore.xarr.xc1_10_qb)={vdd} v(xcore.xarr.xc1_11_q)={vdd} v(xcore.xarr.xc1_11_qb)=0 v(xcore.xarr.xc1_12_q)=0
.ic v(xcore.xarr.xc1_12_qb)={vdd} v(xcore.xarr.xc1_13_q)={vdd} v(xcore.xarr.xc1_13_qb)=0 v(xcore.xarr.xc1_14_q)=0 v(xcore.xarr.xc1_14_qb)={vdd} v(xcore.xarr.xc1_15_q)={vdd}
.ic v(xcore.xarr.xc1_15_qb)=0 v(xcore.xarr.xc2_0_q)={vdd} v(xcore.xarr.xc2_0_qb)=0 v(xcore.xarr.xc2_1_q)=0 v(xcore.xarr.xc2_1_qb)={vdd} v(xcore.xarr.xc2_2_q)={vdd}
.ic v(xcore.xarr.xc2_2_qb)=0 v(xcore.xarr.xc2_3_q)=0 v(xcore.xarr.xc2_3_qb)={vdd} v(xcore.xarr.xc2_4_q)={vdd} v(xcore.xarr.xc2_4_qb)=0 v(xcore.xarr.xc2_5_q)=0
.ic v(xcore.xarr.xc2_5_qb)={vdd} v(xcore.xarr.xc2_6_q)={vdd} v(xcore.xarr.xc2_6_qb)=0 v(xcore.xarr.xc2_7_q)=0 v(xcore.xarr.xc2_7_qb)={vdd} v(xcore.xarr.xc2_8_q)={vdd}
.ic v(xcore.xarr.xc2_8_qb)=0 v(xcore.xarr.xc2_9_q)=0 v(xcore.xarr.xc2_9_qb)={vdd} v(xcore.xarr.xc2_10_q)={vdd} v(xcore.xarr.xc2_10_qb)=0 v(xcore.xarr.xc2_11_q)=0
.ic v(xcore.xarr.xc2_11_qb)={vdd} v(xcore.xarr.xc2_12_q)={vdd} v(xcore.xarr.xc2_12_qb)=0 v(xcore.xarr.xc2_13_q)=0 v(xcore.xarr.xc2_13_qb)={vdd} v(xcore.xarr.xc2_14_q)={vdd}
.ic v(xcore.xarr.xc2_14_qb)=0 v(xcore.xarr.xc2_15_q)=0 v(xcore.xarr.xc2_15_qb)={vdd} v(xcore.xarr.xc3_0_q)=0 v(xcore.xarr.xc3_0_qb)={vdd} v(xcore.xarr.xc3_1_q)={vdd}
.ic v(xcore.xarr.xc3_1_qb)=0 v(xcore.xarr.xc3_2_q)=0 v(xcore.xarr.xc3_2_qb)={vdd} v(xcore.xarr.xc3_3_q)={vdd} v(xcore.xarr.xc3_3_qb)=0 v(xcore.xarr.xc3_4_q)=0
.ic v(xcore.xarr.xc3_4_qb)={vdd} v(xcore.xarr.xc3_5_q)={vdd} v(xcore.xarr.xc3_5_qb)=0 v(xcore.xarr.xc3_6_q)=0 v(xcore.xarr.xc3_6_qb)={vdd} v(xcore.xarr.xc3_7_q)={vdd}
.ic v(xcore.xarr.xc3_7_qb)=0 v(xcore.xarr.xc3_8_q)=0 v(xcore.xarr.xc3_8_qb)={vdd} v(xcore.xarr.xc3_9_q)={vdd} v(xcore.xarr.xc3_9_qb)=0 v(xcore.xarr.xc3_10_q)=0
.ic v(xcore.xarr.xc3_10_qb)={vdd} v(xcore.xarr.xc3_11_q)={vdd} v(xcore.xarr.xc3_11_qb)=0 v(xcore.xarr.xc3_12_q)=0 v(xcore.xarr.xc3_12_qb)={vdd} v(xcore.xarr.xc3_13_q)={vdd}
.ic v(xcore.xarr.xc3_13_qb)=0 v(xcore.xarr.xc3_14_q)=0 v(xcore.xarr.xc3_14_qb)={vdd} v(xcore.xarr.xc3_15_q)={vdd} v(xcore.xarr.xc3_15_qb)=0 v(xcore.xarr.xc4_0_q)={vdd}
.ic v(xcore.xarr.xc4_0_qb)=0 v(xcore.xarr.xc4_1_q)=0 v(xcore.xarr.xc4_1_qb)={vdd} v(xcore.xarr.xc4_2_q)={vdd} v(xcore.xarr.xc4_2_qb)=0 v(xcore.xarr.xc4_3_q)=0
.ic v(xcore.xarr.xc4_3_qb)={vdd} v(xcore.xarr.xc4_4_q)={vdd} v(xcore.xarr.xc4_4_qb)=0 v(xcore.xarr.xc4_5_q)=0 v(xcore.xarr.xc4_5_qb)={vdd} v(xcore.xarr.xc4_6_q)={vdd}
.ic v(xcore.xarr.xc4_6_qb)=0 v(xcore.xarr.xc4_7_q)=0 v(xcore.xarr.xc4_7_qb)={vdd} v(xcore.xarr.xc4_8_q)={vdd} v(xcore.xarr.xc4_8_qb)=0 v(xcore.xarr.xc4_9_q)=0
.ic v(xcore.xarr.xc4_9_qb)={vdd} v(xcore.xarr.xc4_10_q)={vdd} v(xcore.xarr.xc4_10_qb)=0 v(xcore.xarr.xc4_11_q)=0 v(xcore.xarr.xc4_11_qb)={vdd} v(xcore.xarr.xc4_12_q)={vdd}
.ic v(xcore.xarr.xc4_12_qb)=0 v(xcore.xarr.xc4_13_q)=0 v(xcore.xarr.xc4_13_qb)={vdd} v(xcore.xarr.xc4_14_q)={vdd} v(xcore.xarr.xc4_14_qb)=0 v(xcore.xarr.xc4_15_q)=0
.ic v(xcore.xarr.xc4_15_qb)={vdd} v(xcore.xarr.xc5_0_q)=0 v(xcore.xarr.xc5_0_qb)={vdd} v(xcore.xarr.xc5_1_q)={vdd} v(xcore.xarr.xc5_1_qb)=0 v(xcore.xarr.xc5_2_q)=0
.ic v(xcore.xarr.xc5_2_qb)={vdd} v(xcore.xarr.xc5_3_q)={vdd} v(xcore.xarr.xc5_3_qb)=0 v(xcore.xarr.xc5_4_q)=0 v(xcore.xarr.xc5_4_qb)={vdd} v(xcore.xarr.xc5_5_q)={vdd}
.ic v(xcore.xarr.xc5_5_qb)=0 v(xcore.xarr.xc5_6_q)=0 v(xcore.xarr.xc5_6_qb)={vdd} v(xcore.xarr.xc5_7_q)={vdd} v(xcore.xarr.xc5_7_qb)=0 v(xcore.xarr.xc5_8_q)=0
.ic v(xcore.xarr.xc5_8_qb)={vdd} v(xcore.xarr.xc5_9_q)={vdd} v(xcore.xarr.xc5_9_qb)=0 v(xcore.xarr.xc5_10_q)=0 v(xcore.xarr.xc5_10_qb)={vdd} v(xcore.xarr.xc5_11_q)={vdd}
.ic v(xcore.xarr.xc5_11_qb)=0 v(xcore.xarr.xc5_12_q)=0 v(xcore.xarr.xc5_12_qb)={vdd} v(xcore.xarr.xc5_13_q)={vdd} v(xcore.xarr.xc5_13_qb)=0 v(xcore.xarr.xc5_14_q)=0
.ic v(xcore.xarr.xc5_14_qb)={vdd} v(xcore.xarr.xc5_15_q)={vdd} v(xcore.xarr.xc5_15_qb)=0 v(xcore.xarr.xc6_0_q)={vdd} v(xcore.xarr.xc6_0_qb)=0 v(xcore.xarr.xc6_1_q)=0
.ic v(xcore.xarr.xc6_1_qb)={vdd} v(xcore.xarr.xc6_2_q)={vdd} v(xcore.xarr.xc6_2_qb)=0 v(xcore.xarr.xc6_3_q)=0 v(xcore.xarr.xc6_3_qb)={vdd} v(xcore.xarr.xc6_4_q)={vdd}
.ic v(xcore.xarr.xc6_4_qb)=0 v(xcore.xarr.xc6_5_q)=0 v(xcore.xarr.xc6_5_qb)={vdd} v(xcore.xarr.xc6_6_q)={vdd} v(xcore.xarr.xc6_6_qb)=0 v(xcore.xarr.xc6_7_q)=0
.ic v(xcore.xarr.xc6_7_qb)={vdd} v(xcore.xarr.xc6_8_q)={vdd} v(xcore.xarr.xc6_8_qb)=0 v(xcore.xarr.xc6_9_q)=0 v(xcore.xarr.xc6_9_qb)={vdd} v(xcore.xarr.xc6_10_q)={vdd}
.ic v(xcore.xarr.xc6_10_qb)=0 v(xcore.xarr.xc6_11_q)=0 v(xcore.xarr.xc6_11_qb)={vdd} v(xcore.xarr.xc6_12_q)={vdd} v(xcore.xarr.xc6_12_qb)=0 v(xcore.xarr.xc6_13_q)=0
.ic v(xcore.xarr.xc6_13_qb)={vdd} v(xcore.xarr.xc6_14_q)={vdd} v(xcore.xarr.xc6_14_qb)=0 v(xcore.xarr.xc6_15_q)=0 v(xcore.xarr.xc6_15_qb)={vdd} v(xcore.xarr.xc7_0_q)=0
.ic v(xcore.xarr.xc7_0_qb)={vdd} v(xcore.xarr.xc7_1_q)={vdd} v(xcore.xarr.xc7_1_qb)=0 v(xcore.xarr.xc7_2_q)=0 v(xcore.xarr.xc7_2_qb)={vdd} v(xcore.xarr.xc7_3_q)={vdd}
.ic v(xcore.xarr.xc7_3_qb)=0 v(xcore.xarr.xc7_4_q)=0 v(xcore.xarr.xc7_4_qb)={vdd} v(xcore.xarr.xc7_5_q)={vdd} v(xcore.xarr.xc7_5_qb)=0 v(xcore.xarr.xc7_6_q)=0
.ic v(xcore.xarr.xc7_6_qb)={vdd} v(xcore.xarr.xc7_7_q)={vdd} v(xcore.xarr.xc7_7_qb)=0 v(xcore.xarr.xc7_8_q)=0 v(xcore.xarr.xc7_8_qb)={vdd} v(xcore.xarr.xc7_9_q)={vdd}
.ic v(xcore.xarr.xc7_9_qb)=0 v(xcore.xarr.xc7_10_q)=0 v(xcore.xarr.xc7_10_qb)={vdd} v(xcore.xarr.xc7_11_q)={vdd} v(xcore.xarr.xc7_11_qb)=0 v(xcore.xarr.xc7_12_q)=0
.ic v(xcore.xarr.xc7_12_qb)={vdd} v(xcore.xarr.xc7_13_q)={vdd} v(xcore.xarr.xc7_13_qb)=0 v(xcore.xarr.xc7_14_q)=0 v(xcore.xarr.xc7_14_qb)={vdd} v(xcore.xarr.xc7_15_q)={vdd}
.ic v(xcore.xarr.xc7_15_qb)=0 v(xcore.xarr.xc8_0_q)={vdd} v(xcore.xarr.xc8_0_qb)=0 v(xcore.xarr.xc8_1_q)=0 v(xcore.xarr.xc8_1_qb)={vdd} v(xcore.xarr.xc8_2_q)={vdd}
.ic v(xcore.xarr.xc8_2_qb)=0 v(xcore.xarr.xc8_3_q)=0 v(xcore.xarr.xc8_3_qb)={vdd} v(xcore.xarr.xc8_4_q)={vdd} v(xcore.xarr.xc8_4_qb)=0 v(xcore.xarr.xc8_5_q)=0
.ic v(xcore.xarr.xc8_5_qb)={vdd} v(xcore.xarr.xc8_6_q)={vdd} v(xcore.xarr.xc8_6_qb)=0 v(xcore.xarr.xc8_7_q)=0 v(xcore.xarr.xc8_7_qb)={vdd} v(xcore.xarr.xc8_8_q)={vdd}
.ic v(xcore.xarr.xc8_8_qb)=0 v(xcore.xarr.xc8_9_q)=0 v(xcore.xarr.xc8_9_qb)={vdd} v(xcore.xarr.xc8_10_q)={vdd} v(xcore.xarr.xc8_10_qb)=0 v(xcore.xarr.xc8_11_q)=0
.ic v(xcore.xarr.xc8_11_qb)={vdd} v(xcore.xarr.xc8_12_q)={vdd} v(xcore.xarr.xc8_12_qb)=0 v(xcore.xarr.xc8_13_q)=0 v(xcore.xarr.xc8_13_qb)={vdd} v(xcore.xarr.xc8_14_q)={vdd}
.ic v(xcore.xarr.xc8_14_qb)=0 v(xcore.xarr.xc8_15_q)=0 v(xcore.xarr.xc8_15_qb)={vdd} v(xcore.xarr.xc9_0_q)=0 v(xcore.xarr.xc9_0_qb)={vdd} v(xcore.xarr.xc9_1_q)={vdd}
.ic v(xcore.xarr.xc9_1_qb)=0 v(xcore.xarr.xc9_2_q)=0 v(xcore.xarr.xc9_2_qb)={vdd} v(xcore.xarr.xc9_3_q)={vdd} v(xcore.xarr.xc9_3_qb)=0 v(xcore.xarr.xc9_4_q)=0
.ic v(xcore.xarr.xc9_4_qb)={vdd} v(xcore.xarr.xc9_5_q)={vdd} v(xcore.xarr.xc9_5_qb)=0 v(xcore.xarr.xc9_6_q)=0 v(xcore.xarr.xc9_6_qb)={vdd} v(xcore.xarr.xc9_7_q)={vdd}
.ic v(xcore.xarr.xc9_7_qb)=0 v(xcore.xarr.xc9_8_q)=0 v(xcore.xarr.xc9_8_qb)={vdd} v(xcore.xarr.xc9_9_q)={vdd} v(xcore.xarr.xc9_9_qb)=0 v(xcore.xarr.xc9_10_q)=0
.ic v(xcore.xarr.xc9_10_qb)={vdd} v(xcore.xarr.xc9_11_q)={vdd} v(xcore.xarr.xc9_11_qb)=0 v(xcore.xarr.xc9_12_q)=0 v(xcore.xarr.xc9_12_qb)={vdd} v(xcore.xarr.xc9_13_q)={vdd}
.ic v(xcore.xarr.xc9_13_qb)=0 v(xcore.xarr.xc9_14_q)=0 v(xcore.xarr.xc9_14_qb)={vdd} v(xcore.xarr.xc9_15_q)={vdd} v(xcore.xarr.xc9_15_qb)=0 v(xcore.xarr.xc10_0_q)={vdd}
.ic v(xcore.xarr.xc10_0_qb)=0 v(xcore.xarr.xc10_1_q)=0 v(xcore.xarr.xc10_1_qb)={vdd} v(xcore.xarr.xc10_2_q)={vdd} v(xcore.xarr.xc10_2_qb)=0 v(xcore.xarr.xc10_3_q)=0
.ic v(xcore.xarr.xc10_3_qb)={vdd} v(xcore.xarr.xc10_4_q)={vdd} v(xcore.xarr.xc10_4_qb)=0 v(xcore.xarr.xc10_5_q)=0 v(xcore.xarr.xc10_5_qb)={vdd} v(xcore.xarr.xc10_6_q)={vdd}
.ic v(xcore.xarr.xc10_6_qb)=0 v(xcore.xarr.xc10_7_q)=0 v(xcore.xarr.xc10_7_qb)={vdd} v(xcore.xarr.xc10_8_q)={vdd} v(xcore.xarr.xc10_8_qb)=0 v(xcore.xarr.xc10_9_q)=0
.ic v(xcore.xarr.xc10_9_qb)={vdd} v(xcore.xarr.xc10_10_q)={vdd} v(xcore.xarr.xc10_10_qb)=0 v(xcore.xarr.xc10_11_q)=0 v(xcore.xarr.xc10_11_qb)={vdd} v(xcore.xarr.xc10_12_q)={vdd}
.ic v(xcore.xarr.xc10_12_qb)=0 v(xcore.xarr.xc10_13_q)=0 v(xcore.xarr.xc10_13_qb)={vdd} v(xcore.xarr.xc10_14_q)={vdd} v(xcore.xarr.xc10_14_qb)=0 v(xcore.xarr.xc10_15_q)=0
.ic v(xcore.xarr.xc10_15_qb)={vdd} v(xcore.xarr.xc11_0_q)=0 v(xcore.xarr.xc11_0_qb)={vdd} v(xcore.xarr.xc11_1_q)={vdd} v(xcore.xarr.xc11_1_qb)=0 v(xcore.xarr.xc11_2_q)=0
.ic v(xcore.xarr.xc11_2_qb)={vdd} v(xcore.xarr.xc11_3_q)={vdd} v(xcore.xarr.xc11_3_qb)=0 v(xcore.xarr.xc11_4_q)=0 v(xcore.xarr.xc11_4_qb)={vdd} v(xcore.xarr.xc11_5_q)={vdd}
.ic v(xcore.xarr.xc11_5_qb)=0 v(xcore.xarr.xc11_6_q)=0 v(xcore.xarr.xc11_6_qb)={vdd} v(xcore.xarr.xc11_7_q)={vdd} v(xcore.xarr.xc11_7_qb)=0 v(xcore.xarr.xc11_8_q)=0
.ic v(xcore.xarr.xc11_8_qb)={vdd} v(xcore.xarr.xc11_9_q)={vdd} v(xcore.xarr.xc11_9_qb)=0 v(xcore.xarr.xc11_10_q)=0 v(xcore.xarr.xc11_10_qb)={vdd} v(xcore.xarr.xc11_11_q)={vdd}
.ic v(xcore.xarr.xc11_11_qb)=0 v(xcore.xarr.xc11_12_q)=0 v(xcore.xarr.xc11_12_qb)={vdd} v(xcore.xarr.xc11_13_q)={vdd} v(xcore.xarr.xc11_13_qb)=0 v(xcore.xarr.xc11_14_q)=0
.ic v(xcore.xarr.xc11_14_qb)={vdd} v(xcore.xarr.xc11_15_q)={vdd} v(xcore.xarr.xc11_15_qb)=0 v(xcore.xarr.xc12_0_q)={vdd} v(xcore.xarr.xc12_0_qb)=0 v(xcore.xarr.xc12_1_q)=0
.ic v(xcore.xarr.xc12_1_qb)={vdd} v(xcore.xarr.xc12_2_q)={vdd} v(xcore.xarr.xc12_2_qb)=0 v(xcore.xarr.xc12_3_q)=0 v(xcore.xarr.xc12_3_qb)={vdd} v(xcore.xarr.xc12_4_q)={vdd}
.ic v(xcore.xarr.xc12_4_qb)=0 v(xcore.xarr.xc12_5_q)=0 v(xcore.xarr.xc12_5_qb)={vdd} v(xcore.xarr.xc12_6_q)={vdd} v(xcore.xarr.xc12_6_qb)=0 v(xcore.xarr.xc12_7_q)=0
.ic v(xcore.xarr.xc12_7_qb)={vdd} v(xcore.xarr.xc12_8_q)={vdd} v(xcore.xarr.xc12_8_qb)=0 v(xcore.xarr.xc12_9_q)=0 v(xcore.xarr.xc12_9_qb)={vdd} v(xcore.xarr.xc12_10_q)={vdd}
.ic v(xcore.xarr.xc12_10_qb)=0 v(xcore.xarr.xc12_11_q)=0 v(xcore.xarr.xc12_11_qb)={vdd} v(xcore.xarr.xc12_12_q)={vdd} v(xcore.xarr.xc12_12_qb)=0 v(xcore.xarr.xc12_13_q)=0
.ic v(xcore.xarr.xc12_13_qb)={vdd} v(xcore.xarr.xc12_14_q)={vdd} v(xcore.xarr.xc12_14_qb)=0 v(xcore.xarr.xc12_15_q)=0 v(xcore.xarr.xc12_15_qb)={vdd} v(xcore.xarr.xc13_0_q)=0
.ic v(xcore.xarr.xc13_0_qb)={vdd} v(xcore.xarr.xc13_1_q)={vdd} v(xcore.xarr.xc13_1_qb)=0 v(xcore.xarr.xc13_2_q)=0 v(xcore.xarr.xc13_2_qb)={vdd} v(xcore.xarr.xc13_3_q)={vdd}
.ic v(xcore.xarr.xc13_3_qb)=0 v(xcore.xarr.xc13_4_q)=0 v(xcore.xarr.xc13_4_qb)={vdd} v(xcore.xarr.xc13_5_q)={vdd} v(xcore.xarr.xc13_5_qb)=0 v(xcore.xarr.xc13_6_q)=0
.ic v(xcore.xarr.xc13_6_qb)={vdd} v(xcore.xarr.xc13_7_q)={vdd} v(xcore.xarr.xc13_7_qb)=0 v(xcore.xarr.xc13_8_q)=0 v(xcore.xarr.xc13_8_qb)={vdd} v(xcore.xarr.xc13_9_q)={vdd}
.ic v(xcore.xarr.xc13_9_qb)=0 v(xcore.xarr.xc13_10_q)=0 v(xcore.xarr.xc13_10_qb)={vdd} v(xcore.xarr.xc13_11_q)={vdd} v(xcore.xarr.xc13_11_qb)=0 v(xcore.xarr.xc13_12_q)=0
.ic v(xcore.xarr.xc13_12_qb)={vdd} v(xcore.xarr.xc13_13_q)={vdd} v(xcore.xarr.xc13_13_qb)=0 v(xcore.xarr.xc13_14_q)=0 v(xcore.xarr.xc13_14_qb)={vdd} v(xcore.xarr.xc13_15_q)={vdd}
.ic v(xcore.xarr.xc13_15_qb)=0 v(xcore.xarr.xc14_0_q)={vdd} v(xcore.xarr.xc14_0_qb)=0 v(xcore.xarr.xc14_1_q)=0 v(xcore.xarr.xc14_1_qb)={vdd} v(xcore.xarr.xc14_2_q)={vdd}
.ic v(xcore.xarr.xc14_2_qb)=0 v(xcore.xarr.xc14_3_q)=0 v(xcore.xarr.xc14_3_qb)={vdd} v(xcore.xarr.xc14_4_q)={vdd} v(xcore.xarr.xc14_4_qb)=0 v(xcore.xarr.xc14_5_q)=0
.ic v(xcore.xarr.xc14_5_qb)={vdd} v(xcore.xarr.xc14_6_q)={vdd} v(xcore.xarr.xc14_6_qb)=0 v(xcore.xarr.xc14_7_q)=0 v(xcore.xarr.xc14_7_qb)={vdd} v(xcore.xarr.xc14_8_q)={vdd}
.ic v(xcore.xarr.xc14_8_qb)=0 v(xcore.xarr.xc14_9_q)=0 v(xcore.xarr.xc14_9_qb)={vdd} v(xcore.xarr.xc14_10_q)={vdd} v(xcore.xarr.xc14_10_qb)=0 v(xcore.xarr.xc14_11_q)=0
.ic v(xcore.xarr.xc14_11_qb)={vdd} v(xcore.xarr.xc14_12_q)={vdd} v(xcore.xarr.xc14_12_qb)=0 v(xcore.xarr.xc14_13_q)=0 v(xcore.xarr.xc14_13_qb)={vdd} v(xcore.xarr.xc14_14_q)={vdd}
.ic v(xcore.xarr.xc14_14_qb)=0 v(xcore.xarr.xc14_15_q)=0 v(xcore.xarr.xc14_15_qb)={vdd} v(xcore.xarr.xc15_0_q)=0 v(xcore.xarr.xc15_0_qb)={vdd} v(xcore.xarr.xc15_1_q)={vdd}
.ic v(xcore.xarr.xc15_1_qb)=0 v(xcore.xarr.xc15_2_q)=0 v(xcore.xarr.xc15_2_qb)={vdd} v(xcore.xarr.xc15_3_q)={vdd} v(xcore.xarr.xc15_3_qb)=0 v(xcore.xarr.xc15_4_q)=0
.ic v(xcore.xarr.xc15_4_qb)={vdd} v(xcore.xarr.xc15_5_q)={vdd} v(xcore.xarr.xc15_5_qb)=0 v(xcore.xarr.xc15_6_q)=0 v(xcore.xarr.xc15_6_qb)={vdd} v(xcore.xarr.xc15_7_q)={vdd}
.ic v(xcore.xarr.xc15_7_qb)=0 v(xcore.xarr.xc15_8_q)=0 v(xcore.xarr.xc15_8_qb)={vdd} v(xcore.xarr.xc15_9_q)={vdd} v(xcore.xarr.xc15_9_qb)=0 v(xcore.xarr.xc15_10_q)=0
.ic v(xcore.xarr.xc15_10_qb)={vdd} v(xcore.xarr.xc15_11_q)={vdd} v(xcore.xarr.xc15_11_qb)=0 v(xcore.xarr.xc15_12_q)=0 v(xcore.xarr.xc15_12_qb)={vdd} v(xcore.xarr.xc15_13_q)={vdd}
.ic v(xcore.xarr.xc15_13_qb)=0 v(xcore.xarr.xc15_14_q)=0 v(xcore.xarr.xc15_14_qb)={vdd} v(xcore.xarr.xc15_15_q)={vdd} v(xcore.xarr.xc15_15_qb)=0

* one of each kit cell that the core places, every pin on ground: where the configuration
* takes kit cells from their layout, the cells file then defines each from it before the
* blocks' plain copies, and ngspice keeps the first definition
XKIT_and2_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__and2_1
XKIT_and3_1 0 0 0 0 0 0 0 0 sky130_fd_sc_hd__and3_1
XKIT_buf_2 0 0 0 0 0 0 sky130_fd_sc_hd__buf_2
XKIT_buf_4 0 0 0 0 0 0 sky130_fd_sc_hd__buf_4
XKIT_buf_8 0 0 0 0 0 0 sky130_fd_sc_hd__buf_8
XKIT_clkbuf_1 0 0 0 0 0 0 sky130_fd_sc_hd__clkbuf_1
XKIT_clkdlybuf4s25_1 0 0 0 0 0 0 sky130_fd_sc_hd__clkdlybuf4s25_1
XKIT_clkdlybuf4s50_1 0 0 0 0 0 0 sky130_fd_sc_hd__clkdlybuf4s50_1
XKIT_clkinv_1 0 0 0 0 0 0 sky130_fd_sc_hd__clkinv_1
XKIT_clkinv_2 0 0 0 0 0 0 sky130_fd_sc_hd__clkinv_2
XKIT_dfrtp_1 0 0 0 0 0 0 0 0 sky130_fd_sc_hd__dfrtp_1
XKIT_dfxtp_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__dfxtp_1
XKIT_dlclkp_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__dlclkp_1
XKIT_inv_1 0 0 0 0 0 0 sky130_fd_sc_hd__inv_1
XKIT_inv_2 0 0 0 0 0 0 sky130_fd_sc_hd__inv_2
XKIT_nand2_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__nand2_1
XKIT_nand3_1 0 0 0 0 0 0 0 0 sky130_fd_sc_hd__nand3_1
XKIT_nor2_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__nor2_1
XKIT_nor2_4 0 0 0 0 0 0 0 sky130_fd_sc_hd__nor2_4
XKIT_or2_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__or2_1

.save v(vdd) v(clk) v(cclk) v(xcore.xctrl.ck) v(xcore.xctrl.ack) v(xcore.xctrl.caq1) v(xcore.ra0) v(xcore.xctrl.ackd) v(xcore.xctrl.acc) v(xcore.xctrl.accb) v(xcore.pcb) v(xcore.sel0) v(xcore.sel1) v(xcore.wlen) v(xcore.rwl) v(xcore.rbl) v(xcore.xctrl.cut) v(xcore.sae) v(xcore.so0) v(xcore.sob0) v(xcore.xctrl.sael) v(xcore.xctrl.ql0) v(xcore.xctrl.qb0) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(xcore.dl0) v(xcore.dlb0) v(xcore.xsa0.s) v(xcore.xsa0.sb)

.control
tran 50p 200n 0 10n
wrdata read_path.txt v(vdd) v(clk) v(cclk) v(xcore.xctrl.ck) v(xcore.xctrl.ack) v(xcore.xctrl.caq1) v(xcore.ra0) v(xcore.xctrl.ackd) v(xcore.xctrl.acc) v(xcore.xctrl.accb) v(xcore.pcb) v(xcore.sel0) v(xcore.sel1) v(xcore.wlen) v(xcore.rwl) v(xcore.rbl) v(xcore.xctrl.cut) v(xcore.sae) v(xcore.so0) v(xcore.sob0) v(xcore.xctrl.sael) v(xcore.xctrl.ql0) v(xcore.xctrl.qb0) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5) v(cq6) v(cq7) v(xcore.dl0) v(xcore.dlb0) v(xcore.xsa0.s) v(xcore.xsa0.sb)
.endc
.end
