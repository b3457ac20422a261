# Clock to read data with the kit cells' own parasitics

Figures in this note come from design runs with `signoff sim` on the working tree between
commit ee8507c and commit 5867ef0, and from the whole CI runs of 42adf79 and 5867ef0 where a
line says so; on the schematic array unless a line says drawn array, nominal devices unless a
line gives samples. "From their layout" means each kit
cell extracted by signoff from the kit's layout (parasitics "c"); "plain" means the kit's SPICE
netlists, which carry no junction areas and none of the cells' internal wiring.

## What was wrong

Between CLK and CQ a read passes about twenty gates, most of them kit cells. The macro's
configuration sets parasitics "c" for the kit cells, but signoff extracts only the kit cells
that a deck places itself: it writes a bench's cells file with those first and then, after each
of our blocks, the plain netlist of each kit cell that the block places, and ngspice keeps the
first definition of a name. The control block's flip-flops, clock gates, delay buffers and
latch gates therefore stayed plain, and the readwrite bench's 4.32 ns from the CLK pin at
ss_cold understated the time.

With every kit cell from its layout and the control block of b43522c, a read that raises CQ at
ss_cold crossed mid-supply at these times after the CLK pin's edge (ns; read path bench,
tools/read_path.sp):

| CCLK | CK | ACK | ACKD | ACC | ACCB | WLEN | Wordline | SAE | SAEL | QB | QL | CQ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.19 | 0.61 | 1.12 | 2.12 | 2.52 | 2.61 | 2.96 | 3.58 | 3.79 | 4.31 | 4.71 | 4.95 | 5.31 |

The sense amplifiers' outputs crossed mid-supply 0.1 ns after SAE, so the output latches waited
0.4 ns for an enable that a four-stage delay cell (clkdlybuf4s15_1) held back, and CQ then
waited for two stages after the latch.

## What is in place

- signoff/readpath.toml takes every kit cell from its layout. Its read path bench
  (tools/read_path.sp) places one unpowered instance of each kit cell of the core after the
  core, every pin on ground, so the cells file defines each kit cell from its layout before the
  blocks' plain copies (the run log lists those as ignored redefinitions). The instances carry
  no current, and since they come after the core its devices draw the same mismatch. The bench
  times six reads from the macro's CLK pin through a kit and2_1 that stands for the sequencer's
  clock gate, each CQ loaded by the sequencer's input gate and 10 fF (own rows
  access_time_kit_layout and read_path_bits, every corner).
- tools/readpath_drawn.toml runs the same bench on the drawn array's extracted netlist
  (tools/read_path_drawn.sp, with array_wires left empty since the extraction carries the
  wiring), and tools/readpower_kit.sp with tools/design.toml gives read power with every kit
  cell from its layout. Both are design runs, outside CI.
- The macro's configuration is as before: its readwrite bench clocks the core through the same
  and2_1 and prints the time from the CLK pin (own row access_time_pin) beside the time from the
  core's CLK (locked row access_time), with the kit cells inside our blocks plain.

## Attempts

1. A shorter access and latch path (the control block of 42adf79: ACCB from ACKD in one
   nand2_2, the column selects through nand2_4 gates, a21oi output latches) read 0.5 ns sooner
   with the deck-level extraction. It took 64 devices out of the control block, which comes
   before the array in the core's netlist, so every sampled bench drew other dies, and in the
   whole CI run of 42adf79 three rows missed on them where they hold on the present dies: one
   wrong bit at ff_hot (word 23, bit 7: its sense amplifier saw 17 mV at SAE against a 15.9 mV
   offset sigma), node_split 5.19 mV at sf_hot, and two parked-clock flips at tt. Not kept.
2. CQ taken from QB through an inv_2 in place of QL through a buf_1, so a read waits for one
   output stage instead of two. The inv_2 has the buf_1's devices and kinds, so the dies stay.
   5.31 to 5.07 ns at ss_cold, but the macro's readpower bench at tt (two samples, the kit
   cells inside our blocks plain, as the macro's configuration runs it) then drew 199.99 and
   200.10 uW against 200, where the control block of b43522c drew 199.20 and 199.78 uW (whole run of 5867ef0). Not kept.
3. On top of attempt 2, the output latch enable from two inverters or gates in place of its
   delay cell (table below; ss_cold, read path bench on the schematic array; read power as in
   attempt 2). In every
   candidate's run the sense amplifier output that stays low rose by at most 7 mV while the
   other resolved, so an earlier enable opens no latch both ways. A cell swap keeps the dies
   only where the nMOS and pMOS counts stay those of the delay cell (four of each): the array
   leakage bench at ff_hot gave the same leakage in every probe to three or four digits as on commit
   ee8507c with two inv_2, with the and2_2 and with the nand2_1 and inv_2, and other values with
   the clkinv_1 and clkinv_2 (five pMOS, three nMOS). Every candidate that keeps the dies took
   sample 2's read power over 200 uW, and the one within it draws other dies, whose rows were
   not run. Not kept.

| Latch enable | SAE to SAEL | CLK pin to the last CQ | Read power | Dies |
|---|---|---|---|---|
| clkdlybuf4s15_1 (attempt 2) | 0.52 ns | 5.07 ns (drawn array 5.18 ns) | 199.99 and 200.10 uW | kept |
| inv_2, inv_2 | 0.20 ns | 4.70 ns | 199.48 and 201.04 uW | kept |
| nand2_1 of SAE and the read enable RDEN, then inv_2 | | 4.75 ns | 199.58 and 202.00 uW | kept |
| and2_2 of SAE and RDEN | 0.33 ns | 4.80 ns (drawn array 4.95 ns) | 198.48 and 200.48 uW | kept |
| buf_1, buf_1 | | 5.18 ns | not run | |
| clkinv_1, clkinv_2 | 0.24 ns | 4.68 ns (drawn array 4.80 ns) | 198.97 and 199.45 uW | other |

With the two inv_2, an and2_4 in place of the and2_1 and buf_2 that make ACC (the same twelve
devices) read in a further 0.17 ns at ss_cold, but it brings the access phase 0.16 ns closer to
the address registers' clock to Q, the margin that keeps a back-to-back access from decoding
the previous address. Not kept.

Why a faster latch enable raises read power by 1.4 to 3 uW in the same die was not found: the
bitline swing at the first read of each column moved by up to 30 mV between candidates in both
directions, and no candidate's enable draws that much itself.

## Figures of the control block as committed (that of b43522c)

| Deck | Array | ss_cold | tt | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| read path, CLK pin to the last CQ | schematic | 5.31 ns | 3.09 ns | 2.33 ns | 3.89 ns | 3.89 ns |
| read path, CLK pin to the last CQ | drawn, extracted | 5.44 ns | 3.15 ns | 2.40 ns | 3.97 ns | 4.00 ns |

Every bit read right in both. The schematic row is from the whole run of 5867ef0 (signoff/readpath.toml), the drawn one
from design runs of tools/readpath_drawn.toml on 5867ef0 (extracted array).

What is left: every change that shortened the path in the control block either drew other dies
or took read power over its limit, which the macro's configuration meets by 0.22 uW with
the kit cells inside our blocks plain and misses by about 30 uW with them from their layout.
The read path and read power have to be reworked together, for instance a bitline swing that
ends sooner or fewer clocked registers on each read, before the output latch enable or the
access phase's delay can be shortened.

## Read power

The readpower bench reads words 0 to 31 in order with the checkerboard stored, at tt, two
samples. With every kit cell from its layout (tools/readpower_kit.sp) it drew 229.09 and 230.65 uW with the control block of b43522c and 228.66
and 230.44 uW with attempt 2, against 200 (signoff/pending, read_power_kit_layout). With the
clkinv_1 and clkinv_2 of attempt 3 it drew 228.01 and 228.08 uW. The same bench with the kit
cells inside our blocks plain and the tester's pin buffers from their layout, as the macro's
configuration runs it, drew about 2.5 uW more than with every kit cell plain (199.99 and 200.10
against 197.42 and 199.04 uW with attempt 2); the two runs differ only in the tester's pin
buffers, and where in the core the difference is drawn was not measured.

## Cost

A read path run took 3 to 5 minutes of CPU, a readpower run with every kit cell from its layout
about 10.5 minutes, and signoff's extraction of the kit cells about four minutes before the
first run.
