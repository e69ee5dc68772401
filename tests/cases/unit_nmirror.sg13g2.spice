* unit_nmirror on ihp-sg13g2: unit NMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_nmirror in out VDD VSS
XMIB xi in VSS VSS sg13_lv_nmos w=0.3u l=15u m=4
XMIT in in xi VSS sg13_lv_nmos w=0.3u l=0.9u m=56
XMOB xo in VSS VSS sg13_lv_nmos w=0.3u l=15u m=4
XMOT out in xo VSS sg13_lv_nmos w=0.3u l=0.9u m=56
.ends unit_nmirror
