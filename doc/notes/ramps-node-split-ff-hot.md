# Node split at ff_hot

When FLUSH ends, the sixteen wordlines fall through the row decoder's shared limiter, which now
sinks a quarter of its bias diode's current (about 0.75 uA) instead of half. A wordline takes
about 3 us to reach ground instead of about 1.5 us. The last part of that fall is what kicks the
cell nodes below ground, and with the slower fall the kick is smaller and leaves the two nodes
of a cell closer together when the header starts. This closed node_split (at most 5 mV when VDDA
first passes 50 mV) at ff_hot, where the whole sign-off run of b7e10f4 had missed it at 4.47 and
5.57 mV (schematic, samples 1 and 2).

## Cause

Every node of the array sits on its grounded bitline while FLUSH holds the wordlines high. As a
wordline falls, each access device turns off while its gate is still a few hundred millivolts
above ground, and the rest of the fall couples into the node through the gate's overlap. The
node is left about 18 mV below ground and then creeps back through its own access device, its
pull-down and, at ff_hot, its pull-up from the clamped VDDA. Two things split the nodes. A
device with a higher threshold turns off earlier and sees more of the fall, so the kick itself
differs with the access device's threshold. During the 4 us of dead time at ff_hot, each node
also recovers at a rate set by its own three devices.

We found this with a single-cell stand-in, `tools/cell_split.sp` (schematic, kit models at ff,
1.98 V and 85 C, no mismatch). The wordline falls linearly in 1.4 us from the end of the flush,
the bitlines are at ground, VDDA sits at 0.2 mV until the header starts 5.4 us after the flush
and then rises at 1.5 V/us. The deck offsets one device's delvto at a time by +10 mV and prints
the split when VDDA passes 50 mV. The node is at -18.3 mV when the wordline is down and at -5.1
mV at the sample point, against a mean of -5.1 and -4.9 mV over the 256 cells in samples 1 and 2
of the whole run (ramp_a.txt).

| Device | Threshold sigma (mV) | Split for +10 mV (mV) | Share of split variance |
|---|---|---|---|
| Pull-up, pfet_01v8_hvt 0.42/0.15 | 21.9 | 0.31 | 33% |
| Pull-down, nfet_01v8 1.7/0.3 | 7.0 | -0.22 | 2% |
| Access, nfet_01v8 0.6/0.3 | 17.2 | -0.55 | 65% |

A positive split means Q above QB, and each device is the one on the Q side. A larger delvto
makes the nMOS weaker and the pMOS stronger. With the thresholds' sigmas, the split has 1.64 mV
of sigma and a correlation of 0.58 with the pull-up difference. The whole run gave 1.71 and 1.75
mV with correlations of 0.49 and 0.55, so the stand-in accounts for the row. The access devices
set the part that does not follow the pull-ups, through the kick. With +10 mV on the Q access
device, 0.41 mV of the 0.55 mV split is there as soon as the wordline reaches ground, and the
rest builds up during the dead time.

With each corner's supply, temperature and start delay, the same deck gives 0.92 mV of sigma at
tt (0.93 mV in sample 1 of the whole run) and 1.65 mV at sf_hot (1.62 mV), nearly all from the
access devices at both corners, since the pull-ups are too weak there to recharge the kicked
nodes. This is the nMOS split that Node split at the header start away from tt expected, and the
correlation near zero that it reports at the other corners.

## Fix

The stand-in showed which knobs move the split at ff_hot. Each sigma below is computed from the
six devices' sensitivities and threshold sigmas, as above:

| Change in the stand-in | Split sigma at ff_hot (mV) |
|---|---|
| None, the wordline falls in 1.4 us | 1.64 |
| Wordline falls in 2.8 us | 1.34 |
| Header starts 2 us later | 1.80 |
| VDDA starts twice as fast | 1.63 |
| Wordline low level of 40 mV or 80 mV | 1.87 or 1.80 |
| Wordline held at 0.2 V until the header starts | 0.08 |
| Access device 0.6/0.45 or 0.6/0.6 (bit cell) | 1.66 or 1.86 |

Only a slower fall helps within the rows. A wordline held at 0.2 V ties the nodes to their
bitlines and removes the split, but it breaks wordline_margin (every wordline below 50 mV at
least 2 us before VDDA passes 50 mV). It also keeps the access devices conducting while the cell
resolves. In a full ramp of the stand-in, 1 mV of access device offset then weighs as much as
0.22 mV of pull-up offset at ff_hot and 0.66 mV at sf_hot (0.06 and 0.08 mV with the wordline at
ground), which would cost pull-up share. A longer access device has less threshold mismatch but
more channel charge, so its kick is deeper and the split does not shrink. We found no change to
the bit cell that would help, so the fix stays in the row decoder and the array's layout script
is unchanged.

A slower fall is bounded by wordline_margin at ff_hot, where the start delay is shortest (5.37
us in the whole sign-off run, with 4.00 us of margin). A limiter at a quarter of the diode uses
about 1 us of that margin and leaves 2.94 us, against the 2 us that the row asks for. From the
fall times at half and at a quarter, we estimate that a limiter at a sixth would leave about 2
us at ff_hot, so we stopped at a quarter.

The few-cell stand-in `tools/cell_split_rowdec.sp` puts the real row decoder in front of one
cell, with the other wordlines loaded by 80 fF each, and was run with both limiters (schematic,
kit models, nominal resistors, header started at each corner's start delay from the whole run):

| Corner | Split sigma, limiter at half (mV) | Split sigma, at a quarter (mV) | Wordline margin, half (us) | Wordline margin, quarter (us) |
|---|---|---|---|---|
| ff_hot | 1.50 | 1.23 | 3.26 | 1.60 |
| sf_hot | 1.53 | 1.34 | 4.68 | 3.03 |
| tt | 0.93 | 0.91 | 4.96 | 2.94 |
| ss_cold | 0.83 | 0.82 | 6.89 | 4.33 |
| fs_cold | 0.83 | 0.82 | 5.09 | 2.16 |

The stand-in's margins are only a guide. With its lumped loads and nominal resistors they are
0.6 to 0.8 us below those of the header bench with the limiter at half, and 1.3 us below at
ff_hot with the limiter at a quarter. The header bench gave these margins (schematic, real array
as load, worst of the three board ramps):

| Corner | wordline_margin, limiter at half (us) | wordline_margin, at a quarter (us) |
|---|---|---|
| ff_hot | 4.00 | 2.94 |
| sf_hot | 5.32 | 4.13 |
| tt | 5.58 | 4.14 |
| ss_cold | 7.51 | 5.55 |
| fs_cold | 5.92 | 3.91 |

The first column is from the whole sign-off run of b7e10f4 and the second from `signoff sim
signoff/eismark.toml header` on the quarter limiter (a design run of commit 2cd2328), in
which every row of the header bench was met. The start delay did not move (5.39 us at ff_hot).
At the two crossings with low passives, where the start delay is shortest, the same bench with
`signoff sim tools/design.toml header --corner ss_cold_rclow,tt_rclow`
(design run of commit 2cd2328) gave wl_margin_us of 2.57 and 2.78 us, against
4.20 and 4.13 us with the limiter at half in Crossings of the operating ranges. These crossings
come closest to the 2 us of wordline_margin.

## Attempts

Each attempt was judged with `signoff sim signoff/eismark.toml ramps --corner NAME` (schematic,
two mismatch samples), and the crossing with `signoff sim tools/design.toml ramps --corner
ff_hot_lowvdd --samples 2`.

| Attempt | Circuit | Run | node_split (mV) | ramp_flips (%) | pullup_share (%) | node_level (mV) | repeat_flips |
|---|---|---|---|---|---|---|---|
| Before | Limiter at half the diode | whole sign-off run of b7e10f4, ff_hot | 4.47, 5.57 | 0, 0 | 99.2, 99.2 | 9.12, 9.14 | 0, 0 |
| Before | Limiter at half the diode | whole sign-off run of b7e10f4, sf_hot | 3.93, 4.66 | 0, 0 | 98.4, 98.0 | 4.27, 4.12 | 0, 0 |
| 1 | Limiter at a quarter of the diode (bias diode 1.68/2) | design run of 2cd2328, ff_hot | 3.75, 4.67 | 0, 0 | 99.2, 99.2 | 8.67, 8.69 | 0, 0 |
| 1 | same | design run of 2cd2328, sf_hot | 3.54, 4.24 | 0, 0 | 98.4, 98.0 | 3.92, 4.16 | 0, 0 |
| 1 | same | design run of 2cd2328, ff_hot_lowvdd | 3.91, 4.79 | 0, 0 | 99.2, 99.2 | 4.78, 4.60 | 0, 0 |
| Before | Limiter at half the diode | whole sign-off run of b7e10f4, fs_cold | 2.01, 2.01 | 0, 0 | 99.2, 99.6 | 18.77, 19.02 | 0, 0 |
| 1 | same as attempt 1 above | design run of 2cd2328, fs_cold | 2.03, 2.02 | 0, 0 | 99.2, 99.6 | 16.89, 17.30 | 0, 0 |

In the ff_hot run the split's sigma over the 256 cells fell from 1.71 and 1.75 mV to 1.44 and
1.50 mV, close to what the few-cell stand-in predicted, and its correlation with the pull-up
difference fell to 0.40 and 0.50, since the smaller kick leaves the hot pull-ups less to
recharge.

At the crossing ff_hot_lowvdd, design.toml holds only the locked rows, so signoff judged
ramp_flips alone and the other figures above are read from each sample's post.log. The split
there had been 5.08 and 4.93 mV in the design run that Node split at ff_hot_lowvdd describes,
made on an earlier circuit. With 4.79 mV in sample 2, the crossing keeps 0.2 mV of margin and
ff_hot 0.3 mV, so any later change that deepens the kick (more wordline load, a faster fall or a
shorter start delay) should be run with the ramps bench at both.

## Later runs

Design runs of the ramps bench at tt and ss_cold with the new limiter (schematic, two samples)
gave node splits of 2.31 and 2.25 mV and of 2.03 and 2.02 mV, node levels of at most 15.0 and
15.1 mV, and every other row of the bench met. The parked and tempflips benches at tt met their
rows too. The whole sign-off run of commit 5d2a9ba (CI on a clean clone, schematic) then ran
every bench on this circuit: node_split was met at every corner (at most 4.67 mV, at ff_hot),
node_level at most 17.3 mV (fs_cold), wordline_margin at least 2.94 us (ff_hot), and the
macro found 0 errors in all ten runs. The extracted array was not run with this limiter.
