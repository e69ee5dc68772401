* Keep each device line in the form X<name> d g s b <model> w= l= m=, because run_topology.py
* parses them for gate area.

* UNIT MIRROR (a), SIMPLE, LONG L
.subckt unit_nmirror_a in out VDD VSS
XM1 in  in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 m=2
XM2 out in VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 m=2
.ends unit_nmirror_a

.subckt unit_pmirror_a in out VDD VSS
XM1 in  in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 m=2
XM2 out in VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 m=2
.ends unit_pmirror_a

* UNIT MIRROR (c), SELF-CASCODE AS DRAWN
.subckt unit_nmirror_c in out VDD VSS
XM1 x1  in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XM3 in  in x1  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
XM2 x2  in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XM4 out in x2  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
.ends unit_nmirror_c

.subckt unit_pmirror_c in out VDD VSS
XM1 x1  in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    m=4
XM3 in  in x1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=20
XM2 x2  in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    m=4
XM4 out in x2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=20
.ends unit_pmirror_c

* UNIT MIRROR (d), SELF-CASCODE (c) WITH BUFFERED GATE
* Follower from the input node to the gate node g, biased by a 1:1 copy of the current into
* ibias, with a MIM capacitor at the input node.
.subckt unit_nmirror_d in out ibias VDD VSS
XM1 x1  g   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XM3 in  g   x1  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
XM2 x2  g   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XM4 out g   x2  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
XMF VDD in  g   VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=1
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=1
XMS g   ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=1
XC  in VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
.ends unit_nmirror_d

* The PMOS cell takes its ibias as a current into the pin as well, so its reference is an NMOS
* diode too.
.subckt unit_pmirror_d in out ibias VDD VSS
XM1 x1  g   VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    m=4
XM3 in  g   x1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=20
XM2 x2  g   VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3    m=4
XM4 out g   x2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=20
XMF VDD in  g   VSS sky130_fd_pr__nfet_01v8 w=20 l=1 m=1
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=1
XMS g   ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=1
XC  in VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1
.ends unit_pmirror_d

* TWIDDLE 12:17, PMOS, 17 INPUT UNITS AND FOUR 12-UNIT BRANCHES
* Every unit is a self-cascode: bottom (source on VDD) and top (source on the mid node), top W/L
* 20 times the bottom W/L. Input side mid node mi, branch k mid node mk.

* (a) passive, units sized for the Monte Carlo budget: bottom 3/3.5, top 6/0.35
.subckt tw12_17_a a o1 o2 o3 o4 VDD VSS
XMIB mi a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17
XMIT a  a mi  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17
XM1B m1 a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM1T o1 a m1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM2B m2 a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM2T o2 a m2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM3B m3 a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM3T o3 a m3  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM4B m4 a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM4T o4 a m4  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
.ends tw12_17_a

* (s) passive, small units: bottom 2/3, top 4/0.3
.subckt tw12_17_s a o1 o2 o3 o4 VDD VSS
XMIB mi a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=17
XMIT a  a mi  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17
XM1B m1 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=12
XM1T o1 a m1  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=12
XM2B m2 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=12
XM2T o2 a m2  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=12
XM3B m3 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=12
XM3T o3 a m3  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=12
XM4B m4 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=12
XM4T o4 a m4  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=12
.ends tw12_17_s

* (m) passive, smaller still: bottom 2/2.5, top 2.4/0.15
.subckt tw12_17_m a o1 o2 o3 o4 VDD VSS
XMIB mi a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=17
XMIT a  a mi  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=17
XM1B m1 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=12
XM1T o1 a m1  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=12
XM2B m2 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=12
XM2T o2 a m2  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=12
XM3B m3 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=12
XM3T o3 a m3  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=12
XM4B m4 a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=12
XM4T o4 a m4  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=12
.ends tw12_17_m

* (b) buffered gate, units of (a), NMOS follower 12/1 x 8 with its body on VSS, 8 times the
* current into ibias, 1 pF MIM at the input node
.subckt tw12_17_b a o1 o2 o3 o4 ibias VDD VSS
XMIB mi g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17
XMIT a  g mi  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17
XM1B m1 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM1T o1 g m1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM2B m2 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM2T o2 g m2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM3B m3 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM3T o3 g m3  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM4B m4 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM4T o4 g m4  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XMF VDD a g VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw12_17_b

* (l) as (b), follower nfet_01v8_lvt with its body on its source (isolated p-well in a deep n-well)
.subckt tw12_17_l a o1 o2 o3 o4 ibias VDD VSS
XMIB mi g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17
XMIT a  g mi  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17
XM1B m1 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM1T o1 g m1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM2B m2 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM2T o2 g m2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM3B m3 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM3T o3 g m3  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM4B m4 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM4T o4 g m4  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XMF VDD a g g sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw12_17_l

* (p) buffered gate through a follower pair: a PMOS follower in its own n-well (body on its
* source) lifts the input node by VSG to y, an NMOS follower drops y by VGS to the gate node g.
* The two shifts nearly cancel, so the input top device stays saturated at 10 nA, hot, and the
* input node stays above the driving NMOS stage at 2.41 uA, cold. Bias: 5 uA into ibias, 40 uA
* sunk from g, 5 uA sourced into y.
.subckt tw12_17_p a o1 o2 o3 o4 ibias VDD VSS
XMIB mi g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17
XMIT a  g mi  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17
XM1B m1 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM1T o1 g m1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM2B m2 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM2T o2 g m2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM3B m3 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM3T o3 g m3  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM4B m4 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM4T o4 g m4  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XMFP VSS a y y sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=8
XMFN VDD y g VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=1
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XMSP pr ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMPR pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1
XMPS y pr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw12_17_p

* (n) buffered gate, native 3.3 V NMOS follower 10/0.9 x 8 (body on VSS), whose VGS near zero
* keeps the input top device saturated at 10 nA, hot. 8 times the current into ibias, 1 pF MIM.
.subckt tw12_17_n a o1 o2 o3 o4 ibias VDD VSS
XMIB mi g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17
XMIT a  g mi  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17
XM1B m1 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM1T o1 g m1  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM2B m2 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM2T o2 g m2  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM3B m3 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM3T o3 g m3  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XM4B m4 g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12
XM4T o4 g m4  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12
XMF VDD a g VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw12_17_n
