* written by write_decks.py; edit that script, not this file
* the library's unit mirrors, from sutmirrorlib.netlist
* unit_nmirror on sky130A: unit NMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_nmirror in out VDD VSS
XMIB xi in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMIT in in xi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 m=16 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMOB xo in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=15 m=4 ad=0.14 as=0.14 pd=1.28 ps=1.28
XMOT out in xo VSS sky130_fd_pr__nfet_01v8 w=1 l=0.75 m=16 ad=0.14 as=0.14 pd=1.28 ps=1.28
.ends unit_nmirror
* unit_pmirror on sky130A: unit PMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_pmirror in out VDD VSS
XMIB xi in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
XMIT in in xi VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
XMOB xo in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
XMOT out in xo VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=4 ad=0.84 as=0.84 pd=6.28 ps=6.28
.ends unit_pmirror
