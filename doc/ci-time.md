# CI time

CI has two hours for one run of `.ci/run`, on a machine that may have only two cores, so the whole run must stay under 200 CPU-minutes. Almost all of it is ngspice, one thread a run, and a whole-core run costs about 20 ms of CPU a Newton iteration, five to six iterations a time point. The cost of a bench is therefore the number of time points it needs, and a clock edge anywhere in the circuit makes every device take small steps. We keep the power-up out of the benches that do not measure it, keep idle clock edges out of the analog circuit, and save only the nodes that a figure reads.

## Levers in place

| Bench | What was done | Effect (CPU per run, design runs) |
|---|---|---|
| readwrite, readpower, leakage, parkedread | start from the powered state: the header's latch and timer nodes, VDDA, HG, PORB, RDY and every cell given as initial conditions, with VDD settled. Each prints `state_held`, 1 only if RDY stayed above 0.9 VDD for the whole run and VDDA within 10 mV of VDD in the idle cycles before the first access, and an own row holds it at 1. | leakage from a 22.5 us transient to 2.5 us, 0.57 min per run at ff_hot; readwrite 31.4 to 30.7 min, since its 128 access cycles, not the power-up, cost the time |
| macro | the sequencer gates the core's clock (CCLK only in access cycles), so an idle readout cycle puts no clock edge into the core. The board clock was for a time made inside the co-simulated image, which saved its breakpoints but let the image run ahead of a step that ngspice then shortened (document "Time reversal in the co-simulation shim voids macro runs"); it is now an analog source read through the input bridge, with no buffer on it | 36 min per run with the free-running clock, 28 min with the gated core clock, 15 min with the clock inside the image; 27.7 min at tt with the pacers and the analog board clock, against 23.4 min with the pacers and the clock inside the image |
| every core bench | only the nodes that a figure reads are saved | memory about 2.3 to 2.9 GB a run |
| readwrite, readpower, parkedread, macro | ngspice bypasses a device whose terminals have not moved since its last evaluation (`bypass=1`). The power-up benches evaluate every device, since with bypass a ramps run at ff_hot moved its largest node split by 0.6 mV and flipped one cell | design runs on the schematic against the same runs of an earlier whole run of b7e10f4 (cut short before its verdict), eight simulations on the machine: macro 26 to 19 min at sf_hot and 31 to 23.5 min at ss_cold with 0 errors, readwrite 27 to 21 min at ff_hot with the same figures to three digits |
| CI | each sign-off run is given 2900000 KiB (2.77 GiB) of memory, against a measured peak resident size of 2.61 GiB (the macro; readwrite and ramps 2.49 GiB, the header benches 1.68 GiB, from `/usr/bin/time` and `ps`), so eight runs go at once on an 8-core machine with 23.5 GiB instead of seven | about an eighth off the spec group's wall time |

## Where the macro's time goes

The macro run at tt, sample 1, of the whole run of b7e10f4 (schematic) took 20448 time points. Counted per 20 ns cycle of the board clock from its saved waveform, an idle cycle takes 19 points in the quietest cycles and up to 54 in others (not broken down further), and a cycle with an access about 190 to 210. The 314 idle cycles, before RDY and in the readout, hold 51% of the run's points, the 45 access cycles 45%, and the power-up before the clock starts 4%. The 19 points of a quiet cycle come from the clock's own edges: each edge of the PULSE is a breakpoint, after which ngspice restarts at a tenth of the edge time and at first order and doubles its step back up to 10 ns. Edges of 1 ns instead of 100 ps saved only 6% of the run, so the next lever is a clock that reaches the image without breakpoints in the analog circuit, and that must not bring back the time reversal of the co-simulation shim.

## Measured cost of each bench

Each figure is the CPU time of one run (`signoff sim`, user time from `/usr/bin/time`, divided by the number of samples that ran at once), on the schematic, on this 8-core machine while up to seven other simulations were running. The runs of one bench started alone would be somewhat faster, since parallel runs share the memory bandwidth.

| Bench | Corner of the timing run | CPU per run (min) | Runs in a whole sign-off | CPU in a whole sign-off (min) |
|---|---|---|---|---|
| macro | tt, 2 samples; ss_cold, 2 samples | 15.0, and 21.7 with the time-step pacer (eight simulations on the machine); at ss_cold 20.3, and 22.3 with the sense pacer; at tt 27.7 with the analog board clock (six simulations on the machine) | 10 | about 260 |
| readwrite | tt; ss_cold and ff_hot | 30.7; 28.5 a run at ss_cold and ff_hot together | 5 | 154 |
| ramps | tt, 2 samples | 6.6, and 8.6 with Gear integration; with the pacer 9.0 at sf_hot, 9.0 at ff_hot, 11.5 at fs_cold and 13.0 at ss_cold; with trtol 1 and the fading pacer window about 11 at ff_hot | 10 | about 110 |
| readpower | tt, 2 samples | 8.1, 10.2 after the replica read path, 11.2 with the smaller sense amplifier | 2 | 22 |
| remanence | tt, 2 samples | 14.0 with the pacer, 21.6 with trtol 1 and the fading pacer window | 2 | 43 |
| tempflips | tt, 2 samples | about 4.4, and 7.6 with trtol 1 and the fading pacer window | 2 | 15 |
| aging | tt, 2 samples | 10.5 (cell noise bench on nominal devices, 2.2 min, then two power-ups of the core), design run of 6893cc1 with up to five other simulations on the machine | 2 | 21 |
| parked | tt, 2 samples | 6.8 with the pacer, 7.5 with trtol 1 and the fading pacer window | 2 | 15 |
| parkedread | ff_hot | 2.2 | 5 | 11 |
| leakage | ff_hot, 2 samples | 0.57, and 2.9 after the replica read path and the new header | 2 | 6 |
| header | tt | 4.9 | 5 | 25 |
| header_dip | tt | 2.5 | 5 | 13 |
| headerloop | tt | 1.9 | 5 | 9 |
| column | tt | 0.9 | 5 | 4.6 |
| column_offset | tt, 8 samples | 0.09 | 24 | 2.1 |
| seq_cosim | tt | 1.45 | 2 | 2.9 |
| snm | tt | 0.02 | 5 | 0.1 |
| logic | none | 0.02 | 2 (with its fault) | 0.05 |
| flow | none | 2.2 | 1 | 2.2 |

The estimate comes to about 610 CPU-minutes with the aging bench, well over the 200 that two cores allow in two hours. The access cycles are what is left: readwrite and the macro spend about 10 to 15 s of CPU on each access cycle, and the 64 writes and 64 reads of the checkerboard and its inverse alone take half an hour at every corner. The whole CI's wall time and core count are printed by `.ci/run`, and ci_time stays on the list of open items with the measured figure until the whole run is within budget.

## Whole runs of commits eae7529, 5d2a9ba, 0424346, 5867ef0 and 2db27c7

CI on a clean clone of commit eae7529 (`bash .ci/run` with an empty HOME, 8 cores, seven runs at once) took 6938 s of wall time, and on a clean clone of commit 5d2a9ba (eight runs at once, device bypass in the clocked benches, the slower wordline fall after the flush) 5475 s, of which signoff's spec group took 5394 s. On a clean clone of commit 0424346, which added the aging bench and the second circuit fault, it took 4904 s, of which the spec group took 4736 s. On a clean clone of commit 5867ef0, whose macro benches take the kit cells that a deck places from their layout and which adds the read path configuration, it took 5714 s, of which the macro's spec group took 5274 s and the read path's 217 s. On a clean clone of commit 2db27c7, whose output latch enable is two inverters, it took 7171 s, of which the macro's spec group took 6762 s and the read path's 254 s. The time of each run below is from its run folder, from the deck's start to its last file, and each run had one core to itself while the others ran, so the sum stands for the CPU time of the runs (the flow and logic commands are not in it). Every core bench ran on the schematic array.

| Bench | Runs | Minutes a run, eae7529 | Minutes a run, 5d2a9ba | Minutes, all runs, 5d2a9ba | Minutes a run, 0424346 | Minutes, all runs, 0424346 | Minutes a run, 5867ef0 | Minutes, all runs, 5867ef0 | Minutes a run, 2db27c7 | Minutes, all runs, 2db27c7 |
|---|---|---|---|---|---|---|---|---|---|---|
| macro | 10 | 28.6 | 22.4 | 224.3 | 19.7 | 197.3 | 22.0 | 220.0 | 24.0 | 239.7 |
| readwrite | 5 | 31.7 | 30.6 | 153.1 | 18.3 | 91.6 | 25.2 | 125.9 | 34.7 | 173.6 |
| ramps | 10 | 15.2 | 12.9 | 128.6 | 12.1 | 121.4 | 11.7 | 116.9 | 16.9 | 169.1 |
| remanence | 2 | 21.9 | 20.7 | 41.5 | 19.4 | 38.8 | 23.4 | 46.8 | 28.3 | 56.6 |
| header | 5 | 6.4 | 6.9 | 34.6 | 6.7 | 33.3 | 8.3 | 41.4 | 8.4 | 42.1 |
| readpower | 2 | 9.8 | 9.9 | 19.7 | 8.1 | 16.1 | 7.2 | 14.4 | 13.6 | 27.1 |
| parked | 2 | 8.5 | 8.4 | 16.8 | 7.4 | 14.9 | 9.8 | 19.5 | 11.7 | 23.4 |
| header_dip | 5 | 3.2 | 3.3 | 16.7 | 3.1 | 15.7 | 4.3 | 21.4 | 3.9 | 19.5 |
| tempflips | 2 | 8.5 | 8.0 | 16.0 | 8.7 | 17.5 | 8.5 | 17.0 | 11.9 | 23.9 |
| parkedread | 5 | 4.9 | 2.8 | 14.2 | 1.7 | 8.3 | 1.4 | 6.9 | 3.0 | 14.8 |
| headerloop | 5 | 2.5 | 2.5 | 12.4 | 2.5 | 12.7 | 2.1 | 10.7 | 3.3 | 16.4 |
| column | 5 | 0.7 | 0.6 | 3.0 | 0.6 | 3.0 | 0.8 | 3.8 | 1.1 | 5.7 |
| seq_cosim | 2 | 2.0 | 1.3 | 2.6 | 1.1 | 2.2 | 1.5 | 3.0 | 2.4 | 4.8 |
| column_offset | 24 | 0.1 | 0.1 | 1.5 | 0.1 | 1.6 | 0.1 | 1.7 | 0.1 | 2.8 |
| leakage | 2 | 1.6 | 0.7 | 1.5 | 0.8 | 1.7 | 1.1 | 2.1 | 2.0 | 4.1 |
| snm | 5 | below 0.1 | below 0.1 | below 0.1 | below 0.1 | below 0.1 | below 0.1 | below 0.1 | below 0.1 | below 0.1 |
| aging | 2 | | | | 13.2 | 26.4 | 12.0 | 24.0 | 16.9 | 33.9 |
| read_path (signoff/readpath.toml) | 5 | | | | | | 2.5 | 12.6 | 3.5 | 17.4 |

Together about 790 minutes for eae7529, 687 for 5d2a9ba, 604 for 0424346, 690 for 5867ef0 and 875 for 2db27c7, three to four and a half times the 200 that two cores allow in two hours. In the run of 2db27c7 nearly every bench took longer than in that of 5867ef0, the ramps bench too (16.9 minutes a run against 11.7), whose pins stay low and which makes no access, so most of the rise is not the read path's; what made the runs slower was not measured.

The extracted array costs more. Design runs with the array's layout key, so that the core benches simulate its extraction (6150 wiring capacitors), took 41.7 minutes a readwrite run at ss_cold and ff_hot against 31.7, 31.3 a macro run at tt against 28.6, 16.3 a ramps run at tt against 15.2 and 7.7 a headerloop run at tt against 2.5, with seven simulations on the machine: about 114 minutes more over a whole sign-off from these four benches alone. Later design runs on the extracted array, with bypass in the clocked benches, took 14.3 minutes a header run at tt against 6.9, 10.9 a tempflips run against 8.0 and 10.4 a readpower run at tt against 9.9.
