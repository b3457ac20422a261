# Aging bench on the extracted array

The aging bench finds each cell's devices by connectivity in the netlist that signoff hands
it, so that the same bench serves the schematic array and the drawn one. On the drawn array the
devices have the extraction's names (x862 for a pull-up, say) and the storage nodes are
xc0_0_q and xc0_0_qb, and the bench finds all 256 cells there as it does on the schematic
(tests/test_aging.py checks both forms on a flat copy of the schematic, and a design run
checked the real extraction).

## The cell noise ladder fails on the drawn array

A design run of the aging bench with the array's layout key in a copy of
signoff/eismark.toml (`signoff sim signoff/eismark.toml aging --corner tt`, sources as in commit
b8ec494) stopped with "ladder changes state over 15 rungs", so no figure was given, as it
should be. The cell noise bench steps one device in each of 60 cells and offsets the opposite
pull-up of each cell by one more 0.5 mV rung, and on the schematic the power-up value changes
once, within a rung or two. On the drawn array, at 25 C, it changes back and forth over 10 to
15 rungs in every group, for example (pull-down of Q stepped, one character a rung):

    111111111111111111111111111011101100101000000000000000000000

At 85 C the same ladder is clean on the drawn array, within one rung:

    111111111111111111111111111111111111100000000000000000000000

The ladder's 60 cells sit at 60 different places in the array, so a ladder that is clean on
the schematic and scattered on the drawn array points to an offset that depends on a cell's
place, of a few millivolts at 25 C. The extraction shows such differences (Q and QB of a cell
beside the dummy ring differ in wiring by up to 0.54%, document "Array layout"), but why they
should matter at 25 C and not at 85 C was not found.

The power-ups themselves work on the drawn array. In a second design run on the extracted layout the copy of the
bench took its cell noise figures from the schematic run instead (sample 1 of the tt design run
of commit 6893cc1), and it shifted 256 pull-ups by 20.0 mV, found by connectivity in the
extraction. The transistors flipped 48.8 and 45.3% of the cells, the model gave 47.1 and 45.1%
(1.74 and 0.25 points apart), and 97.3 and 98.0% of the cells took the model's likelier
value. The extraction draws its own mismatch, since its devices come in another order, so these
are two other dies than the schematic's.

Until the ladder is understood, the model's sensitivities come from the schematic array, and
the model is held to the transistors on the schematic only. This stays part of array_extracted in the list of open
items.
