Eismark header with the array as its load, three board ramps
.param tramp=100n

* board supply
VBRD BRD 0 PWL(0 0 {tramp} {vdd})
RBRD BRD VDD 1

* header, its supply current taken apart from the array's
VIH VDD VDD_HDR 0
XHDR VDD_HDR 0 VDDA PORB RDY header

* array load
XARR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RBL VDDA_ARR 0 array
VIA VDDA VDDA_ARR 0

* wordlines held low by kit buffers
VWLOFF WLOFF_SRC 0 PWL(0 0 1u 0)
RWLOFF WLOFF_SRC WLOFF 1k
XWLB0 WLOFF 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_2
XWLB1 WLOFF 0 0 VDD VDD WL1 sky130_fd_sc_hd__buf_2
XWLB2 WLOFF 0 0 VDD VDD WL2 sky130_fd_sc_hd__buf_2
XWLB3 WLOFF 0 0 VDD VDD WL3 sky130_fd_sc_hd__buf_2
XWLB4 WLOFF 0 0 VDD VDD WL4 sky130_fd_sc_hd__buf_2
XWLB5 WLOFF 0 0 VDD VDD WL5 sky130_fd_sc_hd__buf_2
XWLB6 WLOFF 0 0 VDD VDD WL6 sky130_fd_sc_hd__buf_2
XWLB7 WLOFF 0 0 VDD VDD WL7 sky130_fd_sc_hd__buf_2
XWLB8 WLOFF 0 0 VDD VDD WL8 sky130_fd_sc_hd__buf_2
XWLB9 WLOFF 0 0 VDD VDD WL9 sky130_fd_sc_hd__buf_2
XWLB10 WLOFF 0 0 VDD VDD WL10 sky130_fd_sc_hd__buf_2
XWLB11 WLOFF 0 0 VDD VDD WL11 sky130_fd_sc_hd__buf_2
XWLB12 WLOFF 0 0 VDD VDD WL12 sky130_fd_sc_hd__buf_2
XWLB13 WLOFF 0 0 VDD VDD WL13 sky130_fd_sc_hd__buf_2
XWLB14 WLOFF 0 0 VDD VDD WL14 sky130_fd_sc_hd__buf_2
XWLB15 WLOFF 0 0 VDD VDD WL15 sky130_fd_sc_hd__buf_2

* bitline discharge until RDY, as the column periphery does
XBLDIS RDY 0 0 VDD VDD BLDIS sky130_fd_sc_hd__inv_2
XDBL0 BL0 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL1 BL1 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL2 BL2 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL3 BL3 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL4 BL4 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL5 BL5 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL6 BL6 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL7 BL7 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL8 BL8 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL9 BL9 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL10 BL10 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL11 BL11 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL12 BL12 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL13 BL13 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL14 BL14 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBL15 BL15 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB0 BLB0 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB1 BLB1 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB2 BLB2 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB3 BLB3 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB4 BLB4 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB5 BLB5 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB6 BLB6 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB7 BLB7 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB8 BLB8 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB9 BLB9 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB10 BLB10 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB11 BLB11 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB12 BLB12 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB13 BLB13 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB14 BLB14 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBLB15 BLB15 BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRBL RBL BLDIS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PORB and RDY loads, the control block and the sequencer bridge
XLP1 PORB 0 0 VDD VDD PORL1 sky130_fd_sc_hd__inv_1
XLP2 PORB 0 0 VDD VDD PORL2 sky130_fd_sc_hd__inv_1
XLR1 RDY 0 0 VDD VDD RDYL1 sky130_fd_sc_hd__inv_1
XLR2 RDY 0 0 VDD VDD RDYL2 sky130_fd_sc_hd__inv_1

.tran 1n 18u

.control
save v(vdd) v(vdda) v(porb) v(rdy) v(xhdr.det) i(vih) i(via)

* 100 ns board ramp
run

let vfin = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfin
let v10 = 0.1*vfin
let v90 = 0.9*vfin
meas tran tpor when v(porb)=$&vhalf rise=1
meas tran tdet when v(xhdr.det)=$&vhalf rise=last
meas tran vdet find v(vdd) at=$&tdet
meas tran t50 when v(vdda)=0.05 rise=1 td=$&tpor
meas tran t10 when v(vdda)=$&v10 rise=1 td=$&tpor
meas tran t90 when v(vdda)=$&v90 rise=1 td=$&tpor
meas tran ts3 when v(vdda)=0.3 rise=1 td=$&tpor
meas tran ts6 when v(vdda)=0.6 rise=1 td=$&tpor
meas tran trdy when v(rdy)=$&vhalf rise=1 td=$&tpor
meas tran vmin min v(vdda) from=$&tpor to=$&trdy
let tb0 = trdy + 2u
let tb1 = trdy + 3u
let ibias = i(vih) - i(via)
meas tran ib avg ibias from=$&tb0 to=$&tb1
set fast_delay = "$&t50"
set fast_tpor = "$&tpor"
set fast_t50 = "$&t50"
set fast_rise = "$&t10"
set fast_t90 = "$&t90"
set fast_ts3 = "$&ts3"
set fast_ts6 = "$&ts6"
set fast_trdy = "$&trdy"
set fast_vmin = "$&vmin"
set fast_ib = "$&ib"
set fast_vdet = "$&vdet"

* 2 us board ramp
alterparam tramp=2u
reset
run

let vfin = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfin
let v10 = 0.1*vfin
let v90 = 0.9*vfin
meas tran tpor when v(porb)=$&vhalf rise=1
meas tran tdet when v(xhdr.det)=$&vhalf rise=last
meas tran vdet find v(vdd) at=$&tdet
meas tran t50 when v(vdda)=0.05 rise=1 td=$&tpor
meas tran t10 when v(vdda)=$&v10 rise=1 td=$&tpor
meas tran t90 when v(vdda)=$&v90 rise=1 td=$&tpor
meas tran ts3 when v(vdda)=0.3 rise=1 td=$&tpor
meas tran ts6 when v(vdda)=0.6 rise=1 td=$&tpor
meas tran trdy when v(rdy)=$&vhalf rise=1 td=$&tpor
meas tran vmin min v(vdda) from=$&tpor to=$&trdy
let tb0 = trdy + 2u
let tb1 = trdy + 3u
let ibias = i(vih) - i(via)
meas tran ib avg ibias from=$&tb0 to=$&tb1
set slow_delay = "$&t50"
set slow_tpor = "$&tpor"
set slow_t50 = "$&t50"
set slow_rise = "$&t10"
set slow_t90 = "$&t90"
set slow_ts3 = "$&ts3"
set slow_ts6 = "$&ts6"
set slow_trdy = "$&trdy"
set slow_vmin = "$&vmin"
set slow_ib = "$&ib"
set slow_vdet = "$&vdet"

* 10 us board ramp
alterparam tramp=10u
reset
tran 1n 30u

let vfin = v(vdd)[length(v(vdd))-1]
let vhalf = 0.5*vfin
let v10 = 0.1*vfin
let v90 = 0.9*vfin
meas tran tpor when v(porb)=$&vhalf rise=1
meas tran tdet when v(xhdr.det)=$&vhalf rise=last
meas tran vdet find v(vdd) at=$&tdet
meas tran t50 when v(vdda)=0.05 rise=1 td=$&tpor
meas tran t10 when v(vdda)=$&v10 rise=1 td=$&tpor
meas tran t90 when v(vdda)=$&v90 rise=1 td=$&tpor
meas tran ts3 when v(vdda)=0.3 rise=1 td=$&tpor
meas tran ts6 when v(vdda)=0.6 rise=1 td=$&tpor
meas tran trdy when v(rdy)=$&vhalf rise=1 td=$&tpor
meas tran vmin min v(vdda) from=$&tpor to=$&trdy
let tb0 = trdy + 2u
let tb1 = trdy + 3u
let ibias = i(vih) - i(via)
meas tran ib avg ibias from=$&tb0 to=$&tb1
set long_delay = "$&t50"
set long_tpor = "$&tpor"
set long_t50 = "$&t50"
set long_rise = "$&t10"
set long_t90 = "$&t90"
set long_ts3 = "$&ts3"
set long_ts6 = "$&ts6"
set long_trdy = "$&trdy"
set long_vmin = "$&vmin"
set long_ib = "$&ib"
set long_vdet = "$&vdet"

* figures
let slope_fast = 0.3/($fast_ts6 - $fast_ts3)
let slope_slow = 0.3/($slow_ts6 - $slow_ts3)
let slope_diff_pct = 100*abs(slope_fast - slope_slow)/slope_fast
let delay_fast = $fast_t50 - $fast_tpor
let delay_slow = $slow_t50 - $slow_tpor
let delay_long = $long_t50 - $long_tpor
let delay_us = 1e6*min(min(delay_fast, delay_slow), delay_long)
let rise_fast = $fast_t90 - $fast_rise
let rise_slow = $slow_t90 - $slow_rise
let rise_long = $long_t90 - $long_rise
let vdda_rise_us = 1e6*max(max(rise_fast, rise_slow), rise_long)
let vdda_rise_min_us = 1e6*min(min(rise_fast, rise_slow), rise_long)
let vdda_min_mv = 1000*min(min($fast_vmin, $slow_vmin), $long_vmin)
let p2r_fast = $fast_trdy - $fast_tpor
let p2r_slow = $slow_trdy - $slow_tpor
let p2r_long = $long_trdy - $long_tpor
let porb_to_rdy_us = 1e6*max(max(p2r_fast, p2r_slow), p2r_long)
let start_margin_us = 1e6*($long_t50 - 10u)
let bias_ua = 1e6*max(max($fast_ib, $slow_ib), $long_ib)
let detector_ramp_v = $long_vdet
echo "delay_us = $&delay_us"
echo "vdda_rise_us = $&vdda_rise_us"
echo "vdda_rise_min_us = $&vdda_rise_min_us"
echo "slope_diff_pct = $&slope_diff_pct"
echo "vdda_min_mv = $&vdda_min_mv"
echo "porb_to_rdy_us = $&porb_to_rdy_us"
echo "start_margin_us = $&start_margin_us"
echo "bias_ua = $&bias_ua"
echo "detector_ramp_v = $&detector_ramp_v"
.endc
.end
