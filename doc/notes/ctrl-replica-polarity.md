# Replica detector polarity and output latches open on writes

The first whole-core read at tt (a short debug deck of four writes and four reads, run with
`signoff sim` on the schematic, a design run before commit e25d7ae, which added this note) showed
two faults in ctrl.

The replica bitline detector was a skewed inverter followed by a second inverter, so
RBLDET was high while RBL was still precharged. SAE fired and WLEN dropped as soon as a
read began, before any wordline rose, and every read returned the old latch contents. The
second stage is now a buffer, so RBLDET rises only once RBL has fallen below the skewed
inverter's trip point.

The output latches were set and cleared by SO and SOB directly. While SAE is low the sense
amplifier's isolation devices are open and its outputs follow the data lines, so a write
pulled one data line low and changed CQ, although Q must hold until the next read. SO and
SOB now reach the latches through AND gates with SAE.
