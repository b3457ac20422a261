# Sequencer reset missed at time zero

In the first d_cosim run the sequencer never left its unknown state, although every output read 0 in ngspice. d_cosim sets the module's inputs before any Icarus process waits on them, so a PORB that is low from time zero gives the asynchronous reset no falling edge, and every flop stayed unknown. PORB now passes through an always_comb block into the flops' reset. Such a block runs once at time zero after the other processes have started, so the reset edge is seen. The reset test holds PORB low from its declaration to cover this case, and it counts 20 unknown outputs when the plain PORB edge is used instead (RTL in Icarus, a run before commit e91c2c6, which added this note).
