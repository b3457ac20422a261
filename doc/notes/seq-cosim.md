# Sequencer in d_cosim

The sequencer runs in ngspice as its compiled RTL inside one d_cosim instance (Icarus through `simulation="ivlng"`). `make rtl` writes build/eismark_seq.vvp, and the deck names it as `sim_args=["$ROOT/build/eismark_seq.vvp"]`, so the image must be built before any deck that holds the sequencer. To hook it into a larger bench, copy the block under "Sequencer in d_cosim" in benches/seq_cosim.sp together with its ten output buffers, and connect the analog nets below to the core.

The shim takes the module's ports in the order of its header, inputs on the first list and outputs on the second, and a vector lands most significant bit first. The lists are therefore:

| List | Nodes, in order |
|---|---|
| inputs (18) | CLK EN WE A4 A3 A2 A1 A0 PORB RDY CQ7 CQ6 CQ5 CQ4 CQ3 CQ2 CQ1 CQ0 |
| outputs (10) | CEN CWE CA4 CA3 CA2 CA1 CA0 RESP RESP_VALID READY |

The bridges are set as follows. Every adc_bridge input switches at vdd/2 (`in_low = in_high = {vdd/2}`) with 10 ps delays, so a slow edge never shows the RTL an unknown. The d_cosim model has `delay=300p`, which stands for the clock to Q of the synthesised flops. Every dac_bridge has `out_low=0`, `out_high={vdd}`, `out_undef={vdd/2}` and 100 ps edges, and drives a sky130_fd_sc_hd__buf_2, which is the real driver of each core input and macro pin. Note that the bridges draw no current, so each net into the sequencer carries an estimated 5 fF.

Note also that d_cosim reports an output that stays unknown as 0, because it only forwards changes. An unknown in the RTL is therefore invisible in ngspice, and the reset test in Icarus is what covers it. In benches/seq_cosim.sp the core is a stand-in of kit cells: five edfxtp address registers clocked with CEN, and gates that give every word and bit of CQ a distinct value, so that a swapped port order shows as response errors (reversing the CQ list gave 128 errors in one design run before commit e91c2c6, which added this note: the RTL in d_cosim, the stand-in's kit cells from the kit's SPICE netlists).
