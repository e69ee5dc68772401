* copy of study/low_current_125c/regulated_input/cells.spice, branch fix/regulated_input, commit 9f3de95
* written by write_cells.py; edit that script, not this file

.subckt lc_nmirror in out ibias VDD VSS
* signal pair and replica cascodes
XMI0 xi g i1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI1 i1 g i2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI2 i2 g i3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI3 i3 g i4 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI4 i4 g i5 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI5 i5 g i6 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI6 i6 g i7 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI7 i7 g i8 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI8 i8 g i9 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI9 i9 g i10 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI10 i10 g i11 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI11 i11 g i12 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI12 i12 g i13 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI13 i13 g i14 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI14 i14 g i15 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI15 i15 g VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO0 xo g o1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO1 o1 g o2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO2 o2 g o3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO3 o3 g o4 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO4 o4 g o5 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO5 o5 g o6 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO6 o6 g o7 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO7 o7 g o8 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO8 o8 g o9 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO9 o9 g o10 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO10 o10 g o11 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO11 o11 g o12 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO12 o12 g o13 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO13 o13 g o14 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO14 o14 g o15 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO15 o15 g VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMCI0 in in ci1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI1 ci1 in ci2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI2 ci2 in ci3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI3 ci3 in xi VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO0 out in co1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO1 co1 in co2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO2 co2 in co3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO3 co3 in xo VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* amplifier
XMA1 a xi t VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA2 g ref t VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA3 a a VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA4 g a VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* bias and reference
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB2 pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB3 pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMB4 t pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMR1 ra pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMR2 ra ra VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMR3 VDD ra ref VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=64
XMR4 ref ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XCC in g cap_cmim w=32u l=32u
XCN in VSS cap_cmim w=34u l=34u
.ends lc_nmirror

.subckt lc_pmirror in out ibias VDD VSS
* signal pair and replica cascodes
XMI0 xi g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI1 xi g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI2 xi g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI3 xi g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO0 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO1 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO2 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO3 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMCI0 in in xi VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMCO0 out in xo VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* amplifier
XMA1 a xi t VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA2 g ref t VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA3 a a VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA4 g a VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* bias and reference
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB4 t ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4
XMB2 pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB3 pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMR1 ra ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMR2 ra ra VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XMR3 VSS ra ref VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=64
XMR4 ref pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XCC in g cap_cmim w=32u l=32u
XCN in VDD cap_cmim w=7u l=7u
.ends lc_pmirror

* LOOP VARIANTS
* The input loop is opened between xi (lb) and the sense gate of the pair (lf).

.subckt lc_nmirror_input in out ibias VDD VSS lf lb
* signal pair and replica cascodes
XMI0 lb g i1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI1 i1 g i2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI2 i2 g i3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI3 i3 g i4 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI4 i4 g i5 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI5 i5 g i6 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI6 i6 g i7 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI7 i7 g i8 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI8 i8 g i9 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI9 i9 g i10 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI10 i10 g i11 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI11 i11 g i12 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI12 i12 g i13 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI13 i13 g i14 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI14 i14 g i15 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMI15 i15 g VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO0 xo g o1 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO1 o1 g o2 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO2 o2 g o3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO3 o3 g o4 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO4 o4 g o5 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO5 o5 g o6 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO6 o6 g o7 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO7 o7 g o8 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO8 o8 g o9 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO9 o9 g o10 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO10 o10 g o11 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO11 o11 g o12 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO12 o12 g o13 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO13 o13 g o14 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO14 o14 g o15 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMO15 o15 g VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMCI0 in in ci1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI1 ci1 in ci2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI2 ci2 in ci3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCI3 ci3 in lb VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO0 out in co1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO1 co1 in co2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO2 co2 in co3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCO3 co3 in xo VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* amplifier
XMA1 a lf t VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA2 g ref t VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA3 a a VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA4 g a VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* bias and reference
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB2 pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB3 pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMB4 t pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=4
XMR1 ra pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMR2 ra ra VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMR3 VDD ra ref VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=64
XMR4 ref ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XCC in g cap_cmim w=32u l=32u
XCN in VSS cap_cmim w=34u l=34u
.ends lc_nmirror_input

.subckt lc_pmirror_input in out ibias VDD VSS lf lb
* signal pair and replica cascodes
XMI0 lb g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI1 lb g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI2 lb g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMI3 lb g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO0 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO1 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO2 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMO3 xo g VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 m=1
XMCI0 in in lb VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMCO0 out in xo VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
* amplifier
XMA1 a lf t VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA2 g ref t VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMA3 a a VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMA4 g a VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* bias and reference
XMB1 ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB4 t ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=4
XMB2 pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMB3 pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XMR1 ra ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMR2 ra ra VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XMR3 VSS ra ref VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=64
XMR4 ref pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
XCC in g cap_cmim w=32u l=32u
XCN in VDD cap_cmim w=7u l=7u
.ends lc_pmirror_input
