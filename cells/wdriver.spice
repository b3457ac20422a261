* Eismark write driver
.subckt wdriver D WEN DL DLB VDD VSS

* data inverter
XPI DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks
* The WEN device sits next to the data line, so an idle driver shows DL and DLB the same
* junction whatever D holds. 2/0.15 per device keeps the stack near 1 kohm, well below the
* cell's access device at fs_cold.
XNWL DL WEN MIDL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDL MIDL DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNWR DLB WEN MIDR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDR MIDR D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wdriver
