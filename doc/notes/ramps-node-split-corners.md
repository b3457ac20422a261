# Node split at the header start away from tt

The own row node_split holds the largest split between the two nodes of any cell, taken
when VDDA first passes 50 mV after PORB, to 5 mV. In the whole sign-off run of commit
cd46de1 (ramps bench, schematic, two samples a corner) it was met at tt (0.0004 and
0.48 mV) and missed everywhere else: 6.4 to 7.0 mV at ss_cold and fs_cold, 15 and 17 mV at
sf_hot and 90 and 95 mV at ff_hot. This note records what the run's own files show. No
fix has been tried yet.

## What the run shows

The ramps bench writes each cell's split at the header start (ramp_a.txt) and the
threshold offsets of its two pull-ups (thresholds.txt). A short script read both files for
every sample and compared the split with the pull-up threshold difference:

| Corner | Split, sigma over 256 cells | Correlation with the pull-up difference |
|---|---|---|
| tt | 0.00 and 0.16 mV | 0.03 and 0.06 |
| ss_cold | 2.5 and 2.2 mV | 0.05 and 0.05 |
| fs_cold | 2.5 and 2.3 mV | 0.15 and 0.17 |
| sf_hot | 5.3 and 4.8 mV | 0.03 and 0.04 |
| ff_hot | 32 and 25 mV | 0.93 and 0.91 |

At ff_hot the split follows the pull-ups. The fast, hot pull-ups already conduct enough
before VDDA reaches 50 mV for the cells to have begun resolving, so the row samples a
resolution in progress there rather than a skew. The share of cells that follow their
pull-up sign was 93.8 and 96.1% at ff_hot.

At the other corners the split has nothing to do with the pull-ups, so it comes from the
nMOS side of the cell. Since PORB moved to the clamp, FLUSH ends just as the header starts,
and the falling wordlines kick every node below ground through the access devices. Charge
injection that differs with each access device's threshold would give a split of this
kind, but that has not been checked. sf_hot, with fast nMOS, has both the largest such
split and the lowest pull-up share (87.9 and 90.2%), which fits.

That check was made later with single-cell stand-ins, and the kick is the cause. A slower
wordline fall after the flush closed the row at ff_hot, as Node split at ff_hot describes.
