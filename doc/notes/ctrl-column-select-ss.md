# Reads of the other column at ss_cold

In the first whole sign-off run (commit 3a57214, schematic), the checkerboard bench read 26 of its 64 words wrong at
ss_cold (1.62 V, -5 C), 208 bits in all. The other four corners that finished read every
word right. Each wrong read returned the word of the other column of the same pair, in the
checkerboard and in its inverse. This was found by reading the bench's waveforms against the
checkerboard schedule.

The suspect is the column select path in ctrl, which is not mended yet. With back-to-back
accesses, ACT stays high, so ACC rises with the clock edge. For about one clock-to-Q delay
of the address registers, SEL, WSEL and WEN are then decoded from the previous access's
A[0]. On a write, the write driver can pull the old column's bitline low while the new
row's wordline is rising, which would write the data into the other column. A fix would
take the selects from an access phase that starts only after the registers have switched.
