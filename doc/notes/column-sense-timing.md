# Fixed sense enable delay in the column testbench

Figures in this note come from design runs of single benches with `signoff sim`, on the schematic.

The first column testbench fired SAE 0.3 ns after the wordline source edge. The wordline, driven by a kit buf_2 into its 67 fF load, reaches 50% only about 0.35 ns after that edge at tt, so SAE came with 80 mV of bitline split. The read still resolved on nominal devices, but against the sense amplifier's 15.9 mV offset sigma that is only five sigma.

The delay is now 0.6 ns, which leaves about 145 mV at ss_cold on nominal devices (130 to 155 mV over two mismatch samples), and every read there resolves. The same fixed delay leaves about 1.05 V at tt and 1.6 V at ff_hot, because at slow corners the loaded wordline and the access devices lose more speed than the lightly loaded SAE buffer. A delay chain cannot hold the split near 150 mV across corners, which is why SAE comes from the replica bitline in the macro.
