# Unknown check of the sequencer testbench

The first run of the self-checking testbench (RTL in Icarus, before commit e91c2c6, which added this note) flagged every cycle as having an unknown output while all outputs were known. Icarus 13 returns 1 from $isunknown on a concatenation even when each bit is known. The outputs are now gathered into one vector argument before the test, which gives the right answer.
