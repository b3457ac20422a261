# First read after a write latched the wrong side at ss_cold

After the access-phase fix in ctrl, the checkerboard bench at ss_cold (the working tree
between commits 6efa8e9 and 612cb05, before the Gear change, schematic, `signoff sim
signoff/eismark.toml readwrite --corner ss_cold`) still
read one word wrong, all eight bits. It was the first read of the inverse pattern, which
follows 32 writes. A six-cycle debug deck at ss_cold showed the same on its first read after
a write.

## Cause

The circuit was not at fault. At the moment SAE fired, the sense amplifier's inputs held
0.57 V of split the right way (S at 1.10 V, SB at 1.63 V), but the simulator had grown its
step to 0.2 ns since the last clock edge. One trapezoidal step then went from before the
latch's regeneration to after it, and the solution it converged to had the wrong side low.
The step was accepted. The same deck with the default solver gave the same wrong read, so
KLU was not the cause.

## Fix

The clocked benches (readwrite, readpower and macro) now integrate with Gear
(`.options method=gear`). The debug deck then read every word right, and so did the same
deck with the trapezoidal rule and a tight time-step tolerance (`trtol=1`), which took 2.5
times as many points in the access window against 1.6 times for Gear. The power-up benches
keep the trapezoidal rule, on which their figures were first measured. With Gear the
checkerboard read every word right at all five corners in the whole sign-off run of commit
cd46de1.
