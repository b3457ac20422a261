Eismark readpower, every kit cell from its layout: 32 reads at 50 MHz, power from the board supply
* Typed out by tools/readpower_kit.py, do not edit by hand
.options klu
.options method=gear bypass=1

* board supply, settled
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* The tester's pin buffers stand for the board's drivers, so they draw from a supply of
* their own and the macro's read power is the board supply's alone. Their power is
* printed apart.
VTST TST 0 {vdd}
* pins from the tester, each through a kit buffer
VCLK CLK_T 0 PWL(
+ 0.000n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0 100.100n {vdd} 110.000n {vdd}
+ 110.100n 0 120.000n 0 120.100n {vdd} 130.000n {vdd} 130.100n 0 140.000n 0 140.100n {vdd} 150.000n {vdd}
+ 150.100n 0 160.000n 0 160.100n {vdd} 170.000n {vdd} 170.100n 0 180.000n 0 180.100n {vdd} 190.000n {vdd}
+ 190.100n 0 200.000n 0 200.100n {vdd} 210.000n {vdd} 210.100n 0 220.000n 0 220.100n {vdd} 230.000n {vdd}
+ 230.100n 0 240.000n 0 240.100n {vdd} 250.000n {vdd} 250.100n 0 260.000n 0 260.100n {vdd} 270.000n {vdd}
+ 270.100n 0 280.000n 0 280.100n {vdd} 290.000n {vdd} 290.100n 0 300.000n 0 300.100n {vdd} 310.000n {vdd}
+ 310.100n 0 320.000n 0 320.100n {vdd} 330.000n {vdd} 330.100n 0 340.000n 0 340.100n {vdd} 350.000n {vdd}
+ 350.100n 0 360.000n 0 360.100n {vdd} 370.000n {vdd} 370.100n 0 380.000n 0 380.100n {vdd} 390.000n {vdd}
+ 390.100n 0 400.000n 0 400.100n {vdd} 410.000n {vdd} 410.100n 0 420.000n 0 420.100n {vdd} 430.000n {vdd}
+ 430.100n 0 440.000n 0 440.100n {vdd} 450.000n {vdd} 450.100n 0 460.000n 0 460.100n {vdd} 470.000n {vdd}
+ 470.100n 0 480.000n 0 480.100n {vdd} 490.000n {vdd} 490.100n 0 500.000n 0 500.100n {vdd} 510.000n {vdd}
+ 510.100n 0 520.000n 0 520.100n {vdd} 530.000n {vdd} 530.100n 0 540.000n 0 540.100n {vdd} 550.000n {vdd}
+ 550.100n 0 560.000n 0 560.100n {vdd} 570.000n {vdd} 570.100n 0 580.000n 0 580.100n {vdd} 590.000n {vdd}
+ 590.100n 0 600.000n 0 600.100n {vdd} 610.000n {vdd} 610.100n 0 620.000n 0 620.100n {vdd} 630.000n {vdd}
+ 630.100n 0 640.000n 0 640.100n {vdd} 650.000n {vdd} 650.100n 0 660.000n 0 660.100n {vdd} 670.000n {vdd}
+ 670.100n 0
+ )
XTCLK CLK_T 0 0 TST TST CLK sky130_fd_sc_hd__buf_2
VCEN CEN_T 0 PWL(
+ 0.000n 0 30.000n 0 30.100n {vdd} 670.000n {vdd} 670.100n 0
+ )
XTCEN CEN_T 0 0 TST TST CEN sky130_fd_sc_hd__buf_2
VCWE CWE_T 0 PWL(
+ 0.000n 0
+ )
XTCWE CWE_T 0 0 TST TST CWE sky130_fd_sc_hd__buf_2
VCA0 CA0_T 0 PWL(
+ 0.000n 0 50.000n 0 50.100n {vdd} 70.000n {vdd} 70.100n 0 90.000n 0 90.100n {vdd} 110.000n {vdd}
+ 110.100n 0 130.000n 0 130.100n {vdd} 150.000n {vdd} 150.100n 0 170.000n 0 170.100n {vdd} 190.000n {vdd}
+ 190.100n 0 210.000n 0 210.100n {vdd} 230.000n {vdd} 230.100n 0 250.000n 0 250.100n {vdd} 270.000n {vdd}
+ 270.100n 0 290.000n 0 290.100n {vdd} 310.000n {vdd} 310.100n 0 330.000n 0 330.100n {vdd} 350.000n {vdd}
+ 350.100n 0 370.000n 0 370.100n {vdd} 390.000n {vdd} 390.100n 0 410.000n 0 410.100n {vdd} 430.000n {vdd}
+ 430.100n 0 450.000n 0 450.100n {vdd} 470.000n {vdd} 470.100n 0 490.000n 0 490.100n {vdd} 510.000n {vdd}
+ 510.100n 0 530.000n 0 530.100n {vdd} 550.000n {vdd} 550.100n 0 570.000n 0 570.100n {vdd} 590.000n {vdd}
+ 590.100n 0 610.000n 0 610.100n {vdd} 630.000n {vdd} 630.100n 0 650.000n 0 650.100n {vdd}
+ )
XTCA0 CA0_T 0 0 TST TST CA0 sky130_fd_sc_hd__buf_2
VCA1 CA1_T 0 PWL(
+ 0.000n 0 70.000n 0 70.100n {vdd} 110.000n {vdd} 110.100n 0 150.000n 0 150.100n {vdd} 190.000n {vdd}
+ 190.100n 0 230.000n 0 230.100n {vdd} 270.000n {vdd} 270.100n 0 310.000n 0 310.100n {vdd} 350.000n {vdd}
+ 350.100n 0 390.000n 0 390.100n {vdd} 430.000n {vdd} 430.100n 0 470.000n 0 470.100n {vdd} 510.000n {vdd}
+ 510.100n 0 550.000n 0 550.100n {vdd} 590.000n {vdd} 590.100n 0 630.000n 0 630.100n {vdd}
+ )
XTCA1 CA1_T 0 0 TST TST CA1 sky130_fd_sc_hd__buf_2
VCA2 CA2_T 0 PWL(
+ 0.000n 0 110.000n 0 110.100n {vdd} 190.000n {vdd} 190.100n 0 270.000n 0 270.100n {vdd} 350.000n {vdd}
+ 350.100n 0 430.000n 0 430.100n {vdd} 510.000n {vdd} 510.100n 0 590.000n 0 590.100n {vdd}
+ )
XTCA2 CA2_T 0 0 TST TST CA2 sky130_fd_sc_hd__buf_2
VCA3 CA3_T 0 PWL(
+ 0.000n 0 190.000n 0 190.100n {vdd} 350.000n {vdd} 350.100n 0 510.000n 0 510.100n {vdd}
+ )
XTCA3 CA3_T 0 0 TST TST CA3 sky130_fd_sc_hd__buf_2
VCA4 CA4_T 0 PWL(
+ 0.000n 0 350.000n 0 350.100n {vdd}
+ )
XTCA4 CA4_T 0 0 TST TST CA4 sky130_fd_sc_hd__buf_2
VD0 D0_T 0 PWL(
+ 0.000n 0
+ )
XTD0 D0_T 0 0 TST TST D0 sky130_fd_sc_hd__buf_2
VD1 D1_T 0 PWL(
+ 0.000n 0
+ )
XTD1 D1_T 0 0 TST TST D1 sky130_fd_sc_hd__buf_2
VD2 D2_T 0 PWL(
+ 0.000n 0
+ )
XTD2 D2_T 0 0 TST TST D2 sky130_fd_sc_hd__buf_2
VD3 D3_T 0 PWL(
+ 0.000n 0
+ )
XTD3 D3_T 0 0 TST TST D3 sky130_fd_sc_hd__buf_2
VD4 D4_T 0 PWL(
+ 0.000n 0
+ )
XTD4 D4_T 0 0 TST TST D4 sky130_fd_sc_hd__buf_2
VD5 D5_T 0 PWL(
+ 0.000n 0
+ )
XTD5 D5_T 0 0 TST TST D5 sky130_fd_sc_hd__buf_2
VD6 D6_T 0 PWL(
+ 0.000n 0
+ )
XTD6 D6_T 0 0 TST TST D6 sky130_fd_sc_hd__buf_2
VD7 D7_T 0 PWL(
+ 0.000n 0
+ )
XTD7 D7_T 0 0 TST TST D7 sky130_fd_sc_hd__buf_2

* core
.include $ROOT/cells/eismark_core.spice
XCORE CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 PORB RDY VDD 0 eismark_core

* read data loads
CL0 CQ0 0 10f
CL1 CQ1 0 10f
CL2 CQ2 0 10f
CL3 CQ3 0 10f
CL4 CQ4 0 10f
CL5 CQ5 0 10f
CL6 CQ6 0 10f
CL7 CQ7 0 10f

* powered state
.ic v(xcore.vdda)={vdd} v(xcore.xhdr.hg)=0 v(xcore.xhdr.xcontrol.lat)=0 v(xcore.xhdr.xcontrol.latb)={vdd} v(xcore.xhdr.xcontrol.f)={vdd} v(xcore.xhdr.xcontrol.dc)={vdd}
.ic v(xcore.xhdr.xcontrol.rep)={vdd} v(porb)={vdd} v(rdy)={vdd} v(xcore.xarr.xc0_0.q)=0 v(xcore.xarr.xc0_0.qb)={vdd} v(xcore.xarr.xc0_1.q)={vdd}
.ic v(xcore.xarr.xc0_1.qb)=0 v(xcore.xarr.xc0_2.q)=0 v(xcore.xarr.xc0_2.qb)={vdd} v(xcore.xarr.xc0_3.q)={vdd} v(xcore.xarr.xc0_3.qb)=0 v(xcore.xarr.xc0_4.q)=0
.ic v(xcore.xarr.xc0_4.qb)={vdd} v(xcore.xarr.xc0_5.q)={vdd} v(xcore.xarr.xc0_5.qb)=0 v(xcore.xarr.xc0_6.q)=0 v(xcore.xarr.xc0_6.qb)={vdd} v(xcore.xarr.xc0_7.q)={vdd}
.ic v(xcore.xarr.xc0_7.qb)=0 v(xcore.xarr.xc0_8.q)=0 v(xcore.xarr.xc0_8.qb)={vdd} v(xcore.xarr.xc0_9.q)={vdd} v(xcore.xarr.xc0_9.qb)=0 v(xcore.xarr.xc0_10.q)=0
.ic v(xcore.xarr.xc0_10.qb)={vdd} v(xcore.xarr.xc0_11.q)={vdd} v(xcore.xarr.xc0_11.qb)=0 v(xcore.xarr.xc0_12.q)=0 v(xcore.xarr.xc0_12.qb)={vdd} v(xcore.xarr.xc0_13.q)={vdd}
.ic v(xcore.xarr.xc0_13.qb)=0 v(xcore.xarr.xc0_14.q)=0 v(xcore.xarr.xc0_14.qb)={vdd} v(xcore.xarr.xc0_15.q)={vdd} v(xcore.xarr.xc0_15.qb)=0 v(xcore.xarr.xc1_0.q)={vdd}
.ic v(xcore.xarr.xc1_0.qb)=0 v(xcore.xarr.xc1_1.q)=0 v(xcore.xarr.xc1_1.qb)={vdd} v(xcore.xarr.xc1_2.q)={vdd} v(xcore.xarr.xc1_2.qb)=0 v(xcore.xarr.xc1_3.q)=0
.ic v(xcore.xarr.xc1_3.qb)={vdd} v(xcore.xarr.xc1_4.q)={vdd} v(xcore.xarr.xc1_4.qb)=0 v(xcore.xarr.xc1_5.q)=0 v(xcore.xarr.xc1_5.qb)={vdd} v(xcore.xarr.xc1_6.q)={vdd}
.ic v(xcore.xarr.xc1_6.qb)=0 v(xcore.xarr.xc1_7.q)=0 v(xcore.xarr.xc1_7.qb)={vdd} v(xcore.xarr.xc1_8.q)={vdd} v(xcore.xarr.xc1_8.qb)=0 v(xcore.xarr.xc1_9.q)=0
.ic v(xcore.xarr.xc1_9.qb)={vdd} v(xcore.xarr.xc1_10.q)={vdd} v(xcore.xarr.xc1_10.qb)=0 v(xcore.xarr.xc1_11.q)=0 v(xcore.xarr.xc1_11.qb)={vdd} v(xcore.xarr.xc1_12.q)={vdd}
.ic v(xcore.xarr.xc1_12.qb)=0 v(xcore.xarr.xc1_13.q)=0 v(xcore.xarr.xc1_13.qb)={vdd} v(xcore.xarr.xc1_14.q)={vdd} v(xcore.xarr.xc1_14.qb)=0 v(xcore.xarr.xc1_15.q)=0
.ic v(xcore.xarr.xc1_15.qb)={vdd} v(xcore.xarr.xc2_0.q)=0 v(xcore.xarr.xc2_0.qb)={vdd} v(xcore.xarr.xc2_1.q)={vdd} v(xcore.xarr.xc2_1.qb)=0 v(xcore.xarr.xc2_2.q)=0
.ic v(xcore.xarr.xc2_2.qb)={vdd} v(xcore.xarr.xc2_3.q)={vdd} v(xcore.xarr.xc2_3.qb)=0 v(xcore.xarr.xc2_4.q)=0 v(xcore.xarr.xc2_4.qb)={vdd} v(xcore.xarr.xc2_5.q)={vdd}
.ic v(xcore.xarr.xc2_5.qb)=0 v(xcore.xarr.xc2_6.q)=0 v(xcore.xarr.xc2_6.qb)={vdd} v(xcore.xarr.xc2_7.q)={vdd} v(xcore.xarr.xc2_7.qb)=0 v(xcore.xarr.xc2_8.q)=0
.ic v(xcore.xarr.xc2_8.qb)={vdd} v(xcore.xarr.xc2_9.q)={vdd} v(xcore.xarr.xc2_9.qb)=0 v(xcore.xarr.xc2_10.q)=0 v(xcore.xarr.xc2_10.qb)={vdd} v(xcore.xarr.xc2_11.q)={vdd}
.ic v(xcore.xarr.xc2_11.qb)=0 v(xcore.xarr.xc2_12.q)=0 v(xcore.xarr.xc2_12.qb)={vdd} v(xcore.xarr.xc2_13.q)={vdd} v(xcore.xarr.xc2_13.qb)=0 v(xcore.xarr.xc2_14.q)=0
.ic v(xcore.xarr.xc2_14.qb)={vdd} v(xcore.xarr.xc2_15.q)={vdd} v(xcore.xarr.xc2_15.qb)=0 v(xcore.xarr.xc3_0.q)={vdd} v(xcore.xarr.xc3_0.qb)=0 v(xcore.xarr.xc3_1.q)=0
.ic v(xcore.xarr.xc3_1.qb)={vdd} v(xcore.xarr.xc3_2.q)={vdd} v(xcore.xarr.xc3_2.qb)=0 v(xcore.xarr.xc3_3.q)=0 v(xcore.xarr.xc3_3.qb)={vdd} v(xcore.xarr.xc3_4.q)={vdd}
.ic v(xcore.xarr.xc3_4.qb)=0 v(xcore.xarr.xc3_5.q)=0 v(xcore.xarr.xc3_5.qb)={vdd} v(xcore.xarr.xc3_6.q)={vdd} v(xcore.xarr.xc3_6.qb)=0 v(xcore.xarr.xc3_7.q)=0
.ic v(xcore.xarr.xc3_7.qb)={vdd} v(xcore.xarr.xc3_8.q)={vdd} v(xcore.xarr.xc3_8.qb)=0 v(xcore.xarr.xc3_9.q)=0 v(xcore.xarr.xc3_9.qb)={vdd} v(xcore.xarr.xc3_10.q)={vdd}
.ic v(xcore.xarr.xc3_10.qb)=0 v(xcore.xarr.xc3_11.q)=0 v(xcore.xarr.xc3_11.qb)={vdd} v(xcore.xarr.xc3_12.q)={vdd} v(xcore.xarr.xc3_12.qb)=0 v(xcore.xarr.xc3_13.q)=0
.ic v(xcore.xarr.xc3_13.qb)={vdd} v(xcore.xarr.xc3_14.q)={vdd} v(xcore.xarr.xc3_14.qb)=0 v(xcore.xarr.xc3_15.q)=0 v(xcore.xarr.xc3_15.qb)={vdd} v(xcore.xarr.xc4_0.q)=0
.ic v(xcore.xarr.xc4_0.qb)={vdd} v(xcore.xarr.xc4_1.q)={vdd} v(xcore.xarr.xc4_1.qb)=0 v(xcore.xarr.xc4_2.q)=0 v(xcore.xarr.xc4_2.qb)={vdd} v(xcore.xarr.xc4_3.q)={vdd}
.ic v(xcore.xarr.xc4_3.qb)=0 v(xcore.xarr.xc4_4.q)=0 v(xcore.xarr.xc4_4.qb)={vdd} v(xcore.xarr.xc4_5.q)={vdd} v(xcore.xarr.xc4_5.qb)=0 v(xcore.xarr.xc4_6.q)=0
.ic v(xcore.xarr.xc4_6.qb)={vdd} v(xcore.xarr.xc4_7.q)={vdd} v(xcore.xarr.xc4_7.qb)=0 v(xcore.xarr.xc4_8.q)=0 v(xcore.xarr.xc4_8.qb)={vdd} v(xcore.xarr.xc4_9.q)={vdd}
.ic v(xcore.xarr.xc4_9.qb)=0 v(xcore.xarr.xc4_10.q)=0 v(xcore.xarr.xc4_10.qb)={vdd} v(xcore.xarr.xc4_11.q)={vdd} v(xcore.xarr.xc4_11.qb)=0 v(xcore.xarr.xc4_12.q)=0
.ic v(xcore.xarr.xc4_12.qb)={vdd} v(xcore.xarr.xc4_13.q)={vdd} v(xcore.xarr.xc4_13.qb)=0 v(xcore.xarr.xc4_14.q)=0 v(xcore.xarr.xc4_14.qb)={vdd} v(xcore.xarr.xc4_15.q)={vdd}
.ic v(xcore.xarr.xc4_15.qb)=0 v(xcore.xarr.xc5_0.q)={vdd} v(xcore.xarr.xc5_0.qb)=0 v(xcore.xarr.xc5_1.q)=0 v(xcore.xarr.xc5_1.qb)={vdd} v(xcore.xarr.xc5_2.q)={vdd}
.ic v(xcore.xarr.xc5_2.qb)=0 v(xcore.xarr.xc5_3.q)=0 v(xcore.xarr.xc5_3.qb)={vdd} v(xcore.xarr.xc5_4.q)={vdd} v(xcore.xarr.xc5_4.qb)=0 v(xcore.xarr.xc5_5.q)=0
.ic v(xcore.xarr.xc5_5.qb)={vdd} v(xcore.xarr.xc5_6.q)={vdd} v(xcore.xarr.xc5_6.qb)=0 v(xcore.xarr.xc5_7.q)=0 v(xcore.xarr.xc5_7.qb)={vdd} v(xcore.xarr.xc5_8.q)={vdd}
.ic v(xcore.xarr.xc5_8.qb)=0 v(xcore.xarr.xc5_9.q)=0 v(xcore.xarr.xc5_9.qb)={vdd} v(xcore.xarr.xc5_10.q)={vdd} v(xcore.xarr.xc5_10.qb)=0 v(xcore.xarr.xc5_11.q)=0
.ic v(xcore.xarr.xc5_11.qb)={vdd} v(xcore.xarr.xc5_12.q)={vdd} v(xcore.xarr.xc5_12.qb)=0 v(xcore.xarr.xc5_13.q)=0 v(xcore.xarr.xc5_13.qb)={vdd} v(xcore.xarr.xc5_14.q)={vdd}
.ic v(xcore.xarr.xc5_14.qb)=0 v(xcore.xarr.xc5_15.q)=0 v(xcore.xarr.xc5_15.qb)={vdd} v(xcore.xarr.xc6_0.q)=0 v(xcore.xarr.xc6_0.qb)={vdd} v(xcore.xarr.xc6_1.q)={vdd}
.ic v(xcore.xarr.xc6_1.qb)=0 v(xcore.xarr.xc6_2.q)=0 v(xcore.xarr.xc6_2.qb)={vdd} v(xcore.xarr.xc6_3.q)={vdd} v(xcore.xarr.xc6_3.qb)=0 v(xcore.xarr.xc6_4.q)=0
.ic v(xcore.xarr.xc6_4.qb)={vdd} v(xcore.xarr.xc6_5.q)={vdd} v(xcore.xarr.xc6_5.qb)=0 v(xcore.xarr.xc6_6.q)=0 v(xcore.xarr.xc6_6.qb)={vdd} v(xcore.xarr.xc6_7.q)={vdd}
.ic v(xcore.xarr.xc6_7.qb)=0 v(xcore.xarr.xc6_8.q)=0 v(xcore.xarr.xc6_8.qb)={vdd} v(xcore.xarr.xc6_9.q)={vdd} v(xcore.xarr.xc6_9.qb)=0 v(xcore.xarr.xc6_10.q)=0
.ic v(xcore.xarr.xc6_10.qb)={vdd} v(xcore.xarr.xc6_11.q)={vdd} v(xcore.xarr.xc6_11.qb)=0 v(xcore.xarr.xc6_12.q)=0 v(xcore.xarr.xc6_12.qb)={vdd} v(xcore.xarr.xc6_13.q)={vdd}
.ic v(xcore.xarr.xc6_13.qb)=0 v(xcore.xarr.xc6_14.q)=0 v(xcore.xarr.xc6_14.qb)={vdd} v(xcore.xarr.xc6_15.q)={vdd} v(xcore.xarr.xc6_15.qb)=0 v(xcore.xarr.xc7_0.q)={vdd}
.ic v(xcore.xarr.xc7_0.qb)=0 v(xcore.xarr.xc7_1.q)=0 v(xcore.xarr.xc7_1.qb)={vdd} v(xcore.xarr.xc7_2.q)={vdd} v(xcore.xarr.xc7_2.qb)=0 v(xcore.xarr.xc7_3.q)=0
.ic v(xcore.xarr.xc7_3.qb)={vdd} v(xcore.xarr.xc7_4.q)={vdd} v(xcore.xarr.xc7_4.qb)=0 v(xcore.xarr.xc7_5.q)=0 v(xcore.xarr.xc7_5.qb)={vdd} v(xcore.xarr.xc7_6.q)={vdd}
.ic v(xcore.xarr.xc7_6.qb)=0 v(xcore.xarr.xc7_7.q)=0 v(xcore.xarr.xc7_7.qb)={vdd} v(xcore.xarr.xc7_8.q)={vdd} v(xcore.xarr.xc7_8.qb)=0 v(xcore.xarr.xc7_9.q)=0
.ic v(xcore.xarr.xc7_9.qb)={vdd} v(xcore.xarr.xc7_10.q)={vdd} v(xcore.xarr.xc7_10.qb)=0 v(xcore.xarr.xc7_11.q)=0 v(xcore.xarr.xc7_11.qb)={vdd} v(xcore.xarr.xc7_12.q)={vdd}
.ic v(xcore.xarr.xc7_12.qb)=0 v(xcore.xarr.xc7_13.q)=0 v(xcore.xarr.xc7_13.qb)={vdd} v(xcore.xarr.xc7_14.q)={vdd} v(xcore.xarr.xc7_14.qb)=0 v(xcore.xarr.xc7_15.q)=0
.ic v(xcore.xarr.xc7_15.qb)={vdd} v(xcore.xarr.xc8_0.q)=0 v(xcore.xarr.xc8_0.qb)={vdd} v(xcore.xarr.xc8_1.q)={vdd} v(xcore.xarr.xc8_1.qb)=0 v(xcore.xarr.xc8_2.q)=0
.ic v(xcore.xarr.xc8_2.qb)={vdd} v(xcore.xarr.xc8_3.q)={vdd} v(xcore.xarr.xc8_3.qb)=0 v(xcore.xarr.xc8_4.q)=0 v(xcore.xarr.xc8_4.qb)={vdd} v(xcore.xarr.xc8_5.q)={vdd}
.ic v(xcore.xarr.xc8_5.qb)=0 v(xcore.xarr.xc8_6.q)=0 v(xcore.xarr.xc8_6.qb)={vdd} v(xcore.xarr.xc8_7.q)={vdd} v(xcore.xarr.xc8_7.qb)=0 v(xcore.xarr.xc8_8.q)=0
.ic v(xcore.xarr.xc8_8.qb)={vdd} v(xcore.xarr.xc8_9.q)={vdd} v(xcore.xarr.xc8_9.qb)=0 v(xcore.xarr.xc8_10.q)=0 v(xcore.xarr.xc8_10.qb)={vdd} v(xcore.xarr.xc8_11.q)={vdd}
.ic v(xcore.xarr.xc8_11.qb)=0 v(xcore.xarr.xc8_12.q)=0 v(xcore.xarr.xc8_12.qb)={vdd} v(xcore.xarr.xc8_13.q)={vdd} v(xcore.xarr.xc8_13.qb)=0 v(xcore.xarr.xc8_14.q)=0
.ic v(xcore.xarr.xc8_14.qb)={vdd} v(xcore.xarr.xc8_15.q)={vdd} v(xcore.xarr.xc8_15.qb)=0 v(xcore.xarr.xc9_0.q)={vdd} v(xcore.xarr.xc9_0.qb)=0 v(xcore.xarr.xc9_1.q)=0
.ic v(xcore.xarr.xc9_1.qb)={vdd} v(xcore.xarr.xc9_2.q)={vdd} v(xcore.xarr.xc9_2.qb)=0 v(xcore.xarr.xc9_3.q)=0 v(xcore.xarr.xc9_3.qb)={vdd} v(xcore.xarr.xc9_4.q)={vdd}
.ic v(xcore.xarr.xc9_4.qb)=0 v(xcore.xarr.xc9_5.q)=0 v(xcore.xarr.xc9_5.qb)={vdd} v(xcore.xarr.xc9_6.q)={vdd} v(xcore.xarr.xc9_6.qb)=0 v(xcore.xarr.xc9_7.q)=0
.ic v(xcore.xarr.xc9_7.qb)={vdd} v(xcore.xarr.xc9_8.q)={vdd} v(xcore.xarr.xc9_8.qb)=0 v(xcore.xarr.xc9_9.q)=0 v(xcore.xarr.xc9_9.qb)={vdd} v(xcore.xarr.xc9_10.q)={vdd}
.ic v(xcore.xarr.xc9_10.qb)=0 v(xcore.xarr.xc9_11.q)=0 v(xcore.xarr.xc9_11.qb)={vdd} v(xcore.xarr.xc9_12.q)={vdd} v(xcore.xarr.xc9_12.qb)=0 v(xcore.xarr.xc9_13.q)=0
.ic v(xcore.xarr.xc9_13.qb)={vdd} v(xcore.xarr.xc9_14.q)={vdd} v(xcore.xarr.xc9_14.qb)=0 v(xcore.xarr.xc9_15.q)=0 v(xcore.xarr.xc9_15.qb)={vdd} v(xcore.xarr.xc10_0.q)=0
.ic v(xcore.xarr.xc10_0.qb)={vdd} v(xcore.xarr.xc10_1.q)={vdd} v(xcore.xarr.xc10_1.qb)=0 v(xcore.xarr.xc10_2.q)=0 v(xcore.xarr.xc10_2.qb)={vdd} v(xcore.xarr.xc10_3.q)={vdd}
.ic v(xcore.xarr.xc10_3.qb)=0 v(xcore.xarr.xc10_4.q)=0 v(xcore.xarr.xc10_4.qb)={vdd} v(xcore.xarr.xc10_5.q)={vdd} v(xcore.xarr.xc10_5.qb)=0 v(xcore.xarr.xc10_6.q)=0
.ic v(xcore.xarr.xc10_6.qb)={vdd} v(xcore.xarr.xc10_7.q)={vdd} v(xcore.xarr.xc10_7.qb)=0 v(xcore.xarr.xc10_8.q)=0 v(xcore.xarr.xc10_8.qb)={vdd} v(xcore.xarr.xc10_9.q)={vdd}
.ic v(xcore.xarr.xc10_9.qb)=0 v(xcore.xarr.xc10_10.q)=0 v(xcore.xarr.xc10_10.qb)={vdd} v(xcore.xarr.xc10_11.q)={vdd} v(xcore.xarr.xc10_11.qb)=0 v(xcore.xarr.xc10_12.q)=0
.ic v(xcore.xarr.xc10_12.qb)={vdd} v(xcore.xarr.xc10_13.q)={vdd} v(xcore.xarr.xc10_13.qb)=0 v(xcore.xarr.xc10_14.q)=0 v(xcore.xarr.xc10_14.qb)={vdd} v(xcore.xarr.xc10_15.q)={vdd}
.ic v(xcore.xarr.xc10_15.qb)=0 v(xcore.xarr.xc11_0.q)={vdd} v(xcore.xarr.xc11_0.qb)=0 v(xcore.xarr.xc11_1.q)=0 v(xcore.xarr.xc11_1.qb)={vdd} v(xcore.xarr.xc11_2.q)={vdd}
.ic v(xcore.xarr.xc11_2.qb)=0 v(xcore.xarr.xc11_3.q)=0 v(xcore.xarr.xc11_3.qb)={vdd} v(xcore.xarr.xc11_4.q)={vdd} v(xcore.xarr.xc11_4.qb)=0 v(xcore.xarr.xc11_5.q)=0
.ic v(xcore.xarr.xc11_5.qb)={vdd} v(xcore.xarr.xc11_6.q)={vdd} v(xcore.xarr.xc11_6.qb)=0 v(xcore.xarr.xc11_7.q)=0 v(xcore.xarr.xc11_7.qb)={vdd} v(xcore.xarr.xc11_8.q)={vdd}
.ic v(xcore.xarr.xc11_8.qb)=0 v(xcore.xarr.xc11_9.q)=0 v(xcore.xarr.xc11_9.qb)={vdd} v(xcore.xarr.xc11_10.q)={vdd} v(xcore.xarr.xc11_10.qb)=0 v(xcore.xarr.xc11_11.q)=0
.ic v(xcore.xarr.xc11_11.qb)={vdd} v(xcore.xarr.xc11_12.q)={vdd} v(xcore.xarr.xc11_12.qb)=0 v(xcore.xarr.xc11_13.q)=0 v(xcore.xarr.xc11_13.qb)={vdd} v(xcore.xarr.xc11_14.q)={vdd}
.ic v(xcore.xarr.xc11_14.qb)=0 v(xcore.xarr.xc11_15.q)=0 v(xcore.xarr.xc11_15.qb)={vdd} v(xcore.xarr.xc12_0.q)=0 v(xcore.xarr.xc12_0.qb)={vdd} v(xcore.xarr.xc12_1.q)={vdd}
.ic v(xcore.xarr.xc12_1.qb)=0 v(xcore.xarr.xc12_2.q)=0 v(xcore.xarr.xc12_2.qb)={vdd} v(xcore.xarr.xc12_3.q)={vdd} v(xcore.xarr.xc12_3.qb)=0 v(xcore.xarr.xc12_4.q)=0
.ic v(xcore.xarr.xc12_4.qb)={vdd} v(xcore.xarr.xc12_5.q)={vdd} v(xcore.xarr.xc12_5.qb)=0 v(xcore.xarr.xc12_6.q)=0 v(xcore.xarr.xc12_6.qb)={vdd} v(xcore.xarr.xc12_7.q)={vdd}
.ic v(xcore.xarr.xc12_7.qb)=0 v(xcore.xarr.xc12_8.q)=0 v(xcore.xarr.xc12_8.qb)={vdd} v(xcore.xarr.xc12_9.q)={vdd} v(xcore.xarr.xc12_9.qb)=0 v(xcore.xarr.xc12_10.q)=0
.ic v(xcore.xarr.xc12_10.qb)={vdd} v(xcore.xarr.xc12_11.q)={vdd} v(xcore.xarr.xc12_11.qb)=0 v(xcore.xarr.xc12_12.q)=0 v(xcore.xarr.xc12_12.qb)={vdd} v(xcore.xarr.xc12_13.q)={vdd}
.ic v(xcore.xarr.xc12_13.qb)=0 v(xcore.xarr.xc12_14.q)=0 v(xcore.xarr.xc12_14.qb)={vdd} v(xcore.xarr.xc12_15.q)={vdd} v(xcore.xarr.xc12_15.qb)=0 v(xcore.xarr.xc13_0.q)={vdd}
.ic v(xcore.xarr.xc13_0.qb)=0 v(xcore.xarr.xc13_1.q)=0 v(xcore.xarr.xc13_1.qb)={vdd} v(xcore.xarr.xc13_2.q)={vdd} v(xcore.xarr.xc13_2.qb)=0 v(xcore.xarr.xc13_3.q)=0
.ic v(xcore.xarr.xc13_3.qb)={vdd} v(xcore.xarr.xc13_4.q)={vdd} v(xcore.xarr.xc13_4.qb)=0 v(xcore.xarr.xc13_5.q)=0 v(xcore.xarr.xc13_5.qb)={vdd} v(xcore.xarr.xc13_6.q)={vdd}
.ic v(xcore.xarr.xc13_6.qb)=0 v(xcore.xarr.xc13_7.q)=0 v(xcore.xarr.xc13_7.qb)={vdd} v(xcore.xarr.xc13_8.q)={vdd} v(xcore.xarr.xc13_8.qb)=0 v(xcore.xarr.xc13_9.q)=0
.ic v(xcore.xarr.xc13_9.qb)={vdd} v(xcore.xarr.xc13_10.q)={vdd} v(xcore.xarr.xc13_10.qb)=0 v(xcore.xarr.xc13_11.q)=0 v(xcore.xarr.xc13_11.qb)={vdd} v(xcore.xarr.xc13_12.q)={vdd}
.ic v(xcore.xarr.xc13_12.qb)=0 v(xcore.xarr.xc13_13.q)=0 v(xcore.xarr.xc13_13.qb)={vdd} v(xcore.xarr.xc13_14.q)={vdd} v(xcore.xarr.xc13_14.qb)=0 v(xcore.xarr.xc13_15.q)=0
.ic v(xcore.xarr.xc13_15.qb)={vdd} v(xcore.xarr.xc14_0.q)=0 v(xcore.xarr.xc14_0.qb)={vdd} v(xcore.xarr.xc14_1.q)={vdd} v(xcore.xarr.xc14_1.qb)=0 v(xcore.xarr.xc14_2.q)=0
.ic v(xcore.xarr.xc14_2.qb)={vdd} v(xcore.xarr.xc14_3.q)={vdd} v(xcore.xarr.xc14_3.qb)=0 v(xcore.xarr.xc14_4.q)=0 v(xcore.xarr.xc14_4.qb)={vdd} v(xcore.xarr.xc14_5.q)={vdd}
.ic v(xcore.xarr.xc14_5.qb)=0 v(xcore.xarr.xc14_6.q)=0 v(xcore.xarr.xc14_6.qb)={vdd} v(xcore.xarr.xc14_7.q)={vdd} v(xcore.xarr.xc14_7.qb)=0 v(xcore.xarr.xc14_8.q)=0
.ic v(xcore.xarr.xc14_8.qb)={vdd} v(xcore.xarr.xc14_9.q)={vdd} v(xcore.xarr.xc14_9.qb)=0 v(xcore.xarr.xc14_10.q)=0 v(xcore.xarr.xc14_10.qb)={vdd} v(xcore.xarr.xc14_11.q)={vdd}
.ic v(xcore.xarr.xc14_11.qb)=0 v(xcore.xarr.xc14_12.q)=0 v(xcore.xarr.xc14_12.qb)={vdd} v(xcore.xarr.xc14_13.q)={vdd} v(xcore.xarr.xc14_13.qb)=0 v(xcore.xarr.xc14_14.q)=0
.ic v(xcore.xarr.xc14_14.qb)={vdd} v(xcore.xarr.xc14_15.q)={vdd} v(xcore.xarr.xc14_15.qb)=0 v(xcore.xarr.xc15_0.q)={vdd} v(xcore.xarr.xc15_0.qb)=0 v(xcore.xarr.xc15_1.q)=0
.ic v(xcore.xarr.xc15_1.qb)={vdd} v(xcore.xarr.xc15_2.q)={vdd} v(xcore.xarr.xc15_2.qb)=0 v(xcore.xarr.xc15_3.q)=0 v(xcore.xarr.xc15_3.qb)={vdd} v(xcore.xarr.xc15_4.q)={vdd}
.ic v(xcore.xarr.xc15_4.qb)=0 v(xcore.xarr.xc15_5.q)=0 v(xcore.xarr.xc15_5.qb)={vdd} v(xcore.xarr.xc15_6.q)={vdd} v(xcore.xarr.xc15_6.qb)=0 v(xcore.xarr.xc15_7.q)=0
.ic v(xcore.xarr.xc15_7.qb)={vdd} v(xcore.xarr.xc15_8.q)={vdd} v(xcore.xarr.xc15_8.qb)=0 v(xcore.xarr.xc15_9.q)=0 v(xcore.xarr.xc15_9.qb)={vdd} v(xcore.xarr.xc15_10.q)={vdd}
.ic v(xcore.xarr.xc15_10.qb)=0 v(xcore.xarr.xc15_11.q)=0 v(xcore.xarr.xc15_11.qb)={vdd} v(xcore.xarr.xc15_12.q)={vdd} v(xcore.xarr.xc15_12.qb)=0 v(xcore.xarr.xc15_13.q)=0
.ic v(xcore.xarr.xc15_13.qb)={vdd} v(xcore.xarr.xc15_14.q)={vdd} v(xcore.xarr.xc15_14.qb)=0 v(xcore.xarr.xc15_15.q)=0 v(xcore.xarr.xc15_15.qb)={vdd}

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

.save v(vdd) i(vsup) i(vtst) v(xcore.sae) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(clk) v(xcore.vdda) v(rdy)

.control
tran 20p 700.0n 0 10n
wrdata powered.txt v(vdd) v(xcore.vdda) v(rdy)
meas tran supply_avg avg i(vsup) from=40.0n to=680.0n
meas tran vdd_avg avg v(vdd) from=40.0n to=680.0n
let power_uw = -1e6 * supply_avg * vdd_avg
echo "power_uw = $&power_uw"
meas tran tester_avg avg i(vtst) from=40.0n to=680.0n
let tester_uw = -1e6 * tester_avg * vdd_avg
echo "tester_uw = $&tester_uw"
* bitline swing when SAE fires, on the first read of each column
meas tran tsae0 when v(xcore.sae)=0.9 rise=1 from=40.0n
meas tran tsae1 when v(xcore.sae)=0.9 rise=2 from=40.0n
meas tran bl0 find v(xcore.bl0) at=$&tsae0
meas tran blb0 find v(xcore.blb0) at=$&tsae0
meas tran bl1 find v(xcore.bl1) at=$&tsae1
meas tran blb1 find v(xcore.blb1) at=$&tsae1
let low0 = min(bl0, blb0)
let low1 = min(bl1, blb1)
let swing = vdd_avg - min(low0, low1)
echo "bl_swing_v = $&swing"
.endc
.end
