* Eismark control: registers, access timing, replica sense timing and output latches
.subckt ctrl CLK CEN CWE CA0 CA1 CA2 CA3 CA4 D0 D1 D2 D3 D4 D5 D6 D7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7
+ RBL PORB RDY RA0 RA1 RA2 RA3 SEL0 SEL1 WSEL0 WSEL1 PCB BLDIS WLEN RWLEN SAE WEN
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 CQ7 VDD VSS

* clock and power-up inputs
XBCK CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_1  ; two clock gates and 10 fF of wire
XBRDY RDY VSS VSS VDD VDD RDYI sky130_fd_sc_hd__buf_2
XIDS RDYI VSS VSS VDD VDD RDYB sky130_fd_sc_hd__inv_1
XBDS RDYB VSS VSS VDD VDD BLDIS sky130_fd_sc_hd__buf_8

* access registers
* Clocked only while an access is requested or still in progress, so idle cycles cost no
* register clock power. They are reset while RDY is low, so a clock parked high during
* power-up wakes no access.
XAG CEN ACT VSS VSS VDD VDD AGATE sky130_fd_sc_hd__or2_1
XACG CK AGATE VSS VSS VDD VDD ACK sky130_fd_sc_hd__dlclkp_1
XFEN ACK CEN RDYI VSS VSS VDD VDD ACT sky130_fd_sc_hd__dfrtp_1
XFWE ACK CWE RDYI VSS VSS VDD VDD WRQ sky130_fd_sc_hd__dfrtp_1
XFA0 ACK CA0 RDYI VSS VSS VDD VDD CAQ0 sky130_fd_sc_hd__dfrtp_1
XFA1 ACK CA1 RDYI VSS VSS VDD VDD CAQ1 sky130_fd_sc_hd__dfrtp_1
XFA2 ACK CA2 RDYI VSS VSS VDD VDD CAQ2 sky130_fd_sc_hd__dfrtp_1
XFA3 ACK CA3 RDYI VSS VSS VDD VDD CAQ3 sky130_fd_sc_hd__dfrtp_1
XFA4 ACK CA4 RDYI VSS VSS VDD VDD CAQ4 sky130_fd_sc_hd__dfrtp_1
XBA1 CAQ1 VSS VSS VDD VDD RA0 sky130_fd_sc_hd__buf_2
XBA2 CAQ2 VSS VSS VDD VDD RA1 sky130_fd_sc_hd__buf_2
XBA3 CAQ3 VSS VSS VDD VDD RA2 sky130_fd_sc_hd__buf_2
XBA4 CAQ4 VSS VSS VDD VDD RA3 sky130_fd_sc_hd__buf_2

* write data registers
* Clocked through a clock gate on writes only, to keep reads cheap.
XWG CEN CWE VSS VSS VDD VDD WGATE sky130_fd_sc_hd__and2_1
XCG CK WGATE VSS VSS VDD VDD WCK sky130_fd_sc_hd__dlclkp_1
XFD0 WCK D0 VSS VSS VDD VDD WD0 sky130_fd_sc_hd__dfxtp_1
XFD1 WCK D1 VSS VSS VDD VDD WD1 sky130_fd_sc_hd__dfxtp_1
XFD2 WCK D2 VSS VSS VDD VDD WD2 sky130_fd_sc_hd__dfxtp_1
XFD3 WCK D3 VSS VSS VDD VDD WD3 sky130_fd_sc_hd__dfxtp_1
XFD4 WCK D4 VSS VSS VDD VDD WD4 sky130_fd_sc_hd__dfxtp_1
XFD5 WCK D5 VSS VSS VDD VDD WD5 sky130_fd_sc_hd__dfxtp_1
XFD6 WCK D6 VSS VSS VDD VDD WD6 sky130_fd_sc_hd__dfxtp_1
XFD7 WCK D7 VSS VSS VDD VDD WD7 sky130_fd_sc_hd__dfxtp_1

* access phase, high while CLK is high in an access cycle
* The phase starts from a delayed copy of ACK. Taken straight from ACK it rose before the
* registers had switched, so in back-to-back accesses the selects and wordline enable
* decoded the previous address for a moment and wrote into the other column at ss_cold.
XACD ACK VSS VSS VDD VDD ACKD sky130_fd_sc_hd__clkdlybuf4s50_1  ; longer than flop clock to Q plus the address buffer
XACC ACT ACKD VSS VSS VDD VDD ACCX sky130_fd_sc_hd__and2_1
XBACC ACCX VSS VSS VDD VDD ACC sky130_fd_sc_hd__buf_2
XIACC ACC VSS VSS VDD VDD ACCB sky130_fd_sc_hd__inv_1
XIA0 CAQ0 VSS VSS VDD VDD CAQB0 sky130_fd_sc_hd__inv_1

* precharge, off during an access and while RDY is low
XPC RDYI ACCB VSS VSS VDD VDD PCBX sky130_fd_sc_hd__nand2_1
XBPC PCBX VSS VSS VDD VDD PCB sky130_fd_sc_hd__buf_2  ; 72 minimum precharge gates and 15 fF of wire, off well before the wordline rises

* replica wordline enable
* Matched to the WLEN gate, so RWL rises with the data wordline. It stays high until CLK falls,
* so the replica cells hold RBL at ground and a clock parked high can never reopen the wordline.
XRWE ACCB WRQ VSS VSS VDD VDD RWLEN sky130_fd_sc_hd__nor2_1  ; one half-scale enable input, an eighth of the WLEN load
XRWC ACCB WRQ VSS VSS VDD VDD RDEN sky130_fd_sc_hd__nor2_1  ; copy for the local loads, which delayed RWL by 30 ps

* end of a read, in order
* RBL is precharged only once RWL has fallen, and SAE cleared only once RBL is back up, so the
* precharge never fights the replica cells and the SAE clear never fights the RBL pull-up. Both
* fights together cost about 30 uW at tt when they came straight from RWLEN.
XRD1 RDEN VSS VSS VDD VDD RWLD1 sky130_fd_sc_hd__clkdlybuf4s50_1  ; longer than the row decoder's RWL fall
XRD2 RWLD1 VSS VSS VDD VDD RWLD2 sky130_fd_sc_hd__clkdlybuf4s25_1  ; longer than the RBL restore
XRPG RDEN RWLD1 VSS VSS VDD VDD RPCB sky130_fd_sc_hd__or2_1
XRDB RDEN RWLD2 VSS VSS VDD VDD DETB sky130_fd_sc_hd__nor2_1

* replica bitline precharge
* On whenever no read is under way, also while RDY is low, so RBL never floats and the
* detector stays off outside a read.
XPRBL RBL RPCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl RBL VSS 5f  ; wire from the array edge to the detector

* replica detector and sense enable driver
* Every gate between RBL and SAE lets the data bitlines fall about 0.1 V further at tt, so RBL
* drives the SAE pull-up itself. It conducts once RBL is a threshold below VDD.
XDP SAE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=11.0 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58  ; eight sense amplifiers and 15 fF of wire
XDN1 SAE DETB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; clears SAE after a read
XDN2 SAE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds SAE low until RBL falls

* wordline cut
* A lightly loaded copy of the SAE driver, so the cut starts about 40 ps before SAE and the
* bitlines stop higher. The wordline still falls well after SAE, since four gates follow WLEN.
XDPC CUT RBL VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; one WLEN gate input, rises faster than SAE
XDNC1 CUT DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNC2 CUT RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch enable
* Two inverters after SAE, so the latches open about 0.24 ns after SAE at ss_cold, once the
* sense amplifiers have resolved (SO and SOB part 0.1 ns after SAE). With a small split both
* SO and SOB rise for a moment as the latch pulls down; an enable that came with SAE let both
* through and left CQ at its old value at ss_cold.
XDSL1 SAE VSS VSS VDD VDD SAELB sky130_fd_sc_hd__clkinv_1  ; one clkinv_2 input, a light load on SAE
XDSL2 SAELB VSS VSS VDD VDD SAEL sky130_fd_sc_hd__clkinv_2  ; drives the sixteen latch gate inputs beside it

* wordline enable, cut once the replica has tripped
XWLE ACCB CUT VSS VSS VDD VDD WLEN sky130_fd_sc_hd__nor2_4  ; drives the four enable inputs of the row decoder

* column selects
* Dropped once SAE fires, so the data lines stop following the bitlines down.
XISA SAE VSS VSS VDD VDD SAEB sky130_fd_sc_hd__inv_1
XSL0 ACC CAQB0 SAEB VSS VSS VDD VDD SEL0X sky130_fd_sc_hd__nand3_1
XSL1 ACC CAQ0 SAEB VSS VSS VDD VDD SEL1X sky130_fd_sc_hd__nand3_1
XBS0 SEL0X VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_4
XBS1 SEL1X VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_4

* write pulse, for the whole high half of CLK
XWE ACC WRQ VSS VSS VDD VDD WENX sky130_fd_sc_hd__and2_1
XBWE WENX VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_4
XWS0 ACC WRQ CAQB0 VSS VSS VDD VDD WSEL0X sky130_fd_sc_hd__and3_1
XWS1 ACC WRQ CAQ0 VSS VSS VDD VDD WSEL1X sky130_fd_sc_hd__and3_1
XBW0 WSEL0X VSS VSS VDD VDD WSEL0 sky130_fd_sc_hd__buf_4
XBW1 WSEL1X VSS VSS VDD VDD WSEL1 sky130_fd_sc_hd__buf_4

* output latches
* Set by SO and cleared by SOB while SAEL, a delayed SAE, is high. The sense amplifier
* follows the data lines while SAE is low, so the gates keep a write or a precharge from
* reaching CQ. CQ is taken from QB through one inverter: a read that sets the latch waits
* for QB and the inverter, two stages fewer than QL through a buffer, and one that
* clears it for QL, QB and the inverter, as many stages as before.
XGS0 SO0 SAEL VSS VSS VDD VDD SOG0 sky130_fd_sc_hd__and2_1
XGR0 SOB0 SAEL VSS VSS VDD VDD SOBG0 sky130_fd_sc_hd__and2_1
XGS1 SO1 SAEL VSS VSS VDD VDD SOG1 sky130_fd_sc_hd__and2_1
XGR1 SOB1 SAEL VSS VSS VDD VDD SOBG1 sky130_fd_sc_hd__and2_1
XGS2 SO2 SAEL VSS VSS VDD VDD SOG2 sky130_fd_sc_hd__and2_1
XGR2 SOB2 SAEL VSS VSS VDD VDD SOBG2 sky130_fd_sc_hd__and2_1
XGS3 SO3 SAEL VSS VSS VDD VDD SOG3 sky130_fd_sc_hd__and2_1
XGR3 SOB3 SAEL VSS VSS VDD VDD SOBG3 sky130_fd_sc_hd__and2_1
XGS4 SO4 SAEL VSS VSS VDD VDD SOG4 sky130_fd_sc_hd__and2_1
XGR4 SOB4 SAEL VSS VSS VDD VDD SOBG4 sky130_fd_sc_hd__and2_1
XGS5 SO5 SAEL VSS VSS VDD VDD SOG5 sky130_fd_sc_hd__and2_1
XGR5 SOB5 SAEL VSS VSS VDD VDD SOBG5 sky130_fd_sc_hd__and2_1
XGS6 SO6 SAEL VSS VSS VDD VDD SOG6 sky130_fd_sc_hd__and2_1
XGR6 SOB6 SAEL VSS VSS VDD VDD SOBG6 sky130_fd_sc_hd__and2_1
XGS7 SO7 SAEL VSS VSS VDD VDD SOG7 sky130_fd_sc_hd__and2_1
XGR7 SOB7 SAEL VSS VSS VDD VDD SOBG7 sky130_fd_sc_hd__and2_1
XLA0 SOBG0 QB0 VSS VSS VDD VDD QL0 sky130_fd_sc_hd__nor2_1
XLB0 SOG0 QL0 VSS VSS VDD VDD QB0 sky130_fd_sc_hd__nor2_1
XLA1 SOBG1 QB1 VSS VSS VDD VDD QL1 sky130_fd_sc_hd__nor2_1
XLB1 SOG1 QL1 VSS VSS VDD VDD QB1 sky130_fd_sc_hd__nor2_1
XLA2 SOBG2 QB2 VSS VSS VDD VDD QL2 sky130_fd_sc_hd__nor2_1
XLB2 SOG2 QL2 VSS VSS VDD VDD QB2 sky130_fd_sc_hd__nor2_1
XLA3 SOBG3 QB3 VSS VSS VDD VDD QL3 sky130_fd_sc_hd__nor2_1
XLB3 SOG3 QL3 VSS VSS VDD VDD QB3 sky130_fd_sc_hd__nor2_1
XLA4 SOBG4 QB4 VSS VSS VDD VDD QL4 sky130_fd_sc_hd__nor2_1
XLB4 SOG4 QL4 VSS VSS VDD VDD QB4 sky130_fd_sc_hd__nor2_1
XLA5 SOBG5 QB5 VSS VSS VDD VDD QL5 sky130_fd_sc_hd__nor2_1
XLB5 SOG5 QL5 VSS VSS VDD VDD QB5 sky130_fd_sc_hd__nor2_1
XLA6 SOBG6 QB6 VSS VSS VDD VDD QL6 sky130_fd_sc_hd__nor2_1
XLB6 SOG6 QL6 VSS VSS VDD VDD QB6 sky130_fd_sc_hd__nor2_1
XLA7 SOBG7 QB7 VSS VSS VDD VDD QL7 sky130_fd_sc_hd__nor2_1
XLB7 SOG7 QL7 VSS VSS VDD VDD QB7 sky130_fd_sc_hd__nor2_1
XQ0 QB0 VSS VSS VDD VDD CQ0 sky130_fd_sc_hd__inv_2  ; two fingers for the sequencer's input gate and about 10 fF of wire
XQ1 QB1 VSS VSS VDD VDD CQ1 sky130_fd_sc_hd__inv_2
XQ2 QB2 VSS VSS VDD VDD CQ2 sky130_fd_sc_hd__inv_2
XQ3 QB3 VSS VSS VDD VDD CQ3 sky130_fd_sc_hd__inv_2
XQ4 QB4 VSS VSS VDD VDD CQ4 sky130_fd_sc_hd__inv_2
XQ5 QB5 VSS VSS VDD VDD CQ5 sky130_fd_sc_hd__inv_2
XQ6 QB6 VSS VSS VDD VDD CQ6 sky130_fd_sc_hd__inv_2
XQ7 QB7 VSS VSS VDD VDD CQ7 sky130_fd_sc_hd__inv_2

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
.ends ctrl
