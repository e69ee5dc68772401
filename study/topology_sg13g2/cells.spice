* Device lines keep the form XM<name> d g s b model w l ng m, because run_topology.py reads them
* for the gate area. w is the finger width and m the finger count (ng=1). Capacitors are XC<name>.

* CANDIDATE S, SIMPLE MIRROR
.subckt unit_nmirror_s in out VDD VSS
XMI in  in VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=4
XMO out in VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=4
.ends unit_nmirror_s

.subckt unit_pmirror_s in out VDD VSS
XMI in  in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=4
XMO out in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=4
.ends unit_pmirror_s

* CANDIDATES S2 AND S3, SIMPLE PMOS MIRRORS OF WIDER UNITS
* Their NMOS is the drawn self-cascode, so that the headroom margin pairs them with it.
.subckt unit_nmirror_s2 in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
.ends unit_nmirror_s2

.subckt unit_pmirror_s2 in out VDD VSS
XMI in  in VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=4
XMO out in VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=4
.ends unit_pmirror_s2

.subckt unit_nmirror_s3 in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
.ends unit_nmirror_s3

.subckt unit_pmirror_s3 in out VDD VSS
XMI in  in VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
XMO out in VDD VDD sg13_lv_pmos w=2u l=4u ng=1 m=4
.ends unit_pmirror_s3

* CANDIDATE C, SELF-CASCODE AS DRAWN
* NMOS (f) and PMOS (c) of the SG13G2 unit-mirror study. The benches use these as drivers and loads.
.subckt unit_nmirror_c in out VDD VSS
XMIB xi  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in  in xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo  in VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out in xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
.ends unit_nmirror_c

.subckt unit_pmirror_c in out VDD VSS
XMIB xi  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in  in xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo  in VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out in xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
.ends unit_pmirror_c

* CANDIDATE BS, BUFFERED GATE ON THE SIMPLE MIRROR
* NMOS follower from the input to the gate node, its bias mirrored 1:1 from the ibias port.
.subckt unit_nmirror_bs in out ibias VDD VSS
XMI  in    g     VSS VSS sg13_lv_nmos w=1u  l=8u   ng=1 m=4
XMO  out   g     VSS VSS sg13_lv_nmos w=1u  l=8u   ng=1 m=4
XMF  VDD   in    g   VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=4
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u  l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u  l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_nmirror_bs

.subckt unit_pmirror_bs in out ibias VDD VSS
XMI  in    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=4
XMO  out   g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=4
XMF  VDD   in    g   VSS sg13_lv_nmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_pmirror_bs

* CANDIDATE BC, BUFFERED GATE ON THE DRAWN SELF-CASCODE
.subckt unit_nmirror_bc in out ibias VDD VSS
XMIB xi    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in    g     xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out   g     xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMF  VDD   in    g   VSS sg13_lv_nmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_nmirror_bc

.subckt unit_pmirror_bc in out ibias VDD VSS
XMIB xi    g     VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in    g     xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo    g     VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out   g     xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMF  VDD   in    g   VSS sg13_lv_nmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_pmirror_bc

* CANDIDATE BN, AS BC WITH A NARROW FOLLOWER
* The 1/1 um follower keeps a positive VGS at ff, 125 C, where the 40/0.5 um one goes negative.
.subckt unit_nmirror_bn in out ibias VDD VSS
XMIB xi    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in    g     xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out   g     xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMF  VDD   in    g   VSS sg13_lv_nmos w=1u   l=1u   ng=1 m=1
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_nmirror_bn

.subckt unit_pmirror_bn in out ibias VDD VSS
XMIB xi    g     VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in    g     xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo    g     VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out   g     xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMF  VDD   in    g   VSS sg13_lv_nmos w=1u   l=1u   ng=1 m=1
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends unit_pmirror_bn

* TWIDDLE A, PASSIVE 17:(4 x 12)
.subckt twiddle_a in o1 o2 o3 o4 VDD VSS
XMI  in in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=17
XMO1 o1 in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=12
XMO2 o2 in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=12
XMO3 o3 in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=12
XMO4 o4 in VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 m=12
.ends twiddle_a

* TWIDDLES A2 AND A3, PASSIVE, NARROW UNITS
.subckt twiddle_a2 in o1 o2 o3 o4 VDD VSS
XMI  in in VDD VDD sg13_lv_pmos w=0.3u l=13u ng=1 m=17
XMO1 o1 in VDD VDD sg13_lv_pmos w=0.3u l=13u ng=1 m=12
XMO2 o2 in VDD VDD sg13_lv_pmos w=0.3u l=13u ng=1 m=12
XMO3 o3 in VDD VDD sg13_lv_pmos w=0.3u l=13u ng=1 m=12
XMO4 o4 in VDD VDD sg13_lv_pmos w=0.3u l=13u ng=1 m=12
.ends twiddle_a2

.subckt twiddle_a3 in o1 o2 o3 o4 VDD VSS
XMI  in in VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=17
XMO1 o1 in VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=12
XMO2 o2 in VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=12
XMO3 o3 in VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=12
XMO4 o4 in VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=12
.ends twiddle_a3

* TWIDDLE B, BUFFERED GATE WITH AN NMOS FOLLOWER
.subckt twiddle_b in o1 o2 o3 o4 ibias VDD VSS
XMI  in    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=17
XMO1 o1    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO2 o2    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO3 o3    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO4 o4    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMF  VDD   in    g   VSS sg13_lv_nmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends twiddle_b

* TWIDDLES C AND C2, BUFFERED GATE WITH A PMOS FOLLOWER
* The follower's body is tied to its source in its own well. The ibias port sinks the bias from a
* PMOS diode, so the bias current flows out of the cell.
.subckt twiddle_c in o1 o2 o3 o4 ibias VDD VSS
XMI  in    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=17
XMO1 o1    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO2 o2    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO3 o3    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO4 o4    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMF  VSS   in    g   g   sg13_lv_pmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VDD VDD sg13_lv_pmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VDD VDD sg13_lv_pmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends twiddle_c

.subckt twiddle_c2 in o1 o2 o3 o4 ibias VDD VSS
XMI  in    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=17
XMO1 o1    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO2 o2    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO3 o3    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMO4 o4    g     VDD VDD sg13_lv_pmos w=0.5u l=8u   ng=1 m=12
XMF  VSS   in    g   g   sg13_lv_pmos w=10u  l=0.5u ng=1 m=4
XMBD ibias ibias VDD VDD sg13_lv_pmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VDD VDD sg13_lv_pmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=26u l=26u
.ends twiddle_c2
