# Ladder outcomes lost to a coarse transient step

Figures in this note come from design runs of single benches with `signoff sim`, on the schematic.

The cell noise bench reads each sensitivity from a ladder of array cells whose pull-up offsets differ by a fraction of a millivolt. A first run with a 50 ns largest step gave ladders with no clear change of state, several dozen cells still between the rails after 18 us, and VDDA short of its final level, since the undecided cells drew crowbar current from the header. With large steps the implicit integrator holds an unstable equilibrium, and in the early charging phase the split between the nodes is below the solver's voltage tolerance.

The transient now runs with a 5 ns largest step, the steps on the measured devices are 40 mV against rungs of 0.5 mV, and the post script places the change of state by counting the cells on each side. At tt the ladders change state cleanly, with at most two rungs of scatter at the change.
