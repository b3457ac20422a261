# Cell sensitivities from a static metastable point

Figures in this note come from design runs of single benches with `signoff sim`, on the schematic.

The first cut of the cell offset took its sensitivities from the DC metastable point of two `bitcell_half` instances closed into a loop on a fixed VDDA. At 0.3 to 0.6 V that point weights a pull-down threshold above a pull-up threshold (0.53 to 0.62 of a gate offset against 0.44 to 0.35), as expected for two subthreshold devices sharing one current. A ramped power-up tells another story. With VDDA rising from ground over 1.7 us, the nodes lag far behind the supply, charged by the pull-ups alone while the pull-downs are still off, and the offset is set during that charging. Bisection on a single cell under an ideal 1.7 us ramp gave a pull-down weight of about 0.07 of a pull-up, twenty times below the static figure.

The cell noise bench now takes every sensitivity from the array's own power-up behind the header, and expresses the offset in pull-up volts, so the two pull-ups are +1 and -1 by definition. The static metastable pair is kept only for the .noise estimate, at the supply where the near-balanced cells resolve.
