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
on every device), simulated in ngspice on the kit's models through `signoff`. None comes
from an extracted layout, since no block is drawn yet, and none from the model. Two kinds
of run made them: design runs of one bench at a time (`signoff sim signoff/eismark.toml
BENCH --corner C`), and a whole sign-off run of commit 3a57214 (`signoff run
signoff/eismark.toml -j 7`, started from a clean clone), in which the whole-macro runs
stopped at their 60-minute limit before finishing. The access-register clock gate of the
latest commit came after both, so its rows are measured again by the next whole run.

| Row | Limit | Value | Corners | Run |
|---|---|---|---|---|
| Checkerboard and inverse, bit errors | 0 | 0 at tt, ff_hot, fs_cold; 208 at ss_cold, 16 at sf_hot | all five | sign-off run |
| Clock to read data | at most 5 ns | 1.49 (ff_hot) to 3.20 ns (ss_cold) | all five | sign-off run |
| Read access, stretch | at most 2.5 ns | 1.96 ns at tt, 3.20 ns at ss_cold | all five | sign-off run |
| Unselected wordline during accesses (own) | at most 0.1 V | 8 to 17 mV | all five | sign-off run |
| Cells flipping between 100 ns and 2 us ramps | at most 3% | 0 (ff_hot) to 1.95% (ss_cold) | all five, two mismatch samples each (one at sf_hot) | design runs and sign-off run |
| Repeat of one ramp, flips (own) | exactly 0 | 0 | all five | design runs and sign-off run |
| Cells following their pull-up threshold sign (own) | at least 90% | 89.1% at sf_hot, 93.0 to 99.6% elsewhere | all five | design runs and sign-off run |
| Node split when the header starts (own) | at most 5 mV | below 0.001 mV to 5.1 mV at tt, about 8 mV at ss_cold and fs_cold, 21 mV at sf_hot, 101 mV at ff_hot | all five | design runs and sign-off run |
| Ones in a power-up (ramps bench, not yet the macro) | 40 to 60% | 45.7 to 54.3% | all five | design runs and sign-off run |
| Read static noise margin | at least 150 mV | 369 (sf_hot) to 467 mV | all five | design runs and sign-off run |
| Header: detector level (own) | 1.1 to 1.5 V | 1.138 to 1.459 V | all five | design runs |
| Header: start delay after the flush timer (own) | at least 4.5 us | 5.36 us at ff_hot | all five | design runs |
| Header: VDDA slope, 2 us against 100 ns ramp (own) | at most 2% | 0.16% at worst | all five | design runs |
| Header: lowest VDDA (own) | at least -50 mV | -0.53 mV | all five | design runs |
| Header: flush timer to RDY (own) | at most 15 us | 11.9 us at ss_cold | all five | design runs |
| Header: 10 us ramp start margin (own) | at least 0 | 2.5 us at ff_hot | all five | design runs |
| Header: bias (own) | at most 5 uA | 3.0 uA at ff_hot | all five | design runs |
| Column slice reads and writes (own) | 4 of 4 | 4 of 4 | all five | design runs |
| Sense amplifier, 150 mV split (own) | every sample | every one of 40 samples, offset sigma 15.9 mV | tt, ss_cold, fs_cold | design runs |
| Sequencer bench failures and unknowns after reset | 0 | 0 and 0 | RTL | design runs |
| Sequencer flow: violations, setup and hold slack | 0, at least 0 | 0, 9.39 ns, 0.10 ns | flow's slow and fast corners | design runs |
| Whole macro, function and ones fraction | 0 errors, 40 to 60% | not measured yet | | the sign-off run's macro runs timed out |
| Array leakage | at most 1 uA | 1.055 and 1.058 uA (header drain and bitline precharge currents; 6.3 uA more for bias and periphery) | ff_hot, two samples | sign-off run |
| Power-up flips between -5 and 85 C, stretch | at most 8% | 3.5 and 4.3% | tt, two samples | sign-off run |
| Read power at 50 MHz | at most 200 uW | 191.8 uW (before the access-register clock gate) | tt, two samples | sign-off run |
| Bitline swing when SAE fires (own) | at most 0.5 V | 1.77 V | tt, two samples | sign-off run |
| Remanence, parked clock | see the specification | not measured yet | | the sign-off run had not reached them |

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
| cells/ | one hand-written SPICE subcircuit a block; array.spice and rowdec.spice are typed out by the scripts in cells/gen/ |
| rtl/ | the sequencer in SystemVerilog, with its testbenches and the core model they use |
| benches/ | ngspice testbenches; the core benches are typed out by benches/gen/decks.py, and benches/post/ holds the measurements that read their output |
| model/ | the power-up and aging model |
| flow/ | the sequencer's OpenROAD flow |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review table, the datasheet and notes on design failures |

## Building and testing

The project needs the `signoff` command, which judges every figure against the locked
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in signoff/pending.

On a fresh machine with the kit under $PDK_ROOT, ngspice, Icarus Verilog and OpenROAD:

```
make fingerprint   # power-up of a fixed-seed die at typical: its 256-bit response and ones fraction (about an hour)
make check         # builds everything from source and runs the tests
```

`make signoff` runs `signoff run` on every configuration in signoff/, which takes the
better part of an hour. CI (.ci/run) runs `make check` and then `make signoff`, and
prints signoff/pending.
