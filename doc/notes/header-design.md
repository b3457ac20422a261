# Header design notes

The header brings up VDDA, the array's own supply, at a slope set by its own bias and never by the board's ramp. This note gives the circuit of `cells/header.spice` as it stands, the sizes and currents we chose, and what the benches `benches/header.sp` and `benches/header_dip.sp` show. Every figure below is from the schematic with the real `array` as load, in ngspice, at the corner named.

## Power-up

| Step | Circuit | Set by |
|---|---|---|
| Supply detector | A 3 Mohm res_high_po divider (0.6 uA at 1.8 V) drives DN, an nMOS of W/L 1/1.6 loaded by a 3 Mohm res_high_po RL. DET falls when DN sinks about (VDD/2)/RL, that is at one moderate-inversion nMOS threshold over the divider ratio. | divider ratio 0.46, DN threshold |
| Hysteresis | While the supply is good, PH shorts the top 8% of the divider, which raises the tap and lowers the falling trip by 100 to 170 mV. | RT1 of 0.24 Mohm |
| Flush timer | F charges through a 1 Mohm res_high_po onto 0.5 pF and releases the internal PORBB through a Schmitt inverter. F only charges from FEED, a buffer of the detector's "good" output, so it stays empty while the detector is unsure at low VDD. | RF x CF |
| Delay | CD (2 pF MIM) charges from ground through RD (3.4 Mohm res_high_po) once PORBB is low, into a long-channel Schmitt inverter. | RD x CD, about 6 us at typical |
| Gate driver | HG is held at VDD by XHU until START, then discharged by two bias units, about 1.2 uA at typical, so HG falls and VDDA rises at I/C against the 1 pF Miller capacitor. | RB1 into the diode XMB, CM |
| Clamp and PORB | XCL (4/0.15) holds VDDA at ground until the replica XR (1.5/0.15, against the 10/0.15 header) outruns its sink of a third of the bias current, that is when the header carries about 1.3 uA. The sink is switched off with the clamp, so REP latches high. PORB is the inverse of the clamp's gate, so it rises only now and FLUSH keeps the cells on their grounded bitlines through the whole dead time. | replica ratio, sink |
| Ready | RDY rises when HG falls below about one nMOS threshold (XGLN 2/0.15 against the weak XGLP 0.42/4), gated with START. | |

The bias is a resistor into a diode-connected nMOS, with no loop, so it needs no start-up circuit. The only feedback in the block is the Miller loop through the header, which the array loads as the design review foresaw.

## Dips

A dip below the falling trip is caught twice. DET, on RL, follows a slow fall. A fast dip is caught on DQ, where an lvt pMOS runs from the reservoir YS (2 Mohm and 160 fF) that still holds the old supply, and pulls DQ up within a few nanoseconds when the compensated tap falls. Either sets the flush latch, which holds F at ground until F is below one nMOS threshold, so the whole flush follows even an 8 ns dip. PORB falls within a few nanoseconds, which drops START, so XHU pulls HG back to VDD, RDY falls, CD is emptied and the clamp returns.

We chose a minimum flush of 300 ns: PORB stays low at least 300 ns after VDD is back above the rising trip, at every corner.

## Results
Each line is one design run of `benches/header.sp` (three ramps in one deck) and one of `benches/header_dip.sp` at that corner, schematic, with the 256-cell array and its replica column as load, made with `signoff sim` before PORB was moved to the clamp. The delay and PORB-to-RDY figures are timed from the end of the flush timer, which that move did not change. The sign-off run's figures are in the README. Where a figure is printed for each ramp, the worst of the three is shown.

| Corner | Rising trip (V) | Falling trip (V) | Hysteresis (mV) | Delay (us) | VDDA 10-90% (us) | Slope difference (%) | Lowest VDDA (mV) | PORB to RDY (us) | Start margin, 10 us ramp (us) | Bias (uA) | PORB low after dip (ns) | RDY fell |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.327 | 1.185 | 142 | 7.16 | 1.36 | 0.03 | -0.38 | 9.42 | 5.37 | 2.35 | 544 | 1 |
| ss_cold | 1.439 | 1.274 | 165 | 9.43 | 1.79 | 0.002 | -0.36 | 11.91 | 9.11 | 1.82 | 726 | 1 |
| ff_hot | 1.162 | 1.053 | 109 | 5.36 | 1.03 | 0.02 | -0.44 | 7.84 | 2.50 | 3.01 | 439 | 1 |
| fs_cold | 1.459 | 1.307 | 152 | 7.71 | 1.53 | 0.16 | -0.29 | 9.90 | 7.40 | 2.11 | 620 | 1 |
| sf_hot | 1.138 | 1.024 | 114 | 6.89 | 1.40 | 0.03 | -0.53 | 9.38 | 4.82 | 2.03 | 528 | 1 |

The delay is shortest at ff_hot after a 100 ns ramp. After a 10 us ramp it is longer, because CD charges from ground and the Schmitt trip follows the still-rising supply. The rising trip has 38 mV of margin to 1.1 V at sf_hot and 41 mV to 1.5 V at fs_cold. Those two skewed corners set the spread, since the trip sits on one nMOS threshold.

The dip bench drops VDD to 1.0 V for 8 ns (1 ns edges) at 18 us, after RDY at every corner. HG is back near VDD within 19 to 34 ns and VDDA below 50 mV within 17 to 24 ns, and CD is emptied. With the lumped load we also dipped to 0 V and to 50 mV under each corner's falling trip, and every one gave the whole flush.

Since PORB moved to the clamp, PORB stays low after a dip until the restarted header conducts again, so the table's PORB-low figures (439 to 726 ns) are those of the old release. The dip bench now runs to 32 us, and its design runs after the move (`signoff sim signoff/eismark.toml header_dip --corner C`, commit f9bcab5, schematic) gave PORB low for 5.80 us at ff_hot to 10.12 us at ss_cold, RDY falling at every corner, HG back within 18 to 34 ns and VDDA below 50 mV within 17 to 24 ns.

## Open points

The static bias counts everything the header's VDD pin draws less what it hands to VDDA, averaged over 2 to 3 us after RDY. About 0.3 uA of it at ff_hot is the dip detector's reservoir, which the lvt pMOS draws down to one threshold above the tap.

During a 100 ns board ramp, while VDD is still below one threshold and XCL has no gate drive yet, the header's subthreshold current lifts VDDA to 0.18 to 0.23 V at the five corners (lumped 0.3 pF load, not the array). The clamp pulls it back to ground long before PORB. The header bench does not print this. Regular-Vt pull-ups on the clamp gate and on XHU only took 10 to 40 mV off it.

During a dip with RDY high, VDDA falls with VDD through the header and drags HG 0.56 to 0.79 V below ground through CM (lumped load), until XHU recharges it.
