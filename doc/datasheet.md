# Eismark datasheet

Eismark is a 32 x 8 SRAM macro for SKY130 (sky130_fd_pr devices, 1.62 to 1.98 V,
-5 to 85 C) whose power-up state is read out once as a 256-bit response and then serves
as ordinary memory. The response is a device fingerprint, and its change after aging is
the record that lets a chip maker reject a recycled part.

Every figure below names the run that made it and whether it comes from the schematic
(pre-layout, with estimated wire loads and junction areas on every device), from the
extracted layout or from the model. The array is drawn and judged on its own (DRC, LVS,
extraction and its leakage on the extracted netlist), but the macro's figures are still
taken on the schematic array.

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

Each figure below names its run: the whole sign-off run of commit 5d2a9ba (CI on a clean
clone). All are from the schematic. The README's table of results lists every row, with its
corners.

| Figure | Value | Conditions |
|---|---|---|
| Ones in the power-up response | 46.9 and 47.3% | macro, tt, two mismatch samples (5d2a9ba) |
| Cells changing value between 100 ns and 2 us board ramps | 0 to 0.78% | all five corners, two samples each (5d2a9ba) |
| Cells changing value between -5 and 85 C | 0 and 0% | tt, two samples (5d2a9ba) |
| Clock to read data | 1.75 to 3.83 ns | ff_hot to ss_cold (5d2a9ba) |
| Read static noise margin | 348 mV at worst | all five corners (5d2a9ba) |
| Read power at 50 MHz | 197.0 and 198.5 uW | tt, two samples (5d2a9ba) |
| Array leakage | 0.016 uA | ff_hot, 1.98 V, 85 C, two samples (5d2a9ba) |
| End of the flush timer to RDY | 7.1 to 11.9 us | all five corners (5d2a9ba) |
| Readout, RDY to READY | 260 clock cycles | any corner (sequencer RTL, counted by its logic bench in the whole run of 5d2a9ba) |

The power-up below shows the sequence at tt. PORB rises with the header's first conduction,
VDDA then rises at about 1 V/us whatever the board ramp, and RDY follows about 0.4 us after
VDDA has reached VDD, while HG is still on its way to ground.

![Power-up, tt, sample 1 of the ramps bench](img/powerup.png)

The read butterfly of the bit cell, with its wordline at VDD and both bitlines precharged,
gives the read static noise margin (440 mV at tt).

![Read butterfly, tt](img/butterfly.png)

Both plots are drawn by tools/plots.py from the run folder of the whole run of commit 5d2a9ba
(schematic).
