* written by write_decks.py; edit that script, not this file
* the library's unit mirrors, from sutmirrorlib.netlist
* unit_nmirror on ihp-sg13g2: unit NMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_nmirror in out VDD VSS
XMIB xi in VSS VSS sg13_lv_nmos w=0.3u l=15u m=4
XMIT in in xi VSS sg13_lv_nmos w=0.3u l=0.9u m=56
XMOB xo in VSS VSS sg13_lv_nmos w=0.3u l=15u m=4
XMOT out in xo VSS sg13_lv_nmos w=0.3u l=0.9u m=56
.ends unit_nmirror
* unit_pmirror on ihp-sg13g2: unit PMOS mirror 1:1, self-cascode
* written by sutmirrorlib.netlist from the cell's description; do not edit
.subckt unit_pmirror in out VDD VSS
XMIB xi in VDD VDD sg13_lv_pmos w=0.8u l=2u m=4
XMIT in in xi VDD sg13_lv_pmos w=0.8u l=0.5u m=16
XMOB xo in VDD VDD sg13_lv_pmos w=0.8u l=2u m=4
XMOT out in xo VDD sg13_lv_pmos w=0.8u l=0.5u m=16
.ends unit_pmirror
