# Eismark

Eismark is a 256-bit SRAM hard macro for SKY130 whose power-up state is a device
fingerprint and an aging record. The array sits on its own supply, VDDA, behind a slow
pMOS header. At power-up the header first flushes the array to ground, waits until the
board supply VDD has settled, then lets VDDA rise at a rate set by its own bias, whatever
the board's ramp. Wordlines stay low and bitlines stay at ground while the cells resolve,
so each cell's power-up value comes from the threshold mismatch of its own pull-ups. A
sequencer then reads the 32 words out on RESP and hands the macro to the user as an
ordinary 32 x 8 memory.

```
        VDD ──┬──────────────────────────────────────────────┐
              │                                              │
        ┌─────┴─────┐ VDDA   ┌──────────────────────────┐    │
        │  header   ├───────►│ array 16 x 16 6T         │    │
        │ POR, delay│        │ + replica column (RBL)   │    │
        │ bias, HG  │        └───▲──────────┬───────────┘    │
        └─┬───┬─────┘            │ WL       │ BL, BLB, RBL   │
     PORB │   │ RDY        ┌─────┴────┐ ┌───┴──────────────┐ │
          │   │            │  rowdec  │ │ colmux x8        │ │
          │   │            │ NAND-NOR │ │ pre/dis, eq, 2:1 │ │
          │   │            └─────▲────┘ └──▲──────────┬────┘ │
          │   │   RA, WLEN, FLUSH│  PCB,BLDIS,SEL     │ DL   │
          │   │            ┌─────┴─────────┴──┐  ┌────▼────┐ │
          │   ├───────────►│ ctrl: registers, │  │senseamp │ │
          │   │            │ timing, Q latches│◄─┤ x8      │ │
          ▼   ▼            └──▲───────▲───────┘  └─────────┘ │
   ┌────────────────┐  CEN,CWE,CA │ Q   wdriver x8 ◄── D     │
   │ seq (RTL)      ├─────────────┘                          │
   │ readout, mux   │◄── CQ[7:0]                             │
   └────────────────┘                                        │
    CLK EN WE A[4:0]  RESP RESP_VALID READY                   VSS
```

## Results

Every figure here is from the schematic (pre-layout, estimated wire loads, junction areas
on every device that we draw), simulated in ngspice on the kit's models through `signoff`,
except where a row says extracted or model. The kit's standard cells that a bench places
itself come from the kit's layout, extracted; those inside our blocks come from the kit's
plain netlists, without junction areas or internal wiring, except in the read path
configuration (signoff/readpath.toml), which takes every kit cell from its layout
(kit_cells_in_blocks in signoff/pending). The array is drawn (layout/), and its own
configuration (signoff/array.toml) judges the drawn array: DRC, LVS, extraction and the
array leakage of the extracted netlist. The macro's rows are still judged on the schematic
array (array_extracted in signoff/pending). The figures come from the whole sign-off run of
commit 2db27c7 (CI on a clean clone, `make signoff` with eight runs at once, 7171 s on 8 cores),
whose verdicts were SIGNOFF PASS for signoff/eismark.toml, signoff/array.toml and
signoff/readpath.toml.

| Row | Limit | Value | Corners |
|---|---|---|---|
| Whole macro: response bits unlike the cells, plus write and read errors | 0 | 0 in all ten runs, no unresolved cell when CEN first rose (2db27c7) | all five, two mismatch samples each |
| Ones in the power-up response (macro) | 40 to 60% | 50.4 and 50.0% at tt, 50.0 to 51.2% at the other corners (2db27c7) | tt, two samples |
| Checkerboard and inverse, bit errors | 0 | 0 at every corner (2db27c7) | all five |
| Clock to read data, from the core's CLK | at most 5 ns | 1.74 (ff_hot) to 3.73 ns (ss_cold), the kit cells inside our blocks from their plain netlists (2db27c7) | all five |
| Clock to read data from the CLK pin (own) | at most 5 ns | 1.83 (ff_hot) to 3.92 ns (ss_cold), the kit cells inside our blocks from their plain netlists (2db27c7) | all five |
| Clock to read data from the CLK pin, every kit cell from its layout (own; read path bench) | at most 5 ns | 2.12 (ff_hot), 2.81 (tt), 3.53 (sf_hot), 3.55 (fs_cold) and 4.68 ns (ss_cold), every bit read right (2db27c7, signoff/readpath.toml, nominal devices); on the drawn array 2.18 (ff_hot) to 4.80 ns (ss_cold) (design runs on 2db27c7, extracted array) | all five |
| Read access, stretch | at most 2.5 ns | 1.74 ns at ff_hot met, 2.30 (tt), 2.86 (fs_cold), 2.88 (sf_hot) and 3.73 ns (ss_cold) missed, from the core's CLK (2db27c7) | all five |
| Bitline split when SAE fires (own) | at least 150 mV | 173 mV at ff_hot, 296 to 363 mV at the other corners (2db27c7) | all five |
| Unselected wordline during accesses (own) | at most 0.1 V | 34 to 56 mV (2db27c7) | all five |
| Both write selects up at once (own) | at most 0.1 V | 7.0 to 14.8 mV (2db27c7) | all five |
| Clock parked high after a read: wordline (own) | at most 0.1 V | below 0.01 mV (2db27c7) | all five |
| Cells flipping between 100 ns and 2 us ramps | at most 3% | 0 to 0.39% (2db27c7) | all five, two samples each |
| Repeat of one ramp, flips (own) | exactly 0 | 0 in every run (2db27c7) | all five, two samples each |
| Cells following their pull-up threshold sign (own) | at least 90% | 97.7 to 100% (2db27c7) | all five, two samples each |
| Node split when the header starts (own) | at most 5 mV | 4.10 and 4.61 mV at ff_hot, 2.2 to 4.2 mV elsewhere (2db27c7) | all five, two samples each |
| Cell node level when the header starts (own) | at most 20 mV | 3.7 to 17.3 mV, the highest at fs_cold (2db27c7) | all five, two samples each |
| Ones in a power-up (ramps bench) | 40 to 60% | 45.7 to 47.3% (2db27c7) | all five, two samples each |
| Read static noise margin | at least 150 mV | 348 to 457 mV (2db27c7) | all five |
| Header loop phase margin | at least 45 degrees | 97.7 to 101.3 degrees (2db27c7) | all five |
| Header: wordlines low before the header starts (own) | at least 2 us | 2.94 us at ff_hot, up to 5.68 us (2db27c7) | all five |
| Header: detector level on a 1 ms rise (own) | 1.1 to 1.5 V | 1.128 to 1.446 V; on a 10 us rise 1.154 to 1.484 V (2db27c7) | all five |
| Header: detector hysteresis on a 1 ms rise and fall (own) | at least 50 mV | 95 to 131 mV; on 10 us 141 to 189 mV (2db27c7) | all five |
| Header: start delay after the flush timer (own) | at least 4.5 us | 5.38 us at ff_hot, up to 9.53 us (2db27c7) | all five |
| Header: 10 us ramp start margin (own) | at least 0 | 2.65 us at ff_hot, up to 9.23 us (2db27c7) | all five |
| Header: VDDA 10 to 90% rise (own) | 0.5 to 3 us | 1.03 to 1.77 us (2db27c7) | all five |
| Header: VDDA slope, 2 us against 100 ns ramp (own) | at most 2% | 0.025% at worst (2db27c7) | all five |
| Header: lowest VDDA (own) | at least -50 mV | -0.24 mV (2db27c7) | all five |
| Header: flush timer to RDY (own) | at most 15 us | 7.10 to 11.91 us (ss_cold) (2db27c7) | all five |
| Header: bias (own) | at most 5 uA | 1.82 to 3.21 uA (ff_hot) (2db27c7) | all five |
| Header: PORB low after an 8 ns dip (own) | at least 300 ns | 5.89 (ff_hot) to 10.36 us; after the clamp 520 to 947 ns (2db27c7) | all five |
| Header: RDY falls after the dip (own) | it falls | it fell at every corner (2db27c7) | all five |
| Remanence: cells unlike the first power-up after ones and 1 us off (own) | at most 3% | 0 and 0% (2db27c7) | tt, two samples |
| Parked clock: cells unlike a quiet power-up (own) | exactly 0 | 0 and 0 cells (2db27c7) | tt, two samples |
| Parked clock: WLEN and WEN after PORB rises (own) | at most 0.1 V | 0.05 and 0.05 mV, and 5.8 and 6.3 mV (2db27c7) | tt, two samples |
| Column slice reads and writes (own) | 4 of 4 | 4 of 4 (2db27c7) | all five |
| Sense amplifier, 150 mV split (own) | every sample | every sample (2db27c7) | tt, ss_cold, fs_cold, eight samples each |
| Sequencer in d_cosim on a kit-cell stand-in (own) | 0 errors, READY on time | 0, on time (2db27c7) | tt, ss_cold |
| Sequencer bench failures and unknowns after reset | 0 | 0 and 0 (2db27c7) | RTL |
| Sequencer flow: violations, setup and hold slack | 0, at least 0 | 0, 3.07 ns, 0.11 ns (2db27c7) | slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, 5% derate |
| Array leakage | at most 1 uA | 0.0161 and 0.0160 uA on the header device (2db27c7); the extracted array alone 0.0028 to 0.0151 uA (array configuration, 2db27c7, extracted) | ff_hot, two samples |
| Power-up flips between -5 and 85 C, stretch | at most 8% | 0.39 and 0.39% (2db27c7) | tt, two samples |
| Read power at 50 MHz | at most 200 uW | 198.97 and 199.45 uW, with the tester's pin buffers apart and the kit cells inside our blocks from their plain netlists (2db27c7); 228.01 and 228.08 uW with every kit cell from its layout (design run of tools/readpower_kit.sp on 2db27c7, schematic; unmet, signoff/pending) | tt, two samples |
| Bitline swing when SAE fires (own) | at most 0.5 V | 0.32 and 0.35 V (2db27c7) | tt, two samples |
| Model's flip fraction against transistors, 20 mV on each conducting pull-up | within 4 points | 0.59 and 0.12 points: transistors 43.8 and 52.0%, model 44.3 and 51.8% (2db27c7; model and schematic) | tt, two samples |
| Cells whose fresh value is the model's likelier value (own) | at least 90% | 100 and 99.6% (2db27c7; model and schematic) | tt, two samples |
| Aging shift applied, mean and pull-ups shifted (own) | 19.9 to 20.1 mV, exactly 256 | 20.0 mV, 256 (2db27c7) | tt, two samples |

Rows that are not met yet, and parts of the specification that are not built yet, are
listed with their reasons in signoff/pending, which CI prints. The design failures met on
the way are described, each with its cause and fix, in doc/notes/.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, any ramp from 100 ns to 10 us |
| CLK | input | up to 50 MHz, needed once RDY has risen |
| EN, WE | input | access request and write, sampled on the rising CLK |
| A[4:0] | input | word address, A[4:1] the row and A[0] the column of each pair |
| D[7:0] | input | write data |
| Q[7:0] | output | read data, held until the next read |
| RESP | output | power-up response, one bit a cycle, word 0 bit 0 first |
| RESP_VALID | output | high for the 256 cycles that carry RESP |
| READY | output | high once the response is sent, after which EN, WE and A are served |

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; array.spice, array_wires.spice and rowdec.spice are typed out by the scripts in cells/gen/ |
| layout/ | the gdstk script that draws the array's GDS into build/gds at build time, and the script that draws its pictures |
| rtl/ | the sequencer in SystemVerilog, with its testbenches and the core model they use |
| benches/ | ngspice testbenches; the core benches are typed out by benches/gen/decks.py, and benches/post/ holds the measurements that read their output |
| model/ | the power-up and aging model |
| flow/ | the sequencer's OpenROAD flow |
| signoff/ | the sign-off configurations (the macro, its read path with every kit cell from its layout, and the drawn array alone), the locked limits and the list of open items |
| tools/, tables/ | the sizing sweeps and their tables, the datasheet plots, and design decks run outside sign-off (tools/design.toml, and tools/readpath_drawn.toml for the read path on the drawn array) |
| doc/ | the design review table, the datasheet and notes on design failures |

## Building and testing

The project needs the `signoff` command, which judges every figure against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending.

On a fresh machine with the kit under $PDK_ROOT, ngspice, Icarus Verilog, OpenROAD, Magic, netgen, KLayout and the Python package gdstk:

```
make fingerprint   # power-up of a fixed-seed die at typical: its 256-bit response and ones fraction (about 25 minutes)
make check         # builds everything from source and runs the tests
make sweep         # one fixed-seed die on board ramps of 100 ns to 10 us at tt, ss_cold and ff_hot (about 45 minutes on three cores)
```

`make signoff` runs `signoff run` on every configuration in signoff/. The whole CI run of
commit 2db27c7 took 7171 s (120 minutes) on 8 cores with eight runs at once; its verdicts were
SIGNOFF PASS for signoff/eismark.toml, signoff/array.toml and signoff/readpath.toml. CI (.ci/run)
runs `make check` and then `make signoff`, and prints signoff/pending.
