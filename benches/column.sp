Eismark column testbench: one column pair of 16 cells each, write and read both values

* sense enable delay
* SAE fires this long after the wordline source edge, which leaves about 150 mV of bitline
* split at ss_cold, the smallest split the sense amplifier must resolve.
.param sae_delay=0.6n

* supplies
* The cells sit on VDD here, since VDDA is only separated for power-up.
Vdd vdd 0 {vdd}
Vss vss 0 0

* control sources
Vpcb pcb_in 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 3n 0 3.05n {vdd} 5.4n {vdd} 5.45n 0 8n 0
+ 8.05n {vdd} 10.4n {vdd} 10.45n 0 13n 0 13.05n {vdd} 15.4n {vdd} 15.45n 0 18n 0 18.05n {vdd}
+ 20.4n {vdd} 20.45n 0 23n 0 23.05n {vdd} 25.4n {vdd} 25.45n 0 28n 0 28.05n {vdd} 30.4n {vdd}
+ 30.45n 0 33n 0 33.05n {vdd} 35.4n {vdd} 35.45n 0 38n 0 38.05n {vdd} 40.4n {vdd} 40.45n 0)
Vbldis bldis_in 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.4n {vdd} 1.45n 0)
Vwl0 wl0_in 0 pwl(0 0 3.3n 0 3.35n {vdd} 5n {vdd} 5.05n 0 8.3n 0 8.35n {vdd} 10n {vdd} 10.05n 0
+ 23.3n 0 23.35n {vdd} 25n {vdd} 25.05n 0 28.3n 0 28.35n {vdd} 30n {vdd} 30.05n 0)
Vwl1 wl1_in 0 pwl(0 0 13.3n 0 13.35n {vdd} 15n {vdd} 15.05n 0 18.3n 0 18.35n {vdd} 20n {vdd}
+ 20.05n 0 33.3n 0 33.35n {vdd} 35n {vdd} 35.05n 0 38.3n 0 38.35n {vdd} 40n {vdd} 40.05n 0)
Vwsel0 wsel0_in 0 pwl(0 0 3n 0 3.05n {vdd} 5.2n {vdd} 5.25n 0 13n 0 13.05n {vdd} 15.2n {vdd}
+ 15.25n 0)
Vwsel1 wsel1_in 0 pwl(0 0 8n 0 8.05n {vdd} 10.2n {vdd} 10.25n 0 18n 0 18.05n {vdd} 20.2n {vdd}
+ 20.25n 0)
Vwen wen_in 0 pwl(0 0 3.6n 0 3.65n {vdd} 5.2n {vdd} 5.25n 0 8.6n 0 8.65n {vdd} 10.2n {vdd} 10.25n 0
+ 13.6n 0 13.65n {vdd} 15.2n {vdd} 15.25n 0 18.6n 0 18.65n {vdd} 20.2n {vdd} 20.25n 0)
Vd d_in 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0)
Vsel0 sel0_in 0 pwl(0 {vdd} 23n {vdd} 23.05n 0 25.4n 0 25.45n {vdd} 33n {vdd} 33.05n 0 35.4n 0
+ 35.45n {vdd})
Vsel1 sel1_in 0 pwl(0 {vdd} 28n {vdd} 28.05n 0 30.4n 0 30.45n {vdd} 38n {vdd} 38.05n 0 40.4n 0
+ 40.45n {vdd})
Vsae sae_in 0 pwl(0 0 {23.3n+sae_delay} 0 {23.35n+sae_delay} {vdd} 27.2n {vdd} 27.25n 0
+ {28.3n+sae_delay} 0 {28.35n+sae_delay} {vdd} 32.2n {vdd} 32.25n 0
+ {33.3n+sae_delay} 0 {33.35n+sae_delay} {vdd} 37.2n {vdd} 37.25n 0
+ {38.3n+sae_delay} 0 {38.35n+sae_delay} {vdd} 42.2n {vdd} 42.25n 0)

* control buffers
Xbpcb pcb_in vss vss vdd vdd pcb sky130_fd_sc_hd__buf_2
Xbbldis bldis_in vss vss vdd vdd bldis sky130_fd_sc_hd__buf_2
Xbwl0 wl0_in vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_2
Xbwl1 wl1_in vss vss vdd vdd wl1 sky130_fd_sc_hd__buf_2
Xbwsel0 wsel0_in vss vss vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbwsel1 wsel1_in vss vss vdd vdd wsel1 sky130_fd_sc_hd__buf_2
Xbsel0 sel0_in vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbsel1 sel1_in vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbsae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
Xbwen wen_in vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
Xbd d_in vss vss vdd vdd d sky130_fd_sc_hd__buf_2

* wordline loads
* Array wire of 12 fF plus about 55 fF for the access gates of the other 14 columns and the replica
Cwl0 wl0 vss 67f
Cwl1 wl1 vss 67f

* bitline wire
Cbl0 bl0 vss 8f
Cblb0 blb0 vss 8f
Cbl1 bl1 vss 8f
Cblb1 blb1 vss 8f

* column periphery
Xmux bl0 blb0 bl1 blb1 pcb bldis sel0 sel1 wsel0 wsel1 dl dlb vdd vss colmux
Xsense dl dlb sae so sob vdd vss senseamp
Xwrite d wen dl dlb vdd vss wdriver

* output latch load
* A NOR set-reset pair stands in for the output latch, since SO and SOB both rest low.
Xlq sob qn vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xlqn so q vss vss vdd vdd qn sky130_fd_sc_hd__nor2_1
Cso so vss 2f
Csob sob vss 2f

* bit cells, rows 2 to 15 held off
Xc0_0 bl0 blb0 wl0 vdd vss bitcell
Xc0_1 bl1 blb1 wl0 vdd vss bitcell
Xc1_0 bl0 blb0 wl1 vdd vss bitcell
Xc1_1 bl1 blb1 wl1 vdd vss bitcell
Xc2_0 bl0 blb0 vss vdd vss bitcell
Xc2_1 bl1 blb1 vss vdd vss bitcell
Xc3_0 bl0 blb0 vss vdd vss bitcell
Xc3_1 bl1 blb1 vss vdd vss bitcell
Xc4_0 bl0 blb0 vss vdd vss bitcell
Xc4_1 bl1 blb1 vss vdd vss bitcell
Xc5_0 bl0 blb0 vss vdd vss bitcell
Xc5_1 bl1 blb1 vss vdd vss bitcell
Xc6_0 bl0 blb0 vss vdd vss bitcell
Xc6_1 bl1 blb1 vss vdd vss bitcell
Xc7_0 bl0 blb0 vss vdd vss bitcell
Xc7_1 bl1 blb1 vss vdd vss bitcell
Xc8_0 bl0 blb0 vss vdd vss bitcell
Xc8_1 bl1 blb1 vss vdd vss bitcell
Xc9_0 bl0 blb0 vss vdd vss bitcell
Xc9_1 bl1 blb1 vss vdd vss bitcell
Xc10_0 bl0 blb0 vss vdd vss bitcell
Xc10_1 bl1 blb1 vss vdd vss bitcell
Xc11_0 bl0 blb0 vss vdd vss bitcell
Xc11_1 bl1 blb1 vss vdd vss bitcell
Xc12_0 bl0 blb0 vss vdd vss bitcell
Xc12_1 bl1 blb1 vss vdd vss bitcell
Xc13_0 bl0 blb0 vss vdd vss bitcell
Xc13_1 bl1 blb1 vss vdd vss bitcell
Xc14_0 bl0 blb0 vss vdd vss bitcell
Xc14_1 bl1 blb1 vss vdd vss bitcell
Xc15_0 bl0 blb0 vss vdd vss bitcell
Xc15_1 bl1 blb1 vss vdd vss bitcell

* initial states, checkerboard with the cells under test opposite to their first write
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0
.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd}
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc2_0.q)={vdd} v(xc2_0.qb)=0
.ic v(xc2_1.q)=0 v(xc2_1.qb)={vdd}
.ic v(xc3_0.q)=0 v(xc3_0.qb)={vdd}
.ic v(xc3_1.q)={vdd} v(xc3_1.qb)=0
.ic v(xc4_0.q)={vdd} v(xc4_0.qb)=0
.ic v(xc4_1.q)=0 v(xc4_1.qb)={vdd}
.ic v(xc5_0.q)=0 v(xc5_0.qb)={vdd}
.ic v(xc5_1.q)={vdd} v(xc5_1.qb)=0
.ic v(xc6_0.q)={vdd} v(xc6_0.qb)=0
.ic v(xc6_1.q)=0 v(xc6_1.qb)={vdd}
.ic v(xc7_0.q)=0 v(xc7_0.qb)={vdd}
.ic v(xc7_1.q)={vdd} v(xc7_1.qb)=0
.ic v(xc8_0.q)={vdd} v(xc8_0.qb)=0
.ic v(xc8_1.q)=0 v(xc8_1.qb)={vdd}
.ic v(xc9_0.q)=0 v(xc9_0.qb)={vdd}
.ic v(xc9_1.q)={vdd} v(xc9_1.qb)=0
.ic v(xc10_0.q)={vdd} v(xc10_0.qb)=0
.ic v(xc10_1.q)=0 v(xc10_1.qb)={vdd}
.ic v(xc11_0.q)=0 v(xc11_0.qb)={vdd}
.ic v(xc11_1.q)={vdd} v(xc11_1.qb)=0
.ic v(xc12_0.q)={vdd} v(xc12_0.qb)=0
.ic v(xc12_1.q)=0 v(xc12_1.qb)={vdd}
.ic v(xc13_0.q)=0 v(xc13_0.qb)={vdd}
.ic v(xc13_1.q)={vdd} v(xc13_1.qb)=0
.ic v(xc14_0.q)={vdd} v(xc14_0.qb)=0
.ic v(xc14_1.q)=0 v(xc14_1.qb)={vdd}
.ic v(xc15_0.q)=0 v(xc15_0.qb)={vdd}
.ic v(xc15_1.q)={vdd} v(xc15_1.qb)=0

.control
save v(vdd) v(pcb) v(wl0) v(wl1) v(wen) v(sae) v(so) v(sob)
+ v(bl0) v(blb0) v(bl1) v(blb1)
+ v(xc0_0.q) v(xc0_0.qb) v(xc0_1.q) v(xc0_1.qb) v(xc1_0.q) v(xc1_0.qb) v(xc1_1.q) v(xc1_1.qb)
tran 2p 43n

* levels
meas tran supply find v(vdd) at=0.2n > /dev/null
let level_half = supply/2
let level_near = supply - 0.05
set half = "$&level_half"
set near = "$&level_near"

* discharge
meas tran dis_bl0 find v(bl0) at=1.4n > /dev/null
meas tran dis_blb0 find v(blb0) at=1.4n > /dev/null
meas tran dis_bl1 find v(bl1) at=1.4n > /dev/null
meas tran dis_blb1 find v(blb1) at=1.4n > /dev/null
let dis_a = (dis_bl0 + dis_blb0 + abs(dis_bl0 - dis_blb0))/2
let dis_b = (dis_bl1 + dis_blb1 + abs(dis_bl1 - dis_blb1))/2
let discharge_mv = 1000*(dis_a + dis_b + abs(dis_a - dis_b))/2

* precharge from ground and after each write
meas tran pre_bl0 trig v(pcb) val=$half fall=1 td=1.4n targ v(bl0) val=$near rise=1 td=1.4n > /dev/null
meas tran pre_blb0 trig v(pcb) val=$half fall=1 td=1.4n targ v(blb0) val=$near rise=1 td=1.4n > /dev/null
meas tran pre_bl1 trig v(pcb) val=$half fall=1 td=1.4n targ v(bl1) val=$near rise=1 td=1.4n > /dev/null
meas tran pre_blb1 trig v(pcb) val=$half fall=1 td=1.4n targ v(blb1) val=$near rise=1 td=1.4n > /dev/null
meas tran pre_w1 trig v(pcb) val=$half fall=1 td=5.3n targ v(bl0) val=$near rise=1 td=5.3n > /dev/null
meas tran pre_w2 trig v(pcb) val=$half fall=1 td=10.3n targ v(blb1) val=$near rise=1 td=10.3n > /dev/null
meas tran pre_w3 trig v(pcb) val=$half fall=1 td=15.3n targ v(blb0) val=$near rise=1 td=15.3n > /dev/null
meas tran pre_w4 trig v(pcb) val=$half fall=1 td=20.3n targ v(bl1) val=$near rise=1 td=20.3n > /dev/null
let pre_a = (pre_bl0 + pre_blb0 + abs(pre_bl0 - pre_blb0))/2
let pre_b = (pre_bl1 + pre_blb1 + abs(pre_bl1 - pre_blb1))/2
let pre_c = (pre_w1 + pre_w2 + abs(pre_w1 - pre_w2))/2
let pre_d = (pre_w3 + pre_w4 + abs(pre_w3 - pre_w4))/2
let pre_ab = (pre_a + pre_b + abs(pre_a - pre_b))/2
let pre_cd = (pre_c + pre_d + abs(pre_c - pre_d))/2
let precharge_ns = 1e9*(pre_ab + pre_cd + abs(pre_ab - pre_cd))/2

* writes: 0 into row 0 column 0, 1 into row 0 column 1, 1 into row 1 column 0, 0 into row 1 column 1
let cell00 = v(xc0_0.q) - v(xc0_0.qb)
let cell01 = v(xc0_1.q) - v(xc0_1.qb)
let cell10 = v(xc1_0.q) - v(xc1_0.qb)
let cell11 = v(xc1_1.q) - v(xc1_1.qb)
meas tran wr_t1 trig v(wen) val=$half rise=1 td=3n targ cell00 val=0 cross=1 td=3n > /dev/null
meas tran wr_t2 trig v(wen) val=$half rise=1 td=8n targ cell01 val=0 cross=1 td=8n > /dev/null
meas tran wr_t3 trig v(wen) val=$half rise=1 td=13n targ cell10 val=0 cross=1 td=13n > /dev/null
meas tran wr_t4 trig v(wen) val=$half rise=1 td=18n targ cell11 val=0 cross=1 td=18n > /dev/null
let wr_a = (wr_t1 + wr_t2 + abs(wr_t1 - wr_t2))/2
let wr_b = (wr_t3 + wr_t4 + abs(wr_t3 - wr_t4))/2
let write_ns = 1e9*(wr_a + wr_b + abs(wr_a - wr_b))/2
meas tran wr_v1 find cell00 at=7.5n > /dev/null
meas tran wr_v2 find cell01 at=12.5n > /dev/null
meas tran wr_v3 find cell10 at=17.5n > /dev/null
meas tran wr_v4 find cell11 at=22.5n > /dev/null
let write_ok = 0
if wr_v1 lt -level_half
  let write_ok = write_ok + 1
end
if wr_v2 gt level_half
  let write_ok = write_ok + 1
end
if wr_v3 gt level_half
  let write_ok = write_ok + 1
end
if wr_v4 lt -level_half
  let write_ok = write_ok + 1
end

* reads back in the same order, SO sampled after precharge has returned
let out_diff = v(so) - v(sob)
* Both outputs rest low and only one rises, so their sum crosses half VDD with it.
let out_sum = v(so) + v(sob)
meas tran rd_v1 find out_diff at=26.5n > /dev/null
meas tran rd_v2 find out_diff at=31.5n > /dev/null
meas tran rd_v3 find out_diff at=36.5n > /dev/null
meas tran rd_v4 find out_diff at=41.5n > /dev/null
let read_ok = 0
if rd_v1 lt -level_half
  let read_ok = read_ok + 1
end
if rd_v2 gt level_half
  let read_ok = read_ok + 1
end
if rd_v3 gt level_half
  let read_ok = read_ok + 1
end
if rd_v4 lt -level_half
  let read_ok = read_ok + 1
end
meas tran sa_t1 trig v(sae) val=$half rise=1 td=23n targ out_sum val=$half rise=1 td=23n > /dev/null
meas tran sa_t2 trig v(sae) val=$half rise=1 td=28n targ out_sum val=$half rise=1 td=28n > /dev/null
meas tran sa_t3 trig v(sae) val=$half rise=1 td=33n targ out_sum val=$half rise=1 td=33n > /dev/null
meas tran sa_t4 trig v(sae) val=$half rise=1 td=38n targ out_sum val=$half rise=1 td=38n > /dev/null
let sa_a = (sa_t1 + sa_t2 + abs(sa_t1 - sa_t2))/2
let sa_b = (sa_t3 + sa_t4 + abs(sa_t3 - sa_t4))/2
let sense_ns = 1e9*(sa_a + sa_b + abs(sa_a - sa_b))/2

* bitline split 1 ns after the wordline, signed so that the read value makes it positive
let split1 = v(blb0) - v(bl0)
let split2 = v(bl1) - v(blb1)
let split3 = v(bl0) - v(blb0)
let split4 = v(blb1) - v(bl1)
meas tran wl_t1 when v(wl0)=$half rise=1 td=23n > /dev/null
meas tran wl_t2 when v(wl0)=$half rise=1 td=28n > /dev/null
meas tran wl_t3 when v(wl1)=$half rise=1 td=33n > /dev/null
meas tran wl_t4 when v(wl1)=$half rise=1 td=38n > /dev/null
let at_time = wl_t1 + 1n
set at1 = "$&at_time"
let at_time = wl_t2 + 1n
set at2 = "$&at_time"
let at_time = wl_t3 + 1n
set at3 = "$&at_time"
let at_time = wl_t4 + 1n
set at4 = "$&at_time"
meas tran sp_1 find split1 at=$at1 > /dev/null
meas tran sp_2 find split2 at=$at2 > /dev/null
meas tran sp_3 find split3 at=$at3 > /dev/null
meas tran sp_4 find split4 at=$at4 > /dev/null
let sp_a = (sp_1 + sp_2 - abs(sp_1 - sp_2))/2
let sp_b = (sp_3 + sp_4 - abs(sp_3 - sp_4))/2
let split_mv_at_1ns = 1000*(sp_a + sp_b - abs(sp_a - sp_b))/2

* split rate between 50 and 150 mV, slowest of the four reads
meas tran lo_1 when split1=0.05 rise=1 td=23n > /dev/null
meas tran hi_1 when split1=0.15 rise=1 td=23n > /dev/null
meas tran lo_2 when split2=0.05 rise=1 td=28n > /dev/null
meas tran hi_2 when split2=0.15 rise=1 td=28n > /dev/null
meas tran lo_3 when split3=0.05 rise=1 td=33n > /dev/null
meas tran hi_3 when split3=0.15 rise=1 td=33n > /dev/null
meas tran lo_4 when split4=0.05 rise=1 td=38n > /dev/null
meas tran hi_4 when split4=0.15 rise=1 td=38n > /dev/null
let rise_a = ((hi_1 - lo_1) + (hi_2 - lo_2) + abs((hi_1 - lo_1) - (hi_2 - lo_2)))/2
let rise_b = ((hi_3 - lo_3) + (hi_4 - lo_4) + abs((hi_3 - lo_3) - (hi_4 - lo_4)))/2
let rise_max = (rise_a + rise_b + abs(rise_a - rise_b))/2
let split_rate_mv_per_ns = 1e-7/rise_max

* split at the sense enable, smallest of the four reads
meas tran sae_t1 when v(sae)=$half rise=1 td=23n > /dev/null
meas tran sae_t2 when v(sae)=$half rise=1 td=28n > /dev/null
meas tran sae_t3 when v(sae)=$half rise=1 td=33n > /dev/null
meas tran sae_t4 when v(sae)=$half rise=1 td=38n > /dev/null
set at1 = "$&sae_t1"
set at2 = "$&sae_t2"
set at3 = "$&sae_t3"
set at4 = "$&sae_t4"
meas tran ss_1 find split1 at=$at1 > /dev/null
meas tran ss_2 find split2 at=$at2 > /dev/null
meas tran ss_3 find split3 at=$at3 > /dev/null
meas tran ss_4 find split4 at=$at4 > /dev/null
let ss_a = (ss_1 + ss_2 - abs(ss_1 - ss_2))/2
let ss_b = (ss_3 + ss_4 - abs(ss_3 - ss_4))/2
let split_mv_at_sae = 1000*(ss_a + ss_b - abs(ss_a - ss_b))/2

* figures
echo "write_ok = $&write_ok"
echo "read_ok = $&read_ok"
echo "split_mv_at_1ns = $&split_mv_at_1ns"
echo "split_rate_mv_per_ns = $&split_rate_mv_per_ns"
echo "split_mv_at_sae = $&split_mv_at_sae"
echo "sense_ns = $&sense_ns"
echo "write_ns = $&write_ns"
echo "precharge_ns = $&precharge_ns"
echo "discharge_mv = $&discharge_mv"
.endc

.end
