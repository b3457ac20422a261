# Read power with the drawn array's wire loads

Read power is met on the schematic with 1.5 to 3 uW to spare (whole run of 0424346), but it missed on the extracted
array: 205.8 and 207.3 uW at tt against 200 uW, in design runs with the array's layout key on an
earlier branch whose last commit, c9f4532, was not kept (extracted layout). The
drawn array's wordlines and replica wordline carry 22 to 29 fF of wiring each against the
12 fF estimated in cells/array_wires.spice, and its bitlines 9.1 to 9.4 fF against 8 fF
(document "Array layout", section "Results").

To see whether the schematic can stand in for the extraction while the read path is
reworked, the estimates in a copy of cells/gen/array.py were raised to the extracted figures, 29.1 fF
on each wordline and 9.4 fF on each bitline. The script's own rules then put 29.1 fF on RWL
(21.7 fF drawn) and 7.1 fF on RBL (2.7 fF drawn). The readpower bench was
run on that schematic at tt with both mismatch samples (design run, `signoff sim
signoff/eismark.toml readpower --corner tt`, sources as in commit 3389346 apart from the two
constants). It gave 206.9 and 208.1 uW, with a bitline swing at SAE of 0.42 and 0.45 V,
against 205.8 and 207.3 uW and 0.45 and 0.48 V on the extracted array (schematic against
extracted layout). The lumped loads
reproduce the miss within about 1 uW, so the read path can be redesigned on the schematic
with these loads, at the schematic's run time.

About 5 uW of the 10 uW step is the two wordlines that a read charges (the selected one and
RWL, 17 fF more each, 3.24 V squared, 50 MHz), and about 2 uW is the bitlines, which carry more
wire and swing further. The rest was not broken down. The breakdown in the document "Read power lost in contention at the end
of a read" shows that no single group holds the power needed, so the fix is still open and
array_extracted stays on the list of open items.
