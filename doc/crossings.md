# Crossings of the operating ranges

The sign-off corners pair the process corner with the supply, temperature and passives that make it worst in the usual sense. ss_cold is slow silicon at 1.62 V and -5 C with high resistors and capacitors, and ff_hot is fast silicon at 1.98 V and 85 C with low ones. A circuit can still fail where the ranges cross the other way, for example where a fast process meets a slow RC timer, or where a bias resistor and a capacitor move against the transistors that they time. Before the corners count as closed, we run each block's shortest testbench once at four such crossings. These are design runs outside CI. The rows of sign-off run only at its own five corners.

| Crossing | Process | VDD (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 | -5 | low |
| ff_hot_lowvdd | ff | 1.62 | 85 | high |
| tt_rchigh | tt | 1.8 | 25 | high |
| tt_rclow | tt | 1.8 | 25 | low |

The corners are in tools/design.toml, beside the sign-off benches that the runs use. Every run was made on the schematics of commit c970cf5 (no drawn block, no model), with nominal devices except column_offset (8 mismatch samples) and ramps (2), which use signoff's fixed seeds:

    signoff sim tools/design.toml BENCH --corner CROSSING -j 1

A figure is met or missed against the row of the sign-off configuration (the locked limits or the own rows of the macro's configuration) that reads it as BENCH.NAME. Where a bench prints a figure more than once (one line for each board ramp), the worst line is shown. Only the header, the row decoder and column_offset's data line resistors contain kit passives, so the column slice, the bit cell and the control timing give the same figures at both tt crossings. We ran them anyway, since they cost little.

## Header

The header is where the crossings matter, because its timers (flush timer, start delay) and its gate bias are kit resistors and capacitors. High passives slow the delay and the VDDA ramp, low passives shorten them, and the detector's trip follows the nMOS threshold and the temperature.

`benches/header.sp` (100 ns, 2 us, 10 us and 1 ms board ramps):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| detector_rise_v (V) | detector_level, 1.1 to 1.5 | 1.444 | 1.133 | 1.295 | 1.330 |
| hysteresis_mv | detector_hysteresis, at least 50 | 121.8 | 102.8 | 111.6 | 113.8 |
| detector_rise_10us_v (V) | detector_level_10us, 1.1 to 1.5 | 1.466 | 1.179 | 1.328 | 1.351 |
| hysteresis_10us_mv | detector_hysteresis_10us, at least 50 | 166.6 | 170.6 | 176.9 | 153.9 |
| wl_margin_us | wordline_margin, at least 2 | 4.196 | 7.390 | 7.446 | 4.127 |
| delay_us | start_delay, at least 4.5 | 5.695 | 9.169 | 9.147 | 5.472 |
| start_margin_us | start_margin, at least 0 | 5.224 | 7.499 | 7.522 | 3.677 |
| vdda_rise_us | vdda_rise, 0.5 to 3 | 1.079 to 1.084 | 1.903 | 1.682 | 1.012 |
| slope_diff_pct | vdda_slope_match, at most 2 | 0.0001 | 0.00001 | 0.003 | 0.003 |
| vdda_min_mv | vdda_lowest, at least -50 | -0.24 | -0.17 | -0.15 | -0.22 |
| porb_to_rdy_us | ready_time, at most 15 | 7.14 | 12.40 | 11.85 | 7.21 |
| bias_ua | header_bias, at most 5 | 2.39 | 1.93 | 2.08 | 2.73 |
| vdda_flush_mv (highest VDDA before the flush timer ends) | none | 23.6 | 85.6 | 34.8 | 30.4 |
| Every row | | met | met | met | met |

`benches/header_dip.sp` (8 ns dip to 1.0 V at 18 us, after RDY):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| dip_porb_low_ns | dip_flush, at least 300 | 6186 | 10048 | 9946 | 5945 |
| dip_flush_after_clamp_ns | dip_flush_after_clamp, at least 300 | 553 | 931 | 867 | 509 |
| dip_rdy_fell | dip_ready, at least 1 | 1 | 1 | 1 | 1 |
| dip_hg_return_ns | none | 14.0 | 13.2 | 12.9 | 11.6 |
| dip_clamp_ns | none | 16.4 | 16.4 | 15.9 | 14.0 |
| Every row | | met | met | met | met |

`benches/headerloop.sp` (loop gain of the Miller loop at mid-ramp by Tian's method, array as load):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| phase_margin_deg | header_phase_margin, at least 45 | 100.0 | 101.3 | 97.7 | 97.8 |
| unity_gain_mhz | none | 3.22 | 3.03 | 2.32 | 3.60 |
| loop_peak_db | none | 20.5 | 14.2 | 17.6 | 17.5 |
| loop_charge_ua (VDDA hold current at mid-ramp) | none | 7.90 | 12.80 | 7.60 | 10.39 |
| Every row | | met | met | met | met |

header_phase_margin is a locked row, so signoff judged it itself in each of these runs. The clamp was off at mid-ramp in all four operating points (loop_clamp_v below 1 uV).

Two figures come closer to their limits at a crossing than at any sign-off corner (the sign-off figures are those of the whole sign-off run in the section Results of Eismark):

- PORB to RDY is 12.40 us at ff_hot_lowvdd, against 11.91 us at ss_cold, the slowest sign-off corner. The high bias resistor starves the gate driver, and 1.62 V leaves it less headroom, so both the start delay and the HG slew are long while fast silicon does nothing to shorten them. The margin to 15 us is 2.6 us.
- The detector's rising trip on the 1 ms ramp is 1.133 V at ff_hot_lowvdd, 33 mV above the 1.1 V floor, against 1.138 V at sf_hot. The trip is one nMOS threshold over the divider ratio, lowest with fast nMOS at 85 C, and a high-resistance load RL lowers the current that DN must sink to trip, so high passives take it a little lower than at ff_hot (1.162 V).

VDDA rises to 61.8, 84.8 and 85.6 mV early in the 100 ns, 2 us and 10 us board ramps at ff_hot_lowvdd (at 0.05, 0.74 and 2.96 us), before the detector has tripped. No row reads vdda_flush_mv, and it is larger here than at the other three crossings (23.6 to 34.8 mV). The flush timer starts only once VDDA is back below 50 mV, and the cells sit on their grounded bitlines throughout, as for the 0.18 to 0.23 V seen with the lumped load in Header design notes, section Open points.

The start delay is shortest with low passives, 5.47 us at tt_rclow and 5.70 us at ss_cold_rclow, against 5.37 us at ff_hot. It stays above 4.5 us because the delay is an RC time, and ff_hot already takes the low passives with the fast process.

## Column periphery

`benches/column.sp` (two columns of 16 cells with their column mux, sense amplifier and write driver, cells on VDD, SAE a fixed 0.6 ns after the wordline source edge):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| write_ok | column_writes, at least 4 | 4 | 4 | 4 | 4 |
| read_ok | column_reads, at least 4 | 4 | 4 | 4 | 4 |
| split_mv_at_sae | none | 128.6 | 612.0 | 895.2 | 895.2 |
| sense_ns | none | 0.128 | 0.071 | 0.066 | 0.066 |
| write_ns | none | 0.544 | 0.370 | 0.317 | 0.317 |
| precharge_ns | none | 0.624 | 0.388 | 0.423 | 0.423 |
| discharge_mv | none | 12.0 | 2.7 | 1.2 | 1.2 |
| Every row | | met | met | met | met |

The slice has no kit passives, so ss_cold_rclow is the ss_cold case, and a design run of the same bench at ss_cold gave every figure the same to the last digit. Its split at SAE is 128.6 mV, under the 150 mV that the bench's fixed SAE delay is meant to leave at ss_cold (the comment beside sae_delay in the deck), and the sense amplifier still reads every cell right. No row reads this figure. In the core, SAE comes from the replica bitline and not from a fixed delay, and the own row sae_split holds the core's split to 150 mV at the sign-off corners.

`benches/column_offset.sp` (bisection on the data line split, then 150 mV reads both ways, 8 mismatch samples a crossing):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| offset_mv, lowest to highest of 8 | none | -33.8 to 26.6 | -34.7 to 27.3 | -34.9 to 27.4 | -35.0 to 27.5 |
| offset_mv, sigma of 8 | none | 18.9 | 19.5 | 19.5 | 19.6 |
| sense150_ok, every sample | sense_150mv, at least 2 | 2 | 2 | 2 | 2 |
| sense150_ns, slowest sample | none | 0.119 | 0.084 | 0.081 | 0.081 |
| Every row | | met | met | met | met |

The seeds are the same at every crossing, so the eight samples are the same devices throughout and the offsets move by about 1 mV. The worst offset of 35 mV leaves more than 100 mV of the 150 mV split.

## Bit cell

`benches/snm.sp` with its post script (read butterfly of the two halves):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| read_snm_mv | read_snm, at least 150 | 409.9 | 391.6 | 440.1 | 440.1 |

Every run met read_snm, and signoff judged this locked row itself in each run. The lowest sign-off figure is 369 mV at sf_hot, so the crossings are not the worst case for the cell.

## Control timing

`tools/ctrl_phase.sp` holds the address registers, the access phase and the column select gates, with six delay candidates side by side. Candidate 5 (clkdlybuf4s50_1) is the one in ctrl. Its figures are the register clock to Q (dq5), the clock to the access phase (dac5), the margin between them and the highest level of both write selects at once (glitch5):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| dq5 (ps) | none | 394.1 | 245.7 | 244.3 | 244.3 |
| dac5 (ps) | none | 871.9 | 588.3 | 545.5 | 545.5 |
| margin5 (ps) | none | 477.8 | 342.6 | 301.2 | 301.2 |
| glitch5 (mV) | none | 1.2 | 1.4 | 1.5 | 1.5 |
| glitch0 (mV), the path without delay | none | 604.6 | 59.1 | 158.6 | 158.6 |

No row reads this deck. The glitch is the quantity that the own row write_select_overlap (at most 0.1 V) holds in the readwrite bench, and it stays below 2 mV at every crossing. The phase starts 301 to 478 ps after the address has switched. With the fast process at 1.62 V, the margin is 343 ps, more than the 228 ps given for ff_hot at 1.98 V in Reads of the other column at ss_cold, section Fix.

## Core read path

`benches/parkedread.sp` with its post script (core from the powered state, a write and a read, then CLK held high for 4 us):

| Figure | Row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| wl_parked_v (uV) | wordline_parked, at most 0.1 V | 2.4 | 7.3 | 4.4 | 4.4 |
| state_held | parkedread_state, at least 1 | 1 | 1 | 1 | 1 |
| state_gap_mv | none | 0.001 | 0.019 | 0.001 | 0.008 |
| state_rdy_low_v | none | 1.616 | 1.615 | 1.795 | 1.795 |
| cq0_read_v | none | 1.62 | 1.62 | 1.8 | 1.8 |
| Every row | | met | met | met | met |

`tools/core_read.sp` (the core with four writes and five reads at 50 MHz, then CLK held high for 3 us). No row reads this deck. Its figures stand for those of the readwrite and readpower benches, so the table compares them with the rows on those figures. Reads 4 to 8 are the five reads, and each range runs over them:

| Figure | Nearest row and limit | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow |
|---|---|---|---|---|---|
| split_mv (bitlines at SAE) | sae_split, at least 150 | 333 to 399 | 224 to 243 | 329 to 376 | 329 to 376 |
| dl_split_mv (data lines at SAE) | none | 211 to 256 | 147 to 161 | 207 to 242 | 207 to 242 |
| swing_v (bitline at SAE) | bitline_swing, at most 0.5 | 0.32 to 0.39 | 0.21 to 0.23 | 0.31 to 0.36 | 0.31 to 0.36 |
| clk_to_sae_ns | none | 2.42 to 2.48 | 1.62 to 1.67 | 1.51 to 1.54 | 1.51 to 1.54 |
| access_ns, reads 5 to 8 | access_time, at most 5 | 3.16 to 3.35 | 2.10 to 2.25 | 1.98 to 2.09 | 1.98 to 2.09 |
| access_ns_4 (first read) | access_time, at most 5 | 3.38 | 2.25 | 21.99, not a valid figure | 21.99, not a valid figure |
| wl_unselected_v | wordline_unselected, at most 0.1 | 0.038 | 0.054 | 0.050 | 0.050 |
| park_wl_max_v (uV) | wordline_parked, at most 0.1 V | 0.017 | 6.4 | 0.80 | 0.80 |
| park_rbl_max_v (uV) | none | 0.017 | 8.6 | 0.085 | 0.088 |
| park_supply_ua | none | 2.30 | 2.72 | 2.01 | 2.64 |
| read_supply_uw | read_power, at most 200, typical only | 195.5 | 203.7 | 245.9 | 247.1 |

Every read returned the right bit on CQ0 at every crossing (1, 0, 1, 0, 1 from the waveform), and every figure compared with a row meets it, with two exceptions that are not misses of the circuit.

At both tt crossings access_ns_4 is 21.99 ns. CQ0 sat at 1 from time zero, so the first read, which also returns 1, did not move it, and the measure found the second read's edge 20 ns later (1.99 ns after its own clock). The output latches have no reset, and their state at time zero is whatever the operating point chose. The deck meant to start from a stand-in header (ideal sources that raise RDY at 6 ns), but tools/design.toml lists the header as a cell, so signoff drops the deck's own header subcircuit and the core runs on the real header from its operating point, which is already the ready state. The fix belongs in tools/core_read.py: time only reads that follow a read of the other value, for example by adding an untimed read of word 1 ahead of the first timed read. Until then access_ns_4 is valid only where CQ0 starts at 0 (here ss_cold_rclow and ff_hot_lowvdd).

read_supply_uw is the core's supply over four reads. The read_power row holds readpower.power_uw at tt alone, and the 246 and 247 uW at the tt crossings belong to the open read power item (235 uW in the readpower bench at tt). The 203.7 uW at ff_hot_lowvdd is judged by no row.

The data line split at SAE is 147 mV at ff_hot_lowvdd, 3 mV under the 150 mV at which sense_150mv tests the sense amplifier. The worst offset of the eight column_offset samples at that crossing is 35 mV, so the read holds, but this is the smallest margin of the read path at any crossing.

## Power-up at ff_hot_lowvdd and ss_cold_rclow

The header's figures sit closest to their limits at ff_hot_lowvdd, and the start delay is short at ss_cold_rclow, so we also ran the ramps bench at both with two mismatch samples (`--samples 2`). It powers the core up three times on one sample, after 100 ns, 100 ns again and 2 us board ramps, and reads every cell.

At ff_hot_lowvdd:

| Figure | Row and limit | Sample 1 | Sample 2 | Status |
|---|---|---|---|---|
| flip_pct | ramp_flips, at most 3 | 0 | 0.39 | met |
| repeat_flips | repeat_flips, exactly 0 | 0 | 0 | met |
| follow_pct | pullup_share, at least 90 | 98.4 | 97.3 | met |
| split_mv | node_split, at most 5 | 5.08 | 4.93 | missed in sample 1 |
| level_mv | node_level, at most 20 | 4.43 | 4.33 | met |
| ones_pct | none | 49.2 | 46.1 | |
| unresolved | none | 0 | 0 | |

At ff_hot_lowvdd the one miss is node_split, by 0.08 mV. It is the open item that node_split already has at ff_hot (4.92 and 5.24 mV in design runs of the same bench), and not a new failure of the crossing. The header starts 9.80 and 10.15 us into the 100 ns ramp, and the split is taken when VDDA first passes 50 mV. Over the 256 cells it has 1.8 mV of sigma and correlates with the pull-up threshold difference at 0.62 and 0.63, so about 40% of its variance is the hot pull-ups already charging their nodes from the rising VDDA. That is the resolution we want, begun before the sample point. The rest does not follow the pull-ups, like the split that Node split at the header start away from tt describes at the other corners, and its source has not been checked.

We propose no change to the row or to where it is sampled. The VDDA ramp here is slower than at ff_hot (1.90 against 1.03 us from 10 to 90%), which gives the pull-ups more time, yet the split is no larger, so it seems set by the VDDA level rather than by the time taken to reach it. The first step is a single-cell run at ff_hot with VDDA held at 50 mV and the cell's own devices offset one at a time, to find which of them set the split. If the access devices' leakage onto the grounded bitlines is the part that does not follow the pull-ups, longer access devices (lower leakage, with the cell ratio kept at 2 or more) would shrink it; if the pull-ups dominate, the split is the wanted resolution and the design cannot shrink it without slowing the pull-ups themselves. Neither has been simulated.

The row decoder's wordline fall after the flush was later made slower, since single-cell stand-ins showed that the fall's last part kicks the nodes below ground by an amount that follows each access device's threshold (Node split at ff_hot). With it, the ramps bench at ff_hot_lowvdd gave 3.91 and 4.79 mV of node split, and the header bench at ss_cold_rclow and tt_rclow gave 2.57 and 2.78 us of wordline margin, against 4.20 and 4.13 us in the table above (design runs of commit 2cd2328, schematic). The other tables here are from the earlier row decoder.

At ss_cold_rclow:

| Figure | Row and limit | Sample 1 | Sample 2 | Status |
|---|---|---|---|---|
| flip_pct | ramp_flips, at most 3 | 1.17 | 51.2 | missed in sample 2 |
| repeat_flips | repeat_flips, exactly 0 | 0 | 0 | met |
| follow_pct | pullup_share, at least 90 | 99.2 | 48.4 | missed in sample 2 |
| split_mv | node_split, at most 5 | 2.21 | 2.14 | met |
| level_mv | node_level, at most 20 | 17.4 | 18.1 | met |
| ones_pct | none | 49.2 | 53.5 | |
| unresolved | none | 0 | 0 | |

Sample 2 misses the binding row ramp_flips and the own row pullup_share by far. Its cells resolved cleanly when the header started (split 2.1 mV, every cell resolved at the end, the two 100 ns ramps alike cell for cell), but afterwards only 48.4% of them hold the value of their pull-up threshold difference after the 100 ns ramps and 60.5% after the 2 us ramp, where sample 1 has 99.2 and 98.0%. So the power-up values were set by something other than the pull-ups, after the cells had resolved.

The run's own waveform (powerup.txt, 100 ns ramp) shows when. VDDA had reached 1.6185 V when, at 7.911 us, it fell by 167 mV in 4 ns and HG fell with it through the Miller capacitor. That is exactly where RDY rises in sample 2. In sample 1, RDY rose at 7.727 us and VDDA moved by less than 0.1 mV. With RDY, BLDIS falls, precharge lifts the bitlines to VDD, the row decoder's footer bypasses its current limiter, and ctrl's registers leave reset. A drop of that size while HG is already 1.1 V below VDD means the array drew far more than its rest current for a few nanoseconds, so we think a wordline (or all of them through the footer) opened while the bitlines were still at ground or in the middle of precharge, and rewrote the cells. The saved nodes do not include the wordlines, BLDIS or PCB, so this is not shown yet.

A design run of the same bench at the sign-off corner ss_cold (2 samples, 21.6 CPU-minutes) shows the same failure, so it is not the crossing's. Sample 2 there gave 64.8% of flips and 35.5% of pull-up share, with VDDA falling to 1.423 V as RDY rose at 13.126 us, while sample 1 met both rows (0.39% and 98.8%) with no drop at its RDY (12.846 us). The binding row ramp_flips is therefore missed at ss_cold by the present schematic, and the next whole sign-off run will show it.

The drop turned out to come from the integration and not from the circuit. The same failure at sf_hot, rerun with the wordlines, BLDIS, PCB and the cells saved, kept every wordline below 5 mV across RDY, and a largest step of 2 ns removed the drop. A 10 ns step that ended just as the ready detector tripped had come out with VDDA and HG far too low (Resolved cells flipped by one step across the rise of RDY, section Gear with the default time-step tolerance). The power-up benches now carry a bench-only pacer that forces short steps while the detector trips. With it, the ramps bench at ss_cold (design run, two samples) gave 0.39 and 1.56% of flips and 98.8 and 97.3% of pull-up share, so no new row and no change to the row decoder were needed.

## CPU time

Each figure is the CPU time of one run in minutes, user and system time of the whole `signoff sim` command from `/usr/bin/time`, on this 8-core machine while other work held a load of 8 to 15. The tt column is the figure in CI time for comparison.

| Bench | ss_cold_rclow | ff_hot_lowvdd | tt_rchigh | tt_rclow | tt, CI time |
|---|---|---|---|---|---|
| header | 18.1 (13.7 in ngspice) | 19.3 (14.8 in ngspice) | 8.4 | 8.7 | 4.9 |
| header_dip | 4.6 | 4.4 | 3.5 | 3.5 | 2.5 |
| headerloop | 3.0 | 2.4 | 3.2 | 3.1 | 1.9 |
| column | 0.79 | 0.79 | 0.91 | 0.94 | 0.9 |
| column_offset, 8 samples | 0.75 | 0.68 | 0.68 | 0.80 | 0.09 a sample |
| snm | 0.03 | 0.03 | 0.03 | 0.03 | 0.02 |
| ctrl_phase | 4.9 | 5.0 | 4.3 | 4.9 | not timed |
| parkedread | 2.1 | 1.5 | 2.4 | 2.9 | 2.2 (ff_hot) |
| core_read | 3.7 | 3.2 | 3.5 | 3.3 | not timed |
| ramps, 2 samples | 21.1 (2 at once) | 13.1 (one after the other) | | | 6.6 a sample, 21.6 for 2 at ss_cold |

The first two header runs were started without `-j 1`, and signoff itself then took about 4.5 minutes of CPU beside ngspice in each. The ngspice time, read from the process table every 5 s, is given beside them. All runs together took about 190 CPU-minutes, at most two at a time.

## What was not run

All nine benches ran once at each of the four crossings (36 runs), every run finished, and none missed a row. The ramps bench ran once more at ff_hot_lowvdd and at ss_cold_rclow, with two samples each. It missed node_split in one sample at ff_hot_lowvdd, and ramp_flips and pullup_share in one sample at ss_cold_rclow. Three more design runs were made at sign-off corners to explain a figure, column at ss_cold (0.86 CPU-minutes), core_read at tt (2.98 CPU-minutes, the same 21.99 ns for its first read) and ramps at ss_cold (21.6 CPU-minutes, the same overwrite at RDY in sample 2).

The following were not run:

- mismatch, except in column_offset and the ramps runs. The header, loop, dip, column, bit cell and core runs used nominal devices, and the power-up rows that need samples have figures at ff_hot_lowvdd and ss_cold_rclow alone;
- the whole-core benches that are not a block's shortest (macro, readwrite, readpower, tempflips, remanence, parked, leakage), ramps at the two tt crossings, and cellnoise;
- any extracted layout. Every figure here is from the schematic;
- the crossings in CI. They stay design runs in tools/design.toml, and no row names them.

The next runs we would make are ramps at ss_cold_rclow again with the pacer, ramps at tt_rclow (the shortest start delay after ff_hot), and the readwrite checkerboard at ff_hot_lowvdd, where the data line split at SAE is smallest.
