* Buffered-gate NMOS mirror of the SG13G2 topology study (candidate BN), its follower biased from ibias,
* and the drawn PMOS self-cascode. A case for the loop-gain bench, not a candidate.

.subckt lc_nmirror in out ibias VDD VSS
XMIB xi    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in    g     xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo    g     VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out   g     xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMF  VDD   in    g   VSS sg13_lv_nmos w=1u   l=1u   ng=1 m=1
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS g     ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends lc_nmirror

* loop opened between the follower's source (lb) and the mirror gates (lf)
.subckt lc_nmirror_follower in out ibias VDD VSS lf lb
XMIB xi    lf    VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in    lf    xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo    lf    VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out   lf    xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMF  VDD   in    lb  VSS sg13_lv_nmos w=1u   l=1u   ng=1 m=1
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XMBS lb    ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=2
XCX  in    VSS   cap_cmim w=18u l=18u
.ends lc_nmirror_follower

.subckt lc_pmirror in out ibias VDD VSS
XMIB xi    in    VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in    in    xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo    in    VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out   in    xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=1
.ends lc_pmirror
