Eismark node split of one cell behind the real row decoder, devices offset one at a time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.98
.param flush_end=0.5u
.param start=5.87u
.param slope=1.5e6
.include ../cells/bitcell.spice
.include ../cells/rowdec.spice

VSUP VDD 0 {vdd}
VFLUSH FLUSH 0 PWL(0 {vdd} {flush_end} {vdd} {flush_end + 1n} 0)
VRDY RDY 0 0
VBL BL 0 0
VBLB BLB 0 0
* clamp leaves VDDA a fraction of a mV above ground until the header starts
VVDDA VDDA 0 PWL(0 0.2m {start} 0.2m {start + 1u} {0.2m + 1u * slope})

* decoder idle, every wordline loaded like a data row
Xrow 0 0 0 0 0 0 FLUSH RDY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD 0 rowdec
* WL0 carries one real cell, so its lumped load is a little smaller
XC BL BLB WL0 VDDA 0 bitcell
CW0 WL0 0 75f
CW1 WL1 0 80f
CW2 WL2 0 80f
CW3 WL3 0 80f
CW4 WL4 0 80f
CW5 WL5 0 80f
CW6 WL6 0 80f
CW7 WL7 0 80f
CW8 WL8 0 80f
CW9 WL9 0 80f
CW10 WL10 0 80f
CW11 WL11 0 80f
CW12 WL12 0 80f
CW13 WL13 0 80f
CW14 WL14 0 80f
CW15 WL15 0 80f
CRW RWL 0 40f

.save v(xc.q) v(xc.qb) v(vdda) v(wl0) v(xrow.ret)

.control
set num_threads=1
tran 2n 12u 0 5n
meas tran tstart when v(vdda)=0.05 rise=1
meas tran tlow when v(wl0)=0.05 fall=1
meas tran tknee when v(wl0)=0.6 fall=1
meas tran q0 find v(xc.q) at=tstart
meas tran qmin min v(xc.q)
let margin = 1e6 * (tstart - tlow)
let knee = 1e6 * (tknee - 0.5u)
echo "nominal q $&q0 kick $&qmin wl_margin_us $&margin wl_at_600mv_us $&knee"

* offsets, one device at a time
* Q pull-up
let base = @m.xc.xl.xp.msky130_fd_pr__pfet_01v8_hvt[delvto]
set base = "$&base"
alter @m.xc.xl.xp.msky130_fd_pr__pfet_01v8_hvt[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xl.xp split_mv = $&split"
alter @m.xc.xl.xp.msky130_fd_pr__pfet_01v8_hvt[delvto] = $base

* QB pull-up
let base = @m.xc.xr.xp.msky130_fd_pr__pfet_01v8_hvt[delvto]
set base = "$&base"
alter @m.xc.xr.xp.msky130_fd_pr__pfet_01v8_hvt[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xr.xp split_mv = $&split"
alter @m.xc.xr.xp.msky130_fd_pr__pfet_01v8_hvt[delvto] = $base

* Q pull-down
let base = @m.xc.xl.xn.msky130_fd_pr__nfet_01v8[delvto]
set base = "$&base"
alter @m.xc.xl.xn.msky130_fd_pr__nfet_01v8[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xl.xn split_mv = $&split"
alter @m.xc.xl.xn.msky130_fd_pr__nfet_01v8[delvto] = $base

* QB pull-down
let base = @m.xc.xr.xn.msky130_fd_pr__nfet_01v8[delvto]
set base = "$&base"
alter @m.xc.xr.xn.msky130_fd_pr__nfet_01v8[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xr.xn split_mv = $&split"
alter @m.xc.xr.xn.msky130_fd_pr__nfet_01v8[delvto] = $base

* Q access
let base = @m.xc.xl.xa.msky130_fd_pr__nfet_01v8[delvto]
set base = "$&base"
alter @m.xc.xl.xa.msky130_fd_pr__nfet_01v8[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xl.xa split_mv = $&split"
alter @m.xc.xl.xa.msky130_fd_pr__nfet_01v8[delvto] = $base

* QB access
let base = @m.xc.xr.xa.msky130_fd_pr__nfet_01v8[delvto]
set base = "$&base"
alter @m.xc.xr.xa.msky130_fd_pr__nfet_01v8[delvto] = $base + 0.01
tran 2n 12u 0 5n
meas tran ts when v(vdda)=0.05 rise=1
meas tran q1 find v(xc.q) at=ts
meas tran qb1 find v(xc.qb) at=ts
let split = 1000 * (q1 - qb1)
echo "xr.xa split_mv = $&split"
alter @m.xc.xr.xa.msky130_fd_pr__nfet_01v8[delvto] = $base
.endc
.end
