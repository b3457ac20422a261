# Eismark datasheet

Eismark is a 32 x 8 SRAM macro for SKY130 (sky130_fd_pr devices, 1.62 to 1.98 V,
-5 to 85 C) whose power-up state is read out once as a 256-bit response and then serves
as ordinary memory. The response is a device fingerprint, and its change after aging is
the record that lets a chip maker reject a recycled part.

Every figure below names the run that made it and whether it comes from the schematic
(pre-layout, with estimated wire loads and junction areas on every device that we draw), from
the extracted layout or from the model. In the schematic figures the kit's standard cells
inside our blocks come from the kit's plain netlists, without junction areas or internal
wiring, except where a line says that every kit cell is taken from its layout. The array is drawn and judged on its own (DRC, LVS,
extraction and its leakage on the extracted netlist), but the macro's figures are still
taken on the schematic array.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, any board ramp from 100 ns to 10 us |
| CLK | input | up to 50 MHz, needed once RDY has risen |
| EN, WE | input | access request and write, sampled on the rising CLK |
| A[4:0] | input | word address, A[4:1] the row and A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read |
| RESP | output | power-up response, one bit a cycle, word 0 bit 0 first |
| RESP_VALID | output | high for the 256 cycles that carry RESP |
| READY | output | high once the response is sent, after which EN, WE and A are served |

## Timing

| Parameter | Value | Source |
|---|---|---|
| Clock frequency | up to 50 MHz | sequencer flow, slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty with a 5% derate, setup slack 3.07 ns and hold slack 0.11 ns on the routed sequencer with its extracted parasitics (whole run of 5d2a9ba) |
| Clock to read data, from the core's CLK | 1.74 (ff_hot) to 3.73 ns (ss_cold) | readwrite bench, all five corners, the kit cells inside our blocks plain (whole run of 2db27c7, schematic) |
| Clock to read data, from the CLK pin | 1.83 (ff_hot) to 3.92 ns (ss_cold) | the same runs, through the sequencer's clock gate |
| Clock to read data, from the CLK pin, every kit cell from its layout | 2.12 (ff_hot) to 4.68 ns (ss_cold); on the drawn array 2.18 (ff_hot) to 4.80 ns (ss_cold) | read path bench, all five corners, nominal devices (whole run of 2db27c7, schematic; design runs of tools/readpath_drawn.toml on 2db27c7, extracted array) |
| End of the flush timer to RDY | 7.1 to 11.9 us | header bench, all five corners (whole run of 5d2a9ba, schematic) |
| RDY to READY | 260 clock cycles | sequencer RTL simulation, counted by its logic bench (whole run of 5d2a9ba) |
| Inputs | change half a period before the rising CLK that samples them | as driven by the testbenches; no setup or hold time of the core pins was characterised |

## Operation

A power-up runs through these steps, each of them held to a row of the sign-off:

| Step | What happens |
|---|---|
| 1 | VDD rises. PORB is low, so every wordline is raised (FLUSH) onto bitlines held at ground (BLDIS), the clamp holds VDDA at ground and the header's gate HG follows VDD. Every cell is emptied, whatever it held. |
| 2 | VDD crosses the detector level. PORB rises after a minimum flush time, and FLUSH falls. |
| 3 | A current-starved delay holds the header off until any allowed board ramp has ended. |
| 4 | HG is slewed down, and the Miller capacitor sets the VDDA slope to I/C, whatever the board did. The cells resolve as VDDA passes 0.3 to 0.6 V, each by the threshold mismatch of its own pull-ups. |
| 5 | HG reaches ground, RDY rises, the bitlines are released and precharged. |
| 6 | The sequencer reads words 0 to 31 and sends the 256 bits on RESP, word 0 bit 0 first, with RESP_VALID high for those cycles. |
| 7 | READY rises, and EN, WE, A and D reach the core. |

A dip below the detector's falling level, however short, restarts the sequence at step 1.

An access is started by a rising CLK with EN high. The address and write registers load,
precharge is released, and the selected wordline rises through a decoder whose enable
waits for the new address. On a read, the selected row's replica cell discharges the
replica bitline, which fires the sense amplifiers and ends the wordline, so the bitlines
swing only as far as the sense amplifiers need. The output latches hold Q until the next
read. On a write, the write drivers pull one line of each data pair low while CLK is
high. Precharge returns while CLK is low.

## Figures

Each figure below names its run: the whole sign-off run of commit 5d2a9ba or 2db27c7 (CI on a
clean clone), or a design run. All are from the schematic. The README's table of results lists every row, with its
corners.

| Figure | Value | Conditions |
|---|---|---|
| Ones in the power-up response | 50.4 and 50.0% | macro, tt, two mismatch samples (2db27c7) |
| Cells changing value between 100 ns and 2 us board ramps | 0 to 0.39% | all five corners, two samples each (2db27c7) |
| Cells changing value between -5 and 85 C | 0.39 and 0.39% | tt, two samples (2db27c7) |
| Clock to read data from the CLK pin | 1.83 to 3.92 ns | ff_hot to ss_cold, the kit cells inside our blocks plain (2db27c7) |
| The same, every kit cell from its layout | 2.12 to 4.68 ns | ff_hot to ss_cold, read path bench, nominal devices (2db27c7) |
| Read static noise margin | 348 mV at worst | all five corners (2db27c7) |
| Read power at 50 MHz | 199.0 and 199.4 uW | tt, two samples, the kit cells inside our blocks plain (2db27c7) |
| The same, every kit cell from its layout | 228.0 and 228.1 uW, over the 200 uW limit | tt, two samples (design run of tools/readpower_kit.sp on 2db27c7, schematic) |
| Array leakage | 0.016 uA | ff_hot, 1.98 V, 85 C, two samples (2db27c7) |
| End of the flush timer to RDY | 7.1 to 11.9 us | all five corners (2db27c7) |
| Readout, RDY to READY | 260 clock cycles | any corner (sequencer RTL, counted by its logic bench in the whole run of 5d2a9ba) |

## Board ramps

A cell's value must come from its own pull-ups and not from the board, so the header holds
the array off until any allowed board ramp has ended and then raises VDDA at its own slope.
The ramp sweep (`make sweep`, document "Ramp sweep") powers one die (sample 1) up on board
ramps of 100 ns to 10 us at tt, ss_cold and ff_hot and compares each power-up with the 100 ns
one of its corner. In the run of commit 1c3c081 (schematic) no cell changed at tt or ff_hot
on any ramp, and at ss_cold 2, 1 and 1 of 256 cells changed on the 2, 5 and 10 us ramps. Those
are two cells whose nodes were within about 0.2 mV of each other when the header started.

![Power-up on 100 ns and 10 us board ramps, tt](img/ramps.png)

![Cells unlike the 100 ns power-up against the board ramp](img/ramp_flips.png)

On the 10 us ramp the header starts only after VDD has settled, and VDDA then rises at the same
slope as on the 100 ns ramp, so the cells see the same supply ramp whatever the board did.
Both plots are drawn by tools/plots.py from the sweep's run folder.

## Aging record

A part's power-up response is compared with the one recorded at provisioning. NBTI raises
|Vt| of the pull-up that conducts while a cell holds its value, so an aged cell leans toward
the value it did not hold, and an aged part shows a larger distance from its record than a
fresh part does between two power-ups. The model (model/) gives each cell's power-up
probability from the six device thresholds of that cell and from the cell noise bench's
sensitivities and noise figure. Its noise figure is an estimate from .noise at the cell's
metastable point. The aging bench holds the model to the transistors: it powers one die up
fresh, shifts each conducting pull-up by 20 mV after the reset, powers it up again, and
hands the same run's thresholds to the model.

| Figure | Value | Source |
|---|---|---|
| Cells that change value after a 20 mV shift, transistors | 44.5 and 47.3% | aging bench, tt, two samples (whole run of 0424346, schematic) |
| The same from the model | 45.2 and 46.6%, so 0.64 and 0.66 points apart | model, from the same runs |
| Cells whose fresh value is the model's likelier value | 98.4 and 99.2% | aging bench and model, same runs |
| Applied shift | 20.0 mV on exactly 256 pull-ups, one a cell | aging bench, same runs |
| Noise figure sigma_n | 2.80 mV at 25 C, 2.79 mV at 85 C | cell noise bench on nominal devices, tt (same runs, schematic), an estimate from .noise |
| p_intra, two power-ups of a fresh part | 4.1 and 3.3% | model, same runs |
| p_inter, before and after aging | 45.2 and 46.6% | model, same runs |
| Response length for an EER below 1e-3, whole array | 34 and 29 bits, judged aged at 7 and 6 or more unlike bits | model, same runs |
| Aging-sensitive cells, 10 power-ups at 25 C and 10 at 85 C | about 0 (expected count below 1e-4) | model, same runs |

No cell of this design qualifies as aging-sensitive. Heat moves a cell's offset by a few
tenths of a millivolt here (the pull-down sensitivity goes from 0.04 to 0.06 pull-up volts per
volt), far less than the 2.8 mV noise figure, so a cell that is stable at both temperatures
never changes sides. The transistors changed one cell of 256 in each of two samples between
-5 and 85 C (0.39 and 0.39%) in the whole run of 2db27c7, and none in that of 5d2a9ba; whether
those two cells lie within the noise figure of their balance point was not checked. A tester
reads the whole response: 34 bits are enough for an EER below 1e-3 on the die above, and the
256 bits of the macro leave a wide margin.

![Power-up against offset, tt](img/aging.png)

The plot shows the model's P(1) against each cell's offset, with the transistors' fresh and
aged values over it, for sample 1 of a design run of commit 6893cc1 that gave the same figures as the whole run. It is drawn by tools/plots.py.

## Power-up and read curves

The power-up below shows the sequence at tt. PORB rises with the header's first conduction,
VDDA then rises at about 1 V/us whatever the board ramp, and RDY follows about 0.4 us after
VDDA has reached VDD, while HG is still on its way to ground.

![Power-up, tt, sample 1 of the ramps bench](img/powerup.png)

The read butterfly of the bit cell, with its wordline at VDD and both bitlines precharged,
gives the read static noise margin (440 mV at tt).

![Read butterfly, tt](img/butterfly.png)

Both plots are drawn by tools/plots.py from the run folder of the whole run of commit 5d2a9ba
(schematic).

## Layout

The drawn array measures 126.54 um by 45.44 um (5750 um2 in the array's sign-off, whole run of
0424346, drawn layout): 16 x 16 bit cells of 6.66 um by 2.48 um, a replica column and a ring of
dummy cells (document "Array layout"). It is clean in DRC and
matches its schematic in LVS in the array's own sign-off, and the extracted array alone leaks
0.0028 to 0.0151 uA (whole run of 0424346, extracted). The macro's figures above are still taken on the schematic
array, since read power on the extracted array misses its limit (document "Read power with the
drawn array's wire loads").

![Drawn array](img/array.png)

![Bit cell](img/bitcell.png)

Both pictures are drawn by layout/draw_png.py from the array's GDS.
