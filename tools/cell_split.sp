Eismark node split of one cell at the header start, devices offset one at a time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.98
.param wl_fall=1.4u
.param wl_end=1.9u
.param start=5.9u
.param slope=1.5e6
.param wl_low=0
.include ../cells/bitcell.spice

* wordline falls through the row decoder's limiter after the flush, times as at ff_hot
VWL WL 0 PWL(0 {vdd} {wl_end - wl_fall} {vdd} {wl_end} {wl_low})
VBL BL 0 0
VBLB BLB 0 0
* clamp leaves VDDA a fraction of a mV above ground until the header starts
VVDDA VDDA 0 PWL(0 0.2m {start} 0.2m {start + 1u} {0.2m + 1u * slope})
XC BL BLB WL VDDA 0 bitcell

.save v(xc.q) v(xc.qb) v(vdda) v(wl)

.control
set num_threads=1

tran 2n 12u 0 5n
meas tran tstart when v(vdda)=0.05 rise=1
meas tran q0 find v(xc.q) at=tstart
meas tran qb0 find v(xc.qb) at=tstart
meas tran qmin min v(xc.q)
echo "nominal start $&tstart q $&q0 qb $&qb0 kick $&qmin"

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
