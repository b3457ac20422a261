# Read mux released during a read

Figures in this note come from design runs of single benches with `signoff sim`, on the schematic.

In the first cut of the column testbench the read mux (SEL0 or SEL1) was turned off 0.1 ns after SAE, while the wordline was still high. The channel charge of the 0.84 um pMOS mux devices and their gate overlap went into the floating bitlines, and the unread bitline rose about 100 mV above VDD at tt. The split 1 ns after the wordline read 1.9 V at a 1.8 V supply.

The testbench now holds SEL low until precharge returns (PCB falling), so the data lines follow the bitlines and are precharged with them. The sense amplifier is already isolated from DL by then, so nothing else changes. What is left is about 30 mV of overshoot from the wordline edge and from SAE kickback through the isolation devices, which the cells tolerate. The ctrl should release SEL no earlier than PCB falls.
