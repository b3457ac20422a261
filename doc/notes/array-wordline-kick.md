# Wordline kick before the header starts

In the first whole-core power-up at tt (ramps bench, design run with `signoff sim`, schematic,
two mismatch samples), the largest
split between the two nodes of a cell when the header started was 145 mV, against 5 mV
allowed, and only 91 to 94% of the cells took the value that their pull-up thresholds
predict.

The cause was the end of the flush. PORB rose as soon as the flush timer ran out, FLUSH
fell, and every wordline dropped from VDD to ground while the cell nodes sat at ground on
grounded bitlines. The access devices' overlap and channel charge kicked every floating
node to about -0.26 V. For the next 7 us of dead time the nodes crept back towards ground
through the access devices, each at a rate set by that device's own threshold, so the two
nodes of a cell had drifted tens of millivolts apart by the time VDDA rose.

The header now releases PORB together with its clamp, once the header itself begins to
conduct. FLUSH therefore holds every cell on its grounded bitlines through the whole dead
time, and the kick comes when VDDA starts to rise, the same on both nodes, with no time
to drift. The header bench times its start delay from the end of the flush timer (the
header's own PORBB) instead of from PORB.
