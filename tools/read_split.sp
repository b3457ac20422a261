Eismark read supply split by block: reads from a powered state
* Typed out by tools/read_split.py, do not edit by hand
.options klu
.options method=gear

* board supply, settled
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* pins from the tester, each through a kit buffer
VCLK CLK_T 0 PWL(
+ 0.000n 0 40.000n 0 40.100n {vdd} 50.000n {vdd} 50.100n 0 60.000n 0 60.100n {vdd} 70.000n {vdd}
+ 70.100n 0 80.000n 0 80.100n {vdd} 90.000n {vdd} 90.100n 0 100.000n 0 100.100n {vdd} 110.000n {vdd}
+ 110.100n 0
+ )
XTCLK CLK_T 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
VCEN CEN_T 0 PWL(
+ 0.000n 0 30.000n 0 30.100n {vdd} 110.000n {vdd} 110.100n 0
+ )
XTCEN CEN_T 0 0 VDD VDD CEN sky130_fd_sc_hd__buf_2
VCWE CWE_T 0 PWL(
+ 0.000n 0
+ )
XTCWE CWE_T 0 0 VDD VDD CWE sky130_fd_sc_hd__buf_2
VCA0 CA0_T 0 PWL(
+ 0.000n 0 50.000n 0 50.100n {vdd} 70.000n {vdd} 70.100n 0 90.000n 0 90.100n {vdd}
+ )
XTCA0 CA0_T 0 0 VDD VDD CA0 sky130_fd_sc_hd__buf_2
VCA1 CA1_T 0 PWL(
+ 0.000n 0 70.000n 0 70.100n {vdd}
+ )
XTCA1 CA1_T 0 0 VDD VDD CA1 sky130_fd_sc_hd__buf_2
VCA2 CA2_T 0 PWL(
+ 0.000n 0
+ )
XTCA2 CA2_T 0 0 VDD VDD CA2 sky130_fd_sc_hd__buf_2
VCA3 CA3_T 0 PWL(
+ 0.000n 0
+ )
XTCA3 CA3_T 0 0 VDD VDD CA3 sky130_fd_sc_hd__buf_2
VCA4 CA4_T 0 PWL(
+ 0.000n 0
+ )
XTCA4 CA4_T 0 0 VDD VDD CA4 sky130_fd_sc_hd__buf_2
VD0 D0_T 0 PWL(
+ 0.000n 0
+ )
XTD0 D0_T 0 0 VDD VDD D0 sky130_fd_sc_hd__buf_2
VD1 D1_T 0 PWL(
+ 0.000n 0
+ )
XTD1 D1_T 0 0 VDD VDD D1 sky130_fd_sc_hd__buf_2
VD2 D2_T 0 PWL(
+ 0.000n 0
+ )
XTD2 D2_T 0 0 VDD VDD D2 sky130_fd_sc_hd__buf_2
VD3 D3_T 0 PWL(
+ 0.000n 0
+ )
XTD3 D3_T 0 0 VDD VDD D3 sky130_fd_sc_hd__buf_2
VD4 D4_T 0 PWL(
+ 0.000n 0
+ )
XTD4 D4_T 0 0 VDD VDD D4 sky130_fd_sc_hd__buf_2
VD5 D5_T 0 PWL(
+ 0.000n 0
+ )
XTD5 D5_T 0 0 VDD VDD D5 sky130_fd_sc_hd__buf_2
VD6 D6_T 0 PWL(
+ 0.000n 0
+ )
XTD6 D6_T 0 0 VDD VDD D6 sky130_fd_sc_hd__buf_2
VD7 D7_T 0 PWL(
+ 0.000n 0
+ )
XTD7 D7_T 0 0 VDD VDD D7 sky130_fd_sc_hd__buf_2

.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/rowdec.spice
.include $ROOT/cells/colmux.spice
.include $ROOT/cells/senseamp.spice
.include $ROOT/cells/wdriver.spice
.include $ROOT/cells/ctrl.spice
.subckt ctrl_probed CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7
+ RBL PORB RDY RA0 RA1 RA2 RA3 SEL0 SEL1 WSEL0 WSEL1 PCB BLDIS WLEN RWLEN SAE WEN
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 VDD VSS

* clock and power-up inputs
XBCK CLK VSS VSS VDD_CLK VDD_CLK CK sky130_fd_sc_hd__clkbuf_1  ; two clock gates and 10 fF of wire
XBRDY RDY VSS VSS VDD_PWR VDD_PWR RDYI sky130_fd_sc_hd__buf_2
XIDS RDYI VSS VSS VDD_PWR VDD_PWR RDYB sky130_fd_sc_hd__inv_1
XBDS RDYB VSS VSS VDD_PWR VDD_PWR BLDIS sky130_fd_sc_hd__buf_8

* access registers
* Clocked only while an access is requested or still in progress, so idle cycles cost no
* register clock power. They are reset while RDY is low, so a clock parked high during
* power-up wakes no access.
XAG CEN ACT VSS VSS VDD_CLK VDD_CLK AGATE sky130_fd_sc_hd__or2_1
XACG CK AGATE VSS VSS VDD_CLK VDD_CLK ACK sky130_fd_sc_hd__dlclkp_1
XFEN ACK CEN RDYI VSS VSS VDD_REG VDD_REG ACT sky130_fd_sc_hd__dfrtp_1
XFWE ACK CWE RDYI VSS VSS VDD_REG VDD_REG WRQ sky130_fd_sc_hd__dfrtp_1
XFA0 ACK CA0 RDYI VSS VSS VDD_REG VDD_REG CAQ0 sky130_fd_sc_hd__dfrtp_1
XFA1 ACK CA1 RDYI VSS VSS VDD_REG VDD_REG CAQ1 sky130_fd_sc_hd__dfrtp_1
XFA2 ACK CA2 RDYI VSS VSS VDD_REG VDD_REG CAQ2 sky130_fd_sc_hd__dfrtp_1
XFA3 ACK CA3 RDYI VSS VSS VDD_REG VDD_REG CAQ3 sky130_fd_sc_hd__dfrtp_1
XFA4 ACK CA4 RDYI VSS VSS VDD_REG VDD_REG CAQ4 sky130_fd_sc_hd__dfrtp_1
XBA1 CAQ1 VSS VSS VDD_REG VDD_REG RA0 sky130_fd_sc_hd__buf_2
XBA2 CAQ2 VSS VSS VDD_REG VDD_REG RA1 sky130_fd_sc_hd__buf_2
XBA3 CAQ3 VSS VSS VDD_REG VDD_REG RA2 sky130_fd_sc_hd__buf_2
XBA4 CAQ4 VSS VSS VDD_REG VDD_REG RA3 sky130_fd_sc_hd__buf_2

* write data registers
* Clocked through a clock gate on writes only, to keep reads cheap.
XWG CEN CWE VSS VSS VDD_CLK VDD_CLK WGATE sky130_fd_sc_hd__and2_1
XCG CK WGATE VSS VSS VDD_CLK VDD_CLK WCK sky130_fd_sc_hd__dlclkp_1
XFD0 WCK D0 VSS VSS VDD_REG VDD_REG WD0 sky130_fd_sc_hd__dfxtp_1
XFD1 WCK D1 VSS VSS VDD_REG VDD_REG WD1 sky130_fd_sc_hd__dfxtp_1
XFD2 WCK D2 VSS VSS VDD_REG VDD_REG WD2 sky130_fd_sc_hd__dfxtp_1
XFD3 WCK D3 VSS VSS VDD_REG VDD_REG WD3 sky130_fd_sc_hd__dfxtp_1
XFD4 WCK D4 VSS VSS VDD_REG VDD_REG WD4 sky130_fd_sc_hd__dfxtp_1
XFD5 WCK D5 VSS VSS VDD_REG VDD_REG WD5 sky130_fd_sc_hd__dfxtp_1
XFD6 WCK D6 VSS VSS VDD_REG VDD_REG WD6 sky130_fd_sc_hd__dfxtp_1
XFD7 WCK D7 VSS VSS VDD_REG VDD_REG WD7 sky130_fd_sc_hd__dfxtp_1

* access phase, high while CLK is high in an access cycle
* The phase starts from a delayed copy of ACK. Taken straight from ACK it rose before the
* registers had switched, so in back-to-back accesses the selects and wordline enable
* decoded the previous address for a moment and wrote into the other column at ss_cold.
XACD ACK VSS VSS VDD_ACC VDD_ACC ACKD sky130_fd_sc_hd__clkdlybuf4s50_1  ; longer than flop clock to Q plus the address buffer
XACC ACT ACKD VSS VSS VDD_ACC VDD_ACC ACCX sky130_fd_sc_hd__and2_1
XBACC ACCX VSS VSS VDD_ACC VDD_ACC ACC sky130_fd_sc_hd__buf_2
XIACC ACC VSS VSS VDD_ACC VDD_ACC ACCB sky130_fd_sc_hd__inv_1
XIA0 CAQ0 VSS VSS VDD_ACC VDD_ACC CAQB0 sky130_fd_sc_hd__inv_1

* precharge, off during an access and while RDY is low
XPC RDYI ACCB VSS VSS VDD_PCB VDD_PCB PCBX sky130_fd_sc_hd__nand2_1
XBPC PCBX VSS VSS VDD_PCB VDD_PCB PCB sky130_fd_sc_hd__buf_2  ; 72 minimum precharge gates and 15 fF of wire, off well before the wordline rises

* replica wordline enable
* Matched to the WLEN gate, so RWL rises with the data wordline. It stays high until CLK falls,
* so the replica cells hold RBL at ground and a clock parked high can never reopen the wordline.
XRWE ACCB WRQ VSS VSS VDD_RWL VDD_RWL RWLEN sky130_fd_sc_hd__nor2_1  ; one half-scale enable input, an eighth of the WLEN load
XRWC ACCB WRQ VSS VSS VDD_REP VDD_REP RDEN sky130_fd_sc_hd__nor2_1  ; copy for the local loads, which delayed RWL by 30 ps

* end of a read, in order
* RBL is precharged only once RWL has fallen, and SAE cleared only once RBL is back up, so the
* precharge never fights the replica cells and the SAE clear never fights the RBL pull-up. Both
* fights together cost about 30 uW at tt when they came straight from RWLEN.
XRD1 RDEN VSS VSS VDD_REP VDD_REP RWLD1 sky130_fd_sc_hd__clkdlybuf4s50_1  ; longer than the row decoder's RWL fall
XRD2 RWLD1 VSS VSS VDD_REP VDD_REP RWLD2 sky130_fd_sc_hd__clkdlybuf4s25_1  ; longer than the RBL restore
XRPG RDEN RWLD1 VSS VSS VDD_REP VDD_REP RPCB sky130_fd_sc_hd__or2_1
XRDB RDEN RWLD2 VSS VSS VDD_REP VDD_REP DETB sky130_fd_sc_hd__nor2_1

* replica bitline precharge
* On whenever no read is under way, also while RDY is low, so RBL never floats and the
* detector stays off outside a read.
XPRBL RBL RPCB VDD_REP VDD_REP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl RBL VSS 5f  ; wire from the array edge to the detector

* replica detector and sense enable driver
* Every gate between RBL and SAE lets the data bitlines fall about 0.1 V further at tt, so RBL
* drives the SAE pull-up itself. It conducts once RBL is a threshold below VDD.
XDP SAE RBL VDD_SAE VDD_SAE sky130_fd_pr__pfet_01v8 w=11.0 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  ; eight sense amplifiers and 15 fF of wire
XDN1 SAE DETB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; clears SAE after a read
XDN2 SAE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds SAE low until RBL falls

* wordline cut
* A lightly loaded copy of the SAE driver, so the cut starts about 40 ps before SAE and the
* bitlines stop higher. The wordline still falls well after SAE, since four gates follow WLEN.
XDPC CUT RBL VDD_SAE VDD_SAE sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; one WLEN gate input, rises faster than SAE
XDNC1 CUT DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNC2 CUT RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch enable
* Two inverters after SAE, so the latches open about 0.24 ns after SAE at ss_cold, once the
* sense amplifiers have resolved (SO and SOB part 0.1 ns after SAE). With a small split both
* SO and SOB rise for a moment as the latch pulls down; an enable that came with SAE let both
* through and left CQ at its old value at ss_cold.
XDSL1 SAE VSS VSS VDD_LAT VDD_LAT SAELB sky130_fd_sc_hd__clkinv_1  ; one clkinv_2 input, a light load on SAE
XDSL2 SAELB VSS VSS VDD_LAT VDD_LAT SAEL sky130_fd_sc_hd__clkinv_2  ; drives the sixteen latch gate inputs beside it

* wordline enable, cut once the replica has tripped
XWLE ACCB CUT VSS VSS VDD_WLEN VDD_WLEN WLEN sky130_fd_sc_hd__nor2_4  ; drives the four enable inputs of the row decoder

* column selects
* Dropped once SAE fires, so the data lines stop following the bitlines down.
XISA SAE VSS VSS VDD_SEL VDD_SEL SAEB sky130_fd_sc_hd__inv_1
XSL0 ACC CAQB0 SAEB VSS VSS VDD_SEL VDD_SEL SEL0X sky130_fd_sc_hd__nand3_1
XSL1 ACC CAQ0 SAEB VSS VSS VDD_SEL VDD_SEL SEL1X sky130_fd_sc_hd__nand3_1
XBS0 SEL0X VSS VSS VDD_SEL VDD_SEL SEL0 sky130_fd_sc_hd__buf_4
XBS1 SEL1X VSS VSS VDD_SEL VDD_SEL SEL1 sky130_fd_sc_hd__buf_4

* write pulse, for the whole high half of CLK
XWE ACC WRQ VSS VSS VDD_WR VDD_WR WENX sky130_fd_sc_hd__and2_1
XBWE WENX VSS VSS VDD_WR VDD_WR WEN sky130_fd_sc_hd__buf_4
XWS0 ACC WRQ CAQB0 VSS VSS VDD_WR VDD_WR WSEL0X sky130_fd_sc_hd__and3_1
XWS1 ACC WRQ CAQ0 VSS VSS VDD_WR VDD_WR WSEL1X sky130_fd_sc_hd__and3_1
XBW0 WSEL0X VSS VSS VDD_WR VDD_WR WSEL0 sky130_fd_sc_hd__buf_4
XBW1 WSEL1X VSS VSS VDD_WR VDD_WR WSEL1 sky130_fd_sc_hd__buf_4

* output latches
* Set by SO and cleared by SOB while SAEL, a delayed SAE, is high. The sense amplifier
* follows the data lines while SAE is low, so the gates keep a write or a precharge from
* reaching CQ. CQ is taken from QB through one inverter: a read that sets the latch waits
* for QB and the inverter, two stages fewer than QL through a buffer, and one that
* clears it for QL, QB and the inverter, as many stages as before.
XGS0 SO0 SAEL VSS VSS VDD_LAT VDD_LAT SOG0 sky130_fd_sc_hd__and2_1
XGR0 SOB0 SAEL VSS VSS VDD_LAT VDD_LAT SOBG0 sky130_fd_sc_hd__and2_1
XGS1 SO1 SAEL VSS VSS VDD_LAT VDD_LAT SOG1 sky130_fd_sc_hd__and2_1
XGR1 SOB1 SAEL VSS VSS VDD_LAT VDD_LAT SOBG1 sky130_fd_sc_hd__and2_1
XGS2 SO2 SAEL VSS VSS VDD_LAT VDD_LAT SOG2 sky130_fd_sc_hd__and2_1
XGR2 SOB2 SAEL VSS VSS VDD_LAT VDD_LAT SOBG2 sky130_fd_sc_hd__and2_1
XGS3 SO3 SAEL VSS VSS VDD_LAT VDD_LAT SOG3 sky130_fd_sc_hd__and2_1
XGR3 SOB3 SAEL VSS VSS VDD_LAT VDD_LAT SOBG3 sky130_fd_sc_hd__and2_1
XGS4 SO4 SAEL VSS VSS VDD_LAT VDD_LAT SOG4 sky130_fd_sc_hd__and2_1
XGR4 SOB4 SAEL VSS VSS VDD_LAT VDD_LAT SOBG4 sky130_fd_sc_hd__and2_1
XGS5 SO5 SAEL VSS VSS VDD_LAT VDD_LAT SOG5 sky130_fd_sc_hd__and2_1
XGR5 SOB5 SAEL VSS VSS VDD_LAT VDD_LAT SOBG5 sky130_fd_sc_hd__and2_1
XGS6 SO6 SAEL VSS VSS VDD_LAT VDD_LAT SOG6 sky130_fd_sc_hd__and2_1
XGR6 SOB6 SAEL VSS VSS VDD_LAT VDD_LAT SOBG6 sky130_fd_sc_hd__and2_1
XGS7 SO7 SAEL VSS VSS VDD_LAT VDD_LAT SOG7 sky130_fd_sc_hd__and2_1
XGR7 SOB7 SAEL VSS VSS VDD_LAT VDD_LAT SOBG7 sky130_fd_sc_hd__and2_1
XLA0 SOBG0 QB0 VSS VSS VDD_LAT VDD_LAT QL0 sky130_fd_sc_hd__nor2_1
XLB0 SOG0 QL0 VSS VSS VDD_LAT VDD_LAT QB0 sky130_fd_sc_hd__nor2_1
XLA1 SOBG1 QB1 VSS VSS VDD_LAT VDD_LAT QL1 sky130_fd_sc_hd__nor2_1
XLB1 SOG1 QL1 VSS VSS VDD_LAT VDD_LAT QB1 sky130_fd_sc_hd__nor2_1
XLA2 SOBG2 QB2 VSS VSS VDD_LAT VDD_LAT QL2 sky130_fd_sc_hd__nor2_1
XLB2 SOG2 QL2 VSS VSS VDD_LAT VDD_LAT QB2 sky130_fd_sc_hd__nor2_1
XLA3 SOBG3 QB3 VSS VSS VDD_LAT VDD_LAT QL3 sky130_fd_sc_hd__nor2_1
XLB3 SOG3 QL3 VSS VSS VDD_LAT VDD_LAT QB3 sky130_fd_sc_hd__nor2_1
XLA4 SOBG4 QB4 VSS VSS VDD_LAT VDD_LAT QL4 sky130_fd_sc_hd__nor2_1
XLB4 SOG4 QL4 VSS VSS VDD_LAT VDD_LAT QB4 sky130_fd_sc_hd__nor2_1
XLA5 SOBG5 QB5 VSS VSS VDD_LAT VDD_LAT QL5 sky130_fd_sc_hd__nor2_1
XLB5 SOG5 QL5 VSS VSS VDD_LAT VDD_LAT QB5 sky130_fd_sc_hd__nor2_1
XLA6 SOBG6 QB6 VSS VSS VDD_LAT VDD_LAT QL6 sky130_fd_sc_hd__nor2_1
XLB6 SOG6 QL6 VSS VSS VDD_LAT VDD_LAT QB6 sky130_fd_sc_hd__nor2_1
XLA7 SOBG7 QB7 VSS VSS VDD_LAT VDD_LAT QL7 sky130_fd_sc_hd__nor2_1
XLB7 SOG7 QL7 VSS VSS VDD_LAT VDD_LAT QB7 sky130_fd_sc_hd__nor2_1
XQ0 QB0 VSS VSS VDD_OUT VDD_OUT CQ0 sky130_fd_sc_hd__inv_2  ; two fingers for the sequencer's input gate and about 10 fF of wire
XQ1 QB1 VSS VSS VDD_OUT VDD_OUT CQ1 sky130_fd_sc_hd__inv_2
XQ2 QB2 VSS VSS VDD_OUT VDD_OUT CQ2 sky130_fd_sc_hd__inv_2
XQ3 QB3 VSS VSS VDD_OUT VDD_OUT CQ3 sky130_fd_sc_hd__inv_2
XQ4 QB4 VSS VSS VDD_OUT VDD_OUT CQ4 sky130_fd_sc_hd__inv_2
XQ5 QB5 VSS VSS VDD_OUT VDD_OUT CQ5 sky130_fd_sc_hd__inv_2
XQ6 QB6 VSS VSS VDD_OUT VDD_OUT CQ6 sky130_fd_sc_hd__inv_2
XQ7 QB7 VSS VSS VDD_OUT VDD_OUT CQ7 sky130_fd_sc_hd__inv_2

* wire loads, about 100 um of metal across eight columns
Cpcb PCB VSS 15f
Cbld BLDIS VSS 15f
Csae SAE VSS 15f
Cwen WEN VSS 15f
Csl0 SEL0 VSS 15f
Csl1 SEL1 VSS 15f
Cws0 WSEL0 VSS 15f
Cws1 WSEL1 VSS 15f
Cck CK VSS 10f
VPCLK VDD VDD_CLK 0
VPPWR VDD VDD_PWR 0
VPREG VDD VDD_REG 0
VPACC VDD VDD_ACC 0
VPPCB VDD VDD_PCB 0
VPRWL VDD VDD_RWL 0
VPREP VDD VDD_REP 0
VPSAE VDD VDD_SAE 0
VPLAT VDD VDD_LAT 0
VPWLEN VDD VDD_WLEN 0
VPSEL VDD VDD_SEL 0
VPWR VDD VDD_WR 0
VPOUT VDD VDD_OUT 0
.ends ctrl_probed

.subckt rowdec_probed RA0 RA1 RA2 RA3 WLEN RWLEN FLUSH RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* address complements
Xia0 RA0 RAB0 VDD_ADR VSS rowdec_inv
Xia1 RA1 RAB1 VDD_ADR VSS rowdec_inv
Xia2 RA2 RAB2 VDD_ADR VSS rowdec_inv
Xia3 RA3 RAB3 VDD_ADR VSS rowdec_inv

* low predecoders, active low
Xpl0 RAB1 RAB0 PLB0 VDD_ADR VSS rowdec_nand2
Xpl1 RAB1 RA0 PLB1 VDD_ADR VSS rowdec_nand2
Xpl2 RA1 RAB0 PLB2 VDD_ADR VSS rowdec_nand2
Xpl3 RA1 RA0 PLB3 VDD_ADR VSS rowdec_nand2

* high predecoders with the enable, active low
Xgrp0 RAB3 RAB2 WLEN PHB0 VDD_EN VSS rowdec_group
Xgrp1 RAB3 RA2 WLEN PHB1 VDD_EN VSS rowdec_group
Xgrp2 RA3 RAB2 WLEN PHB2 VDD_EN VSS rowdec_group
Xgrp3 RA3 RA2 WLEN PHB3 VDD_EN VSS rowdec_group

* row NORs and drivers
Xnor0 PLB0 PHB0 SEL0 VDD_EN VSS rowdec_nor2
Xdrv0 SEL0 FLUSH WL0 RET VDD_DRV VSS rowdec_driver
Xnor1 PLB1 PHB0 SEL1 VDD_EN VSS rowdec_nor2
Xdrv1 SEL1 FLUSH WL1 RET VDD_DRV VSS rowdec_driver
Xnor2 PLB2 PHB0 SEL2 VDD_EN VSS rowdec_nor2
Xdrv2 SEL2 FLUSH WL2 RET VDD_DRV VSS rowdec_driver
Xnor3 PLB3 PHB0 SEL3 VDD_EN VSS rowdec_nor2
Xdrv3 SEL3 FLUSH WL3 RET VDD_DRV VSS rowdec_driver
Xnor4 PLB0 PHB1 SEL4 VDD_EN VSS rowdec_nor2
Xdrv4 SEL4 FLUSH WL4 RET VDD_DRV VSS rowdec_driver
Xnor5 PLB1 PHB1 SEL5 VDD_EN VSS rowdec_nor2
Xdrv5 SEL5 FLUSH WL5 RET VDD_DRV VSS rowdec_driver
Xnor6 PLB2 PHB1 SEL6 VDD_EN VSS rowdec_nor2
Xdrv6 SEL6 FLUSH WL6 RET VDD_DRV VSS rowdec_driver
Xnor7 PLB3 PHB1 SEL7 VDD_EN VSS rowdec_nor2
Xdrv7 SEL7 FLUSH WL7 RET VDD_DRV VSS rowdec_driver
Xnor8 PLB0 PHB2 SEL8 VDD_EN VSS rowdec_nor2
Xdrv8 SEL8 FLUSH WL8 RET VDD_DRV VSS rowdec_driver
Xnor9 PLB1 PHB2 SEL9 VDD_EN VSS rowdec_nor2
Xdrv9 SEL9 FLUSH WL9 RET VDD_DRV VSS rowdec_driver
Xnor10 PLB2 PHB2 SEL10 VDD_EN VSS rowdec_nor2
Xdrv10 SEL10 FLUSH WL10 RET VDD_DRV VSS rowdec_driver
Xnor11 PLB3 PHB2 SEL11 VDD_EN VSS rowdec_nor2
Xdrv11 SEL11 FLUSH WL11 RET VDD_DRV VSS rowdec_driver
Xnor12 PLB0 PHB3 SEL12 VDD_EN VSS rowdec_nor2
Xdrv12 SEL12 FLUSH WL12 RET VDD_DRV VSS rowdec_driver
Xnor13 PLB1 PHB3 SEL13 VDD_EN VSS rowdec_nor2
Xdrv13 SEL13 FLUSH WL13 RET VDD_DRV VSS rowdec_driver
Xnor14 PLB2 PHB3 SEL14 VDD_EN VSS rowdec_nor2
Xdrv14 SEL14 FLUSH WL14 RET VDD_DRV VSS rowdec_driver
Xnor15 PLB3 PHB3 SEL15 VDD_EN VSS rowdec_nor2
Xdrv15 SEL15 FLUSH WL15 RET VDD_DRV VSS rowdec_driver

* replica wordline, the same stages as a data row at half scale
Xrgrp RWLEN RWLENB VDD_REP VSS rowdec_group_replica
Xrnor VSS RWLENB RSEL VDD_REP VSS rowdec_nor2_replica
Xrfan0 VDD_REP RWLENB RFAN0 VDD_REP VSS rowdec_nor2_replica
Xrfan1 VDD_REP RWLENB RFAN1 VDD_REP VSS rowdec_nor2_replica
Xrfan2 VDD_REP RWLENB RFAN2 VDD_REP VSS rowdec_nor2_replica
Xrdrv RSEL RWL VDD_REP VSS rowdec_driver_replica

* replica wordline load
* A data wordline inverts the channels of the access devices on its 0 nodes and only overlaps
* those on its 1 nodes, and the replica cells all hold 0, so the load gate sits on VSS first.
XRL0 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRL1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRL2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRL3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRL4 VDD RWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78

* wordline return
* When FLUSH falls before RDY, all sixteen wordlines discharge through the limiter, about
* 1.3 pF in 3 us, so the access devices' channel charge drains to the grounded bitlines
* and not into the cells. The footer takes over once RDY is high, so an accessed wordline
* falls in under 0.1 ns.
XFOOT RET RDY VSS VSS sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; wide, since every idle wordline follows RET as a read ends
XLIM RET VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a quarter of the diode, about 0.75 uA

* limiter bias, off once RDY is high
XBSW NR RDY VDD_BIAS VDD_BIAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR NR VB VSS sky130_fd_pr__res_high_po w=0.35 l=460  ; about 400 kohm, 3 uA into the diode
XBD VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2.0 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; long, so the mirror holds as RET falls; four limiters wide

* wire loads, about 50 um of metal each
Cpl0 PLB0 VSS 7f
Cph0 PHB0 VSS 7f
Cpl1 PLB1 VSS 7f
Cph1 PHB1 VSS 7f
Cpl2 PLB2 VSS 7f
Cph2 PHB2 VSS 7f
Cpl3 PLB3 VSS 7f
Cph3 PHB3 VSS 7f
Cren RWLENB VSS 3.5f
Cfl FLUSH VSS 7f
Cret RET VSS 7f
VPADR VDD VDD_ADR 0
VPEN VDD VDD_EN 0
VPDRV VDD VDD_DRV 0
VPREP VDD VDD_REP 0
VPBIAS VDD VDD_BIAS 0
.ends rowdec_probed

* core with supply probes, from cells/eismark_core.spice
* Eismark analog core: header, array, row decoder, column periphery and control
.subckt eismark_core CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 PORB RDY VDD VSS

* supply header
Xhdr VDD_HDR VSS VDDA PORB FLUSH RDY header

* control
Xctrl CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7
+ RBL PORB RDY RA0 RA1 RA2 RA3 SEL0 SEL1 WSEL0 WSEL1 PCB BLDIS WLEN RWLEN SAE WEN
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 VDD_CTRL VSS ctrl_probed

* row decoder
Xrow RA0 RA1 RA2 RA3 WLEN RWLEN FLUSH RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD_ROW VSS rowdec_probed

* array
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VDDA_ARR VSS array
Xarrw BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL VSS array_wires

* column periphery, one slice a data bit
Xcm0 BL0 BLB0 BL1 BLB1 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL0 DLB0 VDD_COL VSS colmux
Xsa0 DL0 DLB0 SAE SO0 SOB0 VDD_SA VSS senseamp
Xwd0 WD0 WEN DL0 DLB0 VDD_WD VSS wdriver
Xcm1 BL2 BLB2 BL3 BLB3 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL1 DLB1 VDD_COL VSS colmux
Xsa1 DL1 DLB1 SAE SO1 SOB1 VDD_SA VSS senseamp
Xwd1 WD1 WEN DL1 DLB1 VDD_WD VSS wdriver
Xcm2 BL4 BLB4 BL5 BLB5 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL2 DLB2 VDD_COL VSS colmux
Xsa2 DL2 DLB2 SAE SO2 SOB2 VDD_SA VSS senseamp
Xwd2 WD2 WEN DL2 DLB2 VDD_WD VSS wdriver
Xcm3 BL6 BLB6 BL7 BLB7 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL3 DLB3 VDD_COL VSS colmux
Xsa3 DL3 DLB3 SAE SO3 SOB3 VDD_SA VSS senseamp
Xwd3 WD3 WEN DL3 DLB3 VDD_WD VSS wdriver
Xcm4 BL8 BLB8 BL9 BLB9 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL4 DLB4 VDD_COL VSS colmux
Xsa4 DL4 DLB4 SAE SO4 SOB4 VDD_SA VSS senseamp
Xwd4 WD4 WEN DL4 DLB4 VDD_WD VSS wdriver
Xcm5 BL10 BLB10 BL11 BLB11 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL5 DLB5 VDD_COL VSS colmux
Xsa5 DL5 DLB5 SAE SO5 SOB5 VDD_SA VSS senseamp
Xwd5 WD5 WEN DL5 DLB5 VDD_WD VSS wdriver
Xcm6 BL12 BLB12 BL13 BLB13 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL6 DLB6 VDD_COL VSS colmux
Xsa6 DL6 DLB6 SAE SO6 SOB6 VDD_SA VSS senseamp
Xwd6 WD6 WEN DL6 DLB6 VDD_WD VSS wdriver
Xcm7 BL14 BLB14 BL15 BLB15 PCB BLDIS SEL0 SEL1 WSEL0 WSEL1 DL7 DLB7 VDD_COL VSS colmux
Xsa7 DL7 DLB7 SAE SO7 SOB7 VDD_SA VSS senseamp
Xwd7 WD7 WEN DL7 DLB7 VDD_WD VSS wdriver

* data line wire loads, about 20 um each
Cdl0 DL0 VSS 3f
Cdlb0 DLB0 VSS 3f
Cdl1 DL1 VSS 3f
Cdlb1 DLB1 VSS 3f
Cdl2 DL2 VSS 3f
Cdlb2 DLB2 VSS 3f
Cdl3 DL3 VSS 3f
Cdlb3 DLB3 VSS 3f
Cdl4 DL4 VSS 3f
Cdlb4 DLB4 VSS 3f
Cdl5 DL5 VSS 3f
Cdlb5 DLB5 VSS 3f
Cdl6 DL6 VSS 3f
Cdlb6 DLB6 VSS 3f
Cdl7 DL7 VSS 3f
Cdlb7 DLB7 VSS 3f
VPARR VDDA VDDA_ARR 0
VPHDR VDD VDD_HDR 0
VPCTRL VDD VDD_CTRL 0
VPROW VDD VDD_ROW 0
VPCOL VDD VDD_COL 0
VPSA VDD VDD_SA 0
VPWD VDD VDD_WD 0
.ends eismark_core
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

.save v(vdd) i(vsup) v(clk) v(cq0) v(xcore.sae) v(xcore.rbl) v(xcore.rwl) v(xcore.wlen) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.dl0) v(xcore.dlb0) v(xcore.pcb) v(xcore.sel0) v(xcore.sel1) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.xctrl.rpcb) v(xcore.xctrl.detb) v(xcore.xrow.phb0) v(xcore.xrow.rwlenb)
.save i(v.xcore.vparr) i(v.xcore.vphdr) i(v.xcore.vpctrl) i(v.xcore.vprow) i(v.xcore.vpcol) i(v.xcore.vpsa) i(v.xcore.vpwd)
.save i(v.xcore.xctrl.vpclk) i(v.xcore.xctrl.vppwr) i(v.xcore.xctrl.vpreg) i(v.xcore.xctrl.vpacc) i(v.xcore.xctrl.vppcb) i(v.xcore.xctrl.vprwl) i(v.xcore.xctrl.vprep) i(v.xcore.xctrl.vpsae) i(v.xcore.xctrl.vplat) i(v.xcore.xctrl.vpwlen) i(v.xcore.xctrl.vpsel) i(v.xcore.xctrl.vpwr) i(v.xcore.xctrl.vpout) i(v.xcore.xrow.vpadr) i(v.xcore.xrow.vpen) i(v.xcore.xrow.vpdrv) i(v.xcore.xrow.vprep) i(v.xcore.xrow.vpbias)

.control
tran 20p 140.0n 0 10n
meas tran supply avg i(vsup) from=40.0n to=120.0n
meas tran vdd_level avg v(vdd) from=40.0n to=120.0n
let power_uw = -1e6 * supply * vdd_level
echo "power_uw = $&power_uw"
let blocks_uw = 0
meas tran i_arr avg i(v.xcore.vparr) from=40.0n to=120.0n
let arr_uw = 1e6 * i_arr * vdd_level
echo "arr_uw = $&arr_uw"
meas tran i_hdr avg i(v.xcore.vphdr) from=40.0n to=120.0n
let hdr_uw = 1e6 * i_hdr * vdd_level
echo "hdr_uw = $&hdr_uw"
let blocks_uw = blocks_uw + hdr_uw
meas tran i_ctrl avg i(v.xcore.vpctrl) from=40.0n to=120.0n
let ctrl_uw = 1e6 * i_ctrl * vdd_level
echo "ctrl_uw = $&ctrl_uw"
let blocks_uw = blocks_uw + ctrl_uw
meas tran i_row avg i(v.xcore.vprow) from=40.0n to=120.0n
let row_uw = 1e6 * i_row * vdd_level
echo "row_uw = $&row_uw"
let blocks_uw = blocks_uw + row_uw
meas tran i_col avg i(v.xcore.vpcol) from=40.0n to=120.0n
let col_uw = 1e6 * i_col * vdd_level
echo "col_uw = $&col_uw"
let blocks_uw = blocks_uw + col_uw
meas tran i_sa avg i(v.xcore.vpsa) from=40.0n to=120.0n
let sa_uw = 1e6 * i_sa * vdd_level
echo "sa_uw = $&sa_uw"
let blocks_uw = blocks_uw + sa_uw
meas tran i_wd avg i(v.xcore.vpwd) from=40.0n to=120.0n
let wd_uw = 1e6 * i_wd * vdd_level
echo "wd_uw = $&wd_uw"
let blocks_uw = blocks_uw + wd_uw
let tester_uw = power_uw - blocks_uw
meas tran i_xctrl_vpclk avg i(v.xcore.xctrl.vpclk) from=40.0n to=120.0n
let xctrl_vpclk_uw = 1e6 * i_xctrl_vpclk * vdd_level
echo "xctrl_clk_uw = $&xctrl_vpclk_uw"
meas tran i_xctrl_vppwr avg i(v.xcore.xctrl.vppwr) from=40.0n to=120.0n
let xctrl_vppwr_uw = 1e6 * i_xctrl_vppwr * vdd_level
echo "xctrl_pwr_uw = $&xctrl_vppwr_uw"
meas tran i_xctrl_vpreg avg i(v.xcore.xctrl.vpreg) from=40.0n to=120.0n
let xctrl_vpreg_uw = 1e6 * i_xctrl_vpreg * vdd_level
echo "xctrl_reg_uw = $&xctrl_vpreg_uw"
meas tran i_xctrl_vpacc avg i(v.xcore.xctrl.vpacc) from=40.0n to=120.0n
let xctrl_vpacc_uw = 1e6 * i_xctrl_vpacc * vdd_level
echo "xctrl_acc_uw = $&xctrl_vpacc_uw"
meas tran i_xctrl_vppcb avg i(v.xcore.xctrl.vppcb) from=40.0n to=120.0n
let xctrl_vppcb_uw = 1e6 * i_xctrl_vppcb * vdd_level
echo "xctrl_pcb_uw = $&xctrl_vppcb_uw"
meas tran i_xctrl_vprwl avg i(v.xcore.xctrl.vprwl) from=40.0n to=120.0n
let xctrl_vprwl_uw = 1e6 * i_xctrl_vprwl * vdd_level
echo "xctrl_rwl_uw = $&xctrl_vprwl_uw"
meas tran i_xctrl_vprep avg i(v.xcore.xctrl.vprep) from=40.0n to=120.0n
let xctrl_vprep_uw = 1e6 * i_xctrl_vprep * vdd_level
echo "xctrl_rep_uw = $&xctrl_vprep_uw"
meas tran i_xctrl_vpsae avg i(v.xcore.xctrl.vpsae) from=40.0n to=120.0n
let xctrl_vpsae_uw = 1e6 * i_xctrl_vpsae * vdd_level
echo "xctrl_sae_uw = $&xctrl_vpsae_uw"
meas tran i_xctrl_vplat avg i(v.xcore.xctrl.vplat) from=40.0n to=120.0n
let xctrl_vplat_uw = 1e6 * i_xctrl_vplat * vdd_level
echo "xctrl_lat_uw = $&xctrl_vplat_uw"
meas tran i_xctrl_vpwlen avg i(v.xcore.xctrl.vpwlen) from=40.0n to=120.0n
let xctrl_vpwlen_uw = 1e6 * i_xctrl_vpwlen * vdd_level
echo "xctrl_wlen_uw = $&xctrl_vpwlen_uw"
meas tran i_xctrl_vpsel avg i(v.xcore.xctrl.vpsel) from=40.0n to=120.0n
let xctrl_vpsel_uw = 1e6 * i_xctrl_vpsel * vdd_level
echo "xctrl_sel_uw = $&xctrl_vpsel_uw"
meas tran i_xctrl_vpwr avg i(v.xcore.xctrl.vpwr) from=40.0n to=120.0n
let xctrl_vpwr_uw = 1e6 * i_xctrl_vpwr * vdd_level
echo "xctrl_wr_uw = $&xctrl_vpwr_uw"
meas tran i_xctrl_vpout avg i(v.xcore.xctrl.vpout) from=40.0n to=120.0n
let xctrl_vpout_uw = 1e6 * i_xctrl_vpout * vdd_level
echo "xctrl_out_uw = $&xctrl_vpout_uw"
meas tran i_xrow_vpadr avg i(v.xcore.xrow.vpadr) from=40.0n to=120.0n
let xrow_vpadr_uw = 1e6 * i_xrow_vpadr * vdd_level
echo "xrow_adr_uw = $&xrow_vpadr_uw"
meas tran i_xrow_vpen avg i(v.xcore.xrow.vpen) from=40.0n to=120.0n
let xrow_vpen_uw = 1e6 * i_xrow_vpen * vdd_level
echo "xrow_en_uw = $&xrow_vpen_uw"
meas tran i_xrow_vpdrv avg i(v.xcore.xrow.vpdrv) from=40.0n to=120.0n
let xrow_vpdrv_uw = 1e6 * i_xrow_vpdrv * vdd_level
echo "xrow_drv_uw = $&xrow_vpdrv_uw"
meas tran i_xrow_vprep avg i(v.xcore.xrow.vprep) from=40.0n to=120.0n
let xrow_vprep_uw = 1e6 * i_xrow_vprep * vdd_level
echo "xrow_rep_uw = $&xrow_vprep_uw"
meas tran i_xrow_vpbias avg i(v.xcore.xrow.vpbias) from=40.0n to=120.0n
let xrow_vpbias_uw = 1e6 * i_xrow_vpbias * vdd_level
echo "xrow_bias_uw = $&xrow_vpbias_uw"
echo "tester_uw = $&tester_uw"
* the array draws its supply through the header
let header_own_uw = hdr_uw - arr_uw
echo "header_own_uw = $&header_own_uw"
* wordline and replica timing against SAE, per read
meas tran tsae0 when v(xcore.sae)=0.9 rise=1 from=40.0n
meas tran twl0 when v(xcore.wl0)=0.9 fall=1 from=40.0n
meas tran trwl0 when v(xcore.rwl)=0.9 fall=1 from=40.0n
meas tran low0 min v(xcore.bl0) from=40.0n to=50.0n
meas tran lowb0 min v(xcore.blb0) from=40.0n to=50.0n
meas tran bls0 find v(xcore.bl0) at=$&tsae0
meas tran blbs0 find v(xcore.blb0) at=$&tsae0
let wl_after0 = 1e12 * (twl0 - tsae0)
let rwl_after0 = 1e12 * (trwl0 - tsae0)
let drop0 = vdd_level - min(low0, lowb0)
let split0 = 1000 * abs(bls0 - blbs0)
echo "wl_after_sae_ps_0 = $&wl_after0"
echo "rwl_after_sae_ps_0 = $&rwl_after0"
echo "bl_lowest_drop_v_0 = $&drop0"
echo "split_mv_0 = $&split0"
meas tran tsae1 when v(xcore.sae)=0.9 rise=1 from=60.0n
meas tran twl1 when v(xcore.wl0)=0.9 fall=1 from=60.0n
meas tran trwl1 when v(xcore.rwl)=0.9 fall=1 from=60.0n
meas tran low1 min v(xcore.bl1) from=60.0n to=70.0n
meas tran lowb1 min v(xcore.blb1) from=60.0n to=70.0n
meas tran bls1 find v(xcore.bl1) at=$&tsae1
meas tran blbs1 find v(xcore.blb1) at=$&tsae1
let wl_after1 = 1e12 * (twl1 - tsae1)
let rwl_after1 = 1e12 * (trwl1 - tsae1)
let drop1 = vdd_level - min(low1, lowb1)
let split1 = 1000 * abs(bls1 - blbs1)
echo "wl_after_sae_ps_1 = $&wl_after1"
echo "rwl_after_sae_ps_1 = $&rwl_after1"
echo "bl_lowest_drop_v_1 = $&drop1"
echo "split_mv_1 = $&split1"
meas tran tsae2 when v(xcore.sae)=0.9 rise=1 from=80.0n
meas tran twl2 when v(xcore.wl1)=0.9 fall=1 from=80.0n
meas tran trwl2 when v(xcore.rwl)=0.9 fall=1 from=80.0n
meas tran low2 min v(xcore.bl0) from=80.0n to=90.0n
meas tran lowb2 min v(xcore.blb0) from=80.0n to=90.0n
meas tran bls2 find v(xcore.bl0) at=$&tsae2
meas tran blbs2 find v(xcore.blb0) at=$&tsae2
let wl_after2 = 1e12 * (twl2 - tsae2)
let rwl_after2 = 1e12 * (trwl2 - tsae2)
let drop2 = vdd_level - min(low2, lowb2)
let split2 = 1000 * abs(bls2 - blbs2)
echo "wl_after_sae_ps_2 = $&wl_after2"
echo "rwl_after_sae_ps_2 = $&rwl_after2"
echo "bl_lowest_drop_v_2 = $&drop2"
echo "split_mv_2 = $&split2"
meas tran tsae3 when v(xcore.sae)=0.9 rise=1 from=100.0n
meas tran twl3 when v(xcore.wl1)=0.9 fall=1 from=100.0n
meas tran trwl3 when v(xcore.rwl)=0.9 fall=1 from=100.0n
meas tran low3 min v(xcore.bl1) from=100.0n to=110.0n
meas tran lowb3 min v(xcore.blb1) from=100.0n to=110.0n
meas tran bls3 find v(xcore.bl1) at=$&tsae3
meas tran blbs3 find v(xcore.blb1) at=$&tsae3
let wl_after3 = 1e12 * (twl3 - tsae3)
let rwl_after3 = 1e12 * (trwl3 - tsae3)
let drop3 = vdd_level - min(low3, lowb3)
let split3 = 1000 * abs(bls3 - blbs3)
echo "wl_after_sae_ps_3 = $&wl_after3"
echo "rwl_after_sae_ps_3 = $&rwl_after3"
echo "bl_lowest_drop_v_3 = $&drop3"
echo "split_mv_3 = $&split3"
wrdata read_split.txt v(vdd) v(clk) v(cq0) v(xcore.sae) v(xcore.rbl) v(xcore.rwl) v(xcore.wlen) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.dl0) v(xcore.dlb0) v(xcore.pcb) v(xcore.sel0) v(xcore.sel1) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.xctrl.rpcb) v(xcore.xctrl.detb) v(xcore.xrow.phb0) v(xcore.xrow.rwlenb)
.endc
.end
