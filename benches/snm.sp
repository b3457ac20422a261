Bit cell read static noise margin, butterfly of the two halves under read
* Both halves see WL and both bitlines at VDD, as in a read. Each half's transfer
* curve is swept open loop and written out for the SNM extraction.

VDD VDDA 0 {vdd}
VIN1 IN1 0 0
VIN2 IN2 0 0
XH1 VDDA VDDA IN1 OUT1 VDDA 0 bitcell_half
XH2 VDDA VDDA IN2 OUT2 VDDA 0 bitcell_half

.csparam vsupply={vdd}
.control
dc VIN1 0 $&vsupply 0.005
let x1 = v(in1)
let y1 = v(out1)
dc VIN2 0 $&vsupply 0.005
let x2 = v(in2)
let y2 = v(out2)
wrdata butterfly.txt dc1.x1 dc1.y1 dc2.x2 dc2.y2
.endc
.end
