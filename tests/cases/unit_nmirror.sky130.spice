* unit_nmirror on sky130A: unit NMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_nmirror in out VDD VSS
XMIB xi in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMIT in in xi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 m=16 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMOB xo in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMOT out in xo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 m=16 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends unit_nmirror
