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

RESULTS_INTRO

RESULTS_TABLE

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
make fingerprint   # power-up of a fixed-seed die at typical: its 256-bit response and ones fraction
make check         # builds everything from source and runs the tests
```

`make signoff` runs `signoff run` on every configuration in signoff/, which takes the
better part of an hour. CI (.ci/run) runs `make check` and then `make signoff`, and
prints signoff/pending.
