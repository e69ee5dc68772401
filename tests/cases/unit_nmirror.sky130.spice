* unit_nmirror on sky130A: unit NMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_nmirror in out VDD VSS
XMIB xi in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XMIT in in xi VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
XMOB xo in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XMOT out in xo VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
.ends unit_nmirror
