# Node split at ff_hot_lowvdd

A design run of the ramps bench at the crossing ff_hot_lowvdd (ff, 1.62 V, 85 C, res and cap
high; schematic, `--samples 2`) gave a largest node split of 5.08 and 4.93 mV when VDDA first
passed 50 mV, so sample 1 missed node_split (at most 5 mV) by 0.08 mV. Every other power-up row
was met (ramp flips 0 and 0.39%, pull-up share 98.4 and 97.3%, node level 4.43 and 4.33 mV).

## Cause

The same row is open at ff_hot (4.92 and 5.24 mV). Read from the run's ramp_a.txt and
thresholds.txt, the split has 1.8 mV of sigma over the 256 cells and correlates with the
pull-up threshold difference at 0.62 and 0.63. About 40% of it is therefore the hot pull-ups
charging their nodes from the rising VDDA before the sample point, and the rest does not follow
the pull-ups. The high passives make the VDDA ramp slower here (1.90 us from 10 to 90%,
against 1.03 us at ff_hot), which gives the pull-ups more time, yet the split is no larger than
at ff_hot.

## Fix

The fix that was made later, a slower wordline fall after the flush, is in Node split at
ff_hot, with its run at this crossing. What follows was the plan before it.

Not yet tried then. Since the slower ramp gives no larger split, the split seems set by the VDDA
level rather than by the time taken to reach it. A single-cell run at ff_hot with VDDA held at
50 mV, offsetting the cell's devices one at a time, should show which of them set it. If the
access devices' leakage onto the grounded bitlines is the part that does not follow the
pull-ups, longer access devices (cell ratio kept at 2 or more) would shrink it. A change must
then be run with the ramps bench at ff_hot and ff_hot_lowvdd.
