Eismark sense amplifier offset testbench: bisection on the data line split, then 150 mV reads

.param split=0
.param common=0.075

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* data lines
* Centred 75 mV below VDD, where a 150 mV read leaves them. The poly resistors stand in for
* the read mux and bitline source impedance.
Vdl dl_in 0 {vdd - common + split/2}
Vdlb dlb_in 0 {vdd - common - split/2}
Xrdl dl_in dl vss sky130_fd_pr__res_high_po w=0.35 l=2
Xrdlb dlb_in dlb vss sky130_fd_pr__res_high_po w=0.35 l=2

* data line load
* An idle column mux and write driver give DL and DLB their own junctions and wire.
Xmux vdd vdd vdd vdd vdd vss vdd vdd vss vss dl dlb vdd vss colmux
Xwrite vss vss dl dlb vdd vss wdriver

* sense enable
Vsae sae_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbsae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* sense amplifier and output latch load
Xsense dl dlb sae so sob vdd vss senseamp
Xlq sob qn vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xlqn so q vss vss vdd vdd qn sky130_fd_sc_hd__nor2_1
Cso so vss 2f
Csob sob vss 2f

.control
save v(so) v(sob) v(sae)

* bisection
* SO high means the split was above the threshold, so the upper bound moves down. Each
* pass destroys its plot, so a failed measure cannot leave an old outcome behind.
set lower = -0.08
set upper = 0.08
repeat 11
  let middle = ( $lower + $upper ) / 2
  set middle = "$&middle"
  alterparam split = $middle
  reset
  tran 2p 2n
  let out_diff = v(so) - v(sob)
  meas tran outcome find out_diff at=1.9n > /dev/null
  if outcome gt 0
    set upper = "$middle"
  else
    set lower = "$middle"
  end
  destroy all
end
let offset = 500 * ( $lower + $upper )
set offset = "$&offset"

* reads with 150 mV either way
alterparam split = 0.15
reset
tran 2p 2n
meas tran supply find v(vdd) at=0.5n > /dev/null
let level_half = supply/2
set half = "$&level_half"
let out_diff = v(so) - v(sob)
meas tran high_out find out_diff at=1.9n > /dev/null
meas tran high_time trig v(sae) val=$half rise=1 targ v(so) val=$half rise=1 > /dev/null
set high_out = "$&high_out"
set high_time = "$&high_time"

alterparam split = -0.15
reset
tran 2p 2n
let out_diff = v(so) - v(sob)
meas tran low_out find out_diff at=1.9n > /dev/null
meas tran low_time trig v(sae) val=$half rise=1 targ v(sob) val=$half rise=1 > /dev/null

let sense150_ok = 0
if $high_out gt $half
  let sense150_ok = sense150_ok + 1
end
if low_out lt -$half
  let sense150_ok = sense150_ok + 1
end
let slower = ( $high_time + low_time + abs($high_time - low_time) ) / 2
let sense150_ns = 1e9 * slower

* figures
echo "offset_mv = $offset"
echo "sense150_ok = $&sense150_ok"
echo "sense150_ns = $&sense150_ns"
.endc

.end
