* Keep the device lines in the form XM<name>, four nodes, model, w, l, ng, m, because run_study.py
* parses them for gate area and mismatch. w is the finger width and m the finger count (ng=1), as
* the library writes them: bottom m = 4, top m = 4 x nf.

* CANDIDATE (a), SELF-CASCODE AT MINIMUM L
* Both devices at the shortest L, where the NMOS leaks least per square at ff, 125 C.
* NMOS, bottom w=0.3 l=0.13 m=4, top w=0.3 l=0.13 m=80 (nf 20), m = 20
.subckt unit_nmirror_a in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=80
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=80
.ends unit_nmirror_a

* PMOS as in (c)
.subckt unit_pmirror_a in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends unit_pmirror_a

* CANDIDATE (b), SELF-CASCODE, FIRST CUT
* Ratios of the SKY130 cells (m = 40 NMOS, m = 20 PMOS, top nf 5) at SG13G2 lengths.
* NMOS, bottom w=0.3 l=8 m=4, top w=0.3 l=1 m=20, m = 40
.subckt unit_nmirror_b in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=20
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=20
.ends unit_nmirror_b

* PMOS, bottom w=1 l=2 m=4, top w=1 l=0.5 m=20, m = 20
.subckt unit_pmirror_b in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=1u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=20
XMOB xo  in VDD VDD sg13_lv_pmos w=1u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=20
.ends unit_pmirror_b

* CANDIDATE (c), SELF-CASCODE, 1 MM ROW
* The first choice. Its drawn row is 248 fingers and about 1 mm long.
* NMOS, bottom w=0.3 l=24 m=4, top w=0.3 l=3 m=120 (nf 30), m = 240
.subckt unit_nmirror_c in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=24u ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=3u  ng=1 m=120
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=24u ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=3u  ng=1 m=120
.ends unit_nmirror_c

* PMOS, bottom w=0.8 l=2 m=4, top w=0.8 l=0.5 m=16 (nf 4), m = 16
.subckt unit_pmirror_c in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends unit_pmirror_c

* CANDIDATE (d), FIRST DRAWING SIZES
* The sizes the cells were first drawn at, for comparison.
* NMOS, bottom w=2 l=6 m=4, top w=2 l=1 m=20 (nf 5), m = 30
.subckt unit_nmirror_d in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=2u l=1u ng=1 m=20
XMOB xo  in VSS VSS sg13_lv_nmos w=2u l=6u ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=2u l=1u ng=1 m=20
.ends unit_nmirror_d

* PMOS, bottom w=4 l=3 m=4, top w=4 l=0.75 m=20 (nf 5), m = 20
.subckt unit_pmirror_d in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=4u l=3u    ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=4u l=0.75u ng=1 m=20
XMOB xo  in VDD VDD sg13_lv_pmos w=4u l=3u    ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=4u l=0.75u ng=1 m=20
.ends unit_pmirror_d

* CANDIDATE (e), SELF-CASCODE, 200 UM ROW
* A row of about 200 um. Not chosen, because its NMOS misses the 0.5 % allocation at 1 uA.
* NMOS, bottom w=0.3 l=11 m=4, top w=0.3 l=0.8 m=36 (nf 9), m = 123.75
.subckt unit_nmirror_e in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=11u  ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.8u ng=1 m=36
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=11u  ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.8u ng=1 m=36
.ends unit_nmirror_e

* PMOS as in (c)
.subckt unit_pmirror_e in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends unit_pmirror_e

* CANDIDATE (f), SELF-CASCODE, 300 UM ROW
* A row of about 300 um, which keeps the 1 uA error within 0.5 % at every corner. Its NMOS is the
* one drawn.
* NMOS, bottom w=0.3 l=15 m=4, top w=0.3 l=0.9 m=56 (nf 14), m = 233.3
.subckt unit_nmirror_f in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
.ends unit_nmirror_f

* PMOS as in (c)
.subckt unit_pmirror_f in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends unit_pmirror_f
