# Clock to read data with the kit cells' own parasitics

Figures in this note come from design runs with `signoff sim` and from whole CI runs where a
line says so; on the schematic array unless a line says drawn array, nominal devices unless a
line gives samples. "From their layout" means each kit cell extracted by signoff from the
kit's layout (parasitics "c"); "plain" means the kit's SPICE netlists, which carry no junction
areas and none of the cells' internal wiring.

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
tools/read_path.sp, whole run of 5867ef0):

| CCLK | CK | ACK | ACKD | ACC | ACCB | WLEN | Wordline | SAE | SAEL | QB | QL | CQ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.19 | 0.61 | 1.12 | 2.12 | 2.52 | 2.61 | 2.96 | 3.58 | 3.79 | 4.31 | 4.71 | 4.95 | 5.31 |

The sense amplifiers' outputs crossed mid-supply 0.1 ns after SAE, so the output latches waited
0.4 ns for an enable that a four-stage delay cell (clkdlybuf4s15_1) held back, and CQ then
waited for two stages after the latch (QL through a buf_1): 5.31 ns against the 5 ns limit.

## What is in place

- The output latch enable SAEL comes from SAE through a clkinv_1 and a clkinv_2, and CQ from
  QB through an inv_2. A read that sets the latch waits for QB and the inverter, two stages
  fewer than before; one that clears it waits for QL, QB and the inverter, as many stages as
  QL through the buf_1 took, so the slowest read is now one that clears CQ. The last read of the bench (word 30, CQ falls) at ss_cold, commit 2db27c7:

| CCLK | CK | ACK | ACKD | ACC | ACCB | WLEN | Wordline | SAE | SOB0 | SAEL | QL | QB | CQ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.19 | 0.61 | 1.12 | 2.05 | 2.49 | 2.61 | 2.92 | 3.54 | 3.75 | 3.85 | 3.99 | 4.27 | 4.55 | 4.68 |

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
   whole CI run of 42adf79 three rows missed on them: one wrong bit at ff_hot (word 23, bit 7:
   its sense amplifier saw 17 mV at SAE against a 15.9 mV offset sigma), node_split 5.19 mV at
   sf_hot, and two parked-clock flips at tt. Withdrawn then; those misses belong to that design.
2. CQ from QB through an inv_2 alone: 5.31 to 5.07 ns at ss_cold, still over 5 ns.
3. On top of attempt 2, the output latch enable from two inverters or gates in place of its
   delay cell (table below; ss_cold, read path bench on the schematic array; read power at tt,
   two samples, in the macro's configuration, with the kit cells inside our blocks plain, on
   the working tree of 5867ef0). In every candidate's run the sense amplifier output that
   stays low rose by at most 7 mV while the other resolved, so an earlier enable opens no latch
   both ways. The clkinv pair was first set aside because, with five pMOS and three nMOS in
   place of the delay cell's four and four, it draws other mismatch dies. Mismatch samples are
   dies, and a change that draws other ones is judged by running every row on them. It is now
   in place (commit 2db27c7), and the whole CI run of 2db27c7 met every row of the three
   configurations on its dies (SIGNOFF PASS for each), read power 198.97 and 199.45 uW.

| Latch enable, CQ from QB through an inv_2 | SAE to SAEL | CLK pin to the last CQ | Read power, kit cells in our blocks plain | Read power, every kit cell from its layout |
|---|---|---|---|---|
| clkdlybuf4s15_1 (attempt 2) | 0.52 ns | 5.07 ns (drawn array 5.18 ns) | 199.99 and 200.10 uW | 228.66 and 230.44 uW |
| inv_2, inv_2 | 0.20 ns | 4.70 ns | 199.48 and 201.04 uW | not run |
| nand2_1 of SAE and the read enable RDEN, then inv_2 | | 4.75 ns | 199.58 and 202.00 uW | not run |
| and2_2 of SAE and RDEN | 0.33 ns | 4.80 ns (drawn array 4.95 ns) | 198.48 and 200.48 uW | not run |
| buf_1, buf_1 | | 5.18 ns | not run | not run |
| clkinv_1, clkinv_2 (in place) | 0.24 ns | 4.68 ns (drawn array 4.80 ns) | 198.97 and 199.45 uW | 228.01 and 228.08 uW |

With the control block of b43522c (clkdlybuf4s15_1, CQ from QL through a buf_1) read power was
199.20 and 199.78 uW with the kit cells inside our blocks plain (whole run of 5867ef0) and
229.09 and 230.65 uW with every kit cell from its layout. The clkinv pair is the fastest
candidate and the only one that lowers both figures. An and2_4 in place of the and2_1 and buf_2
that make ACC read a further 0.17 ns sooner with the two inv_2, but it brings the access phase
0.16 ns closer to the address registers' clock to Q, the margin that keeps a back-to-back
access from decoding the previous address, and is not in place.

Why a faster latch enable moved read power by up to 3 uW between candidates was not found: the
bitline swing at the first read of each column moved by up to 30 mV between candidates in both
directions, and no candidate's enable draws that much itself.

## Figures of the control block in place

| Deck | Array | ss_cold | tt | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| read path, CLK pin to the last CQ | schematic | 4.68 ns | 2.81 ns | 2.12 ns | 3.55 ns | 3.53 ns |
| read path, CLK pin to the last CQ | drawn, extracted | 4.80 ns | 2.88 ns | 2.18 ns | 3.62 ns | 3.62 ns |

Every bit read right in both. The schematic row is from the whole run of 2db27c7
(signoff/readpath.toml), the drawn one from design runs of tools/readpath_drawn.toml on the
same control block (extracted array).

## Read power

The readpower bench reads words 0 to 31 in order with the checkerboard stored, at tt, two
samples. With every kit cell from its layout (tools/readpower_kit.sp) it draws 228.01 and
228.08 uW against 200 (design run on the control block of 2db27c7; signoff/pending,
read_power_kit_layout). With the kit cells inside our blocks plain and the tester's pin
buffers from their layout, as the macro's configuration runs it, it drew 198.97 and 199.45 uW (whole run
of 2db27c7). With attempt 2 the same bench drew about 2.5 uW more than with every kit cell
plain (199.99 and 200.10 against 197.42 and 199.04 uW); the two runs differ only in the
tester's pin buffers, and where in the core the difference is drawn was not measured.

## Cost

In the design runs a read path run took 3 to 5 minutes of CPU, a readpower run with every kit
cell from its layout about 10.5 minutes, and signoff's extraction of the kit cells about four
minutes before the first run. In the whole CI runs a read path run took 2.5 minutes (5867ef0)
and 3.5 minutes (2db27c7).
