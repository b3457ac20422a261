# A cell left at its metastable point after RDY

## What was seen

The whole sign-off run of commit 59f6d84 (CI on a clean clone, stopped before its end, schematic) gave
one response error in the macro bench at tt, sample 1: bit 155, cell (9, 7), came out 0 on
RESP, while the cell's state sampled when the sequencer first raised CEN said 1. At that
sample time three cells of that run, (2, 7), (7, 4) and (9, 7), still had both nodes near
0.71 V, 5 to 19 mV apart, with VDDA fully up. The macro printed them as unresolved (3). The
other nine macro runs of that CI read every bit right and had no unresolved cell.

## Cause

The integration, not the circuit. A cell at full VDDA tips away from its metastable point
with a time constant of a few tens of picoseconds, so a real cell a few millivolts off that
point resolves within a nanosecond. Once RDY is up and the power-up pacer has closed, an idle
stretch of the macro bench runs in 10 ns steps, and an implicit step that long damps the
growth of such an unstable mode instead of following it. The cell therefore stayed where the
ramp had left it until the first read of its row opened the wordline onto it and decided its
value, against the way it had leaned.

## Fix

The macro bench has a settle pacer, bench-only like the power-up and sense pacers: a 10 GHz
sine that forces steps of about 10 ps from the moment RDY passes 90% of VDD until a 2 ns
delayed copy of RDY passes 95%, a few nanoseconds in all. Any cell still near its
metastable point then follows its own lean before the sequencer's first access.

## Status

The fix went into the commit after 59f6d84, and the whole sign-off run named in the README
judges it. The power-up benches (ramps, tempflips, remanence, parked) sample the cells in
the same way after their own pacer has closed; they were not changed, and their unresolved
counts are printed beside their figures.
