* Devices of unit_nmirror_c and unit_pmirror_c in study/topology_sg13g2/cells.spice, with an ibias pin
* that sinks the bench's bias into an NMOS diode of its own. The bias does not reach the mirror.

.subckt lc_nmirror in out ibias VDD VSS
XMIB xi    in    VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMIT in    in    xi  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMOB xo    in    VSS VSS sg13_lv_nmos w=0.3u l=15u  ng=1 m=4
XMOT out   in    xo  VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 m=56
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=1
.ends lc_nmirror

.subckt lc_pmirror in out ibias VDD VSS
XMIB xi    in    VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMIT in    in    xi  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMOB xo    in    VDD VDD sg13_lv_pmos w=0.8u l=2u   ng=1 m=4
XMOT out   in    xo  VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 m=16
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u   l=2u   ng=1 m=1
.ends lc_pmirror
