# Reads of the other column at ss_cold

In the first whole sign-off run (commit 3a57214, schematic), the checkerboard bench read 26 of its 64 words wrong at
ss_cold (1.62 V, -5 C), 208 bits in all, and 16 bits wrong at sf_hot. The other three corners
read every word right. Each wrong read at ss_cold returned the word of the other column of
the same pair, in the checkerboard and in its inverse. This was found by reading the bench's
waveforms against the checkerboard schedule.

## Cause

With back-to-back accesses, ACT stays high, so the access phase ACC rose with the clock
edge itself. For about one clock-to-Q delay of the address registers, SEL, WSEL, WEN and
WLEN were then decoded from the previous access's address. On a write, both write selects
were up for a moment, so the new data went into the other column of the same row as well.

The stand-in deck tools/ctrl_phase.sp holds this path (kit flops, the delay candidates, the
select gates and their loads). Its design runs (`signoff sim tools/design.toml ctrl_phase`,
schematic, each corner) gave these figures for the old path:

| Corner | Register to CAQB0 | ACK to ACC | Both write selects up |
|---|---|---|---|
| tt | 242 ps | 178 ps | 0.16 V |
| ss_cold | 391 ps | 274 ps | 0.61 V |
| ff_hot | 183 ps | 143 ps | 0.06 V |
| fs_cold | 301 ps | 219 ps | 0.01 V |
| sf_hot | 293 ps | 214 ps | 1.14 V |

## Fix

ACC is now taken from ACK through a kit clock delay buffer (clkdlybuf4s50_1). In the same
design run the phase starts 228 ps (ff_hot) to 478 ps (ss_cold) after the address has
switched, and both write selects stay below 2 mV together at every corner. The cost is 270
to 600 ps of access time. Four shorter delay cells (dlygate4sd1, dlygate4sd2, clkdlybuf4s15
and clkdlybuf4s25) left only 35 to 136 ps.

The readwrite bench now also prints the highest level of both write selects at once
(`wsel_overlap_v`), which the own row write_select_overlap holds to 0.1 V. In the whole
sign-off run of commit cd46de1 (schematic) the checkerboard read every word right at all
five corners, with 10.6 to 22.3 mV of overlap and 1.81 to 3.86 ns of access time.
