# Sequencer clock gate

The sequencer passes CLK to the core as CCLK only in cycles that carry an access. The enable is held in a latch that is open while CLK is low, and CCLK is CLK AND the latched enable, so CCLK never glitches. During the readout the core then sees 32 clock edges in 260 cycles, and an idle user costs the core no clock power at all.

## Hold race at the core's registers

CCLK reaches the core later than CLK, through the gate and its buffer. In the first version CEN and CA still came straight from rising-edge flops, so at the edge that registers a read the sequencer already moved CEN low for the next cycle, at about the time CCLK rose at the core. The core's access registers sit behind two more clock gates of their own, so their clock was the later of the two and they would have taken the new CEN. This was found by reading the timing, before any simulation.

Reads now go out on the falling edge through a second register stage, half a cycle ahead of the edge that registers them, as the pins do after READY. The core then has half a cycle of setup and of hold, whatever the gate's delay. The readout schedule is unchanged, since the core still registers a read one rising edge after the sequencer issues it.

## Latch that borrowed time

With the latch fed from the retimed CEN, its data arrived just after the latch opened on the falling edge, so every path through it borrowed time and the stock flow's setup slack at both corners read 0.0000 ns (the flow's own run, `signoff sim signoff/eismark.toml flow --corner tt`, a design run before commit f51ebb4, which added this note; the routed sequencer with its extracted parasitics). The latch now takes `done ? EN : read_enable`, which settles after the rising edge while the latch is still closed. The same flow run then gave 3.07 ns of setup slack at the slow corner and 0.11 ns of hold slack at the fast one, with no violation.
