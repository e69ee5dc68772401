* SG13G2 device probe, tt, 27 C: NMOS output sensitivity against L (w = 0.3 um, m = 4)
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
* Each diode sets the gate of its copy at 1 uA, and the copies' drains step from 0.4 V to 0.8 V.
Vd dsh 0 0.4
Ig0 0 g0 1u
XD0 g0 g0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
Vc0 dsh d0 0
XC0 d0 g0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
Ig1 0 g1 1u
XD1 g1 g1 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=4
Vc1 dsh d1 0
XC1 d1 g1 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=4
Ig2 0 g2 1u
XD2 g2 g2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=4
Vc2 dsh d2 0
XC2 d2 g2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=4
Ig3 0 g3 1u
XD3 g3 g3 0 0 sg13_lv_nmos w=0.3u l=3u ng=1 m=4
Vc3 dsh d3 0
XC3 d3 g3 0 0 sg13_lv_nmos w=0.3u l=3u ng=1 m=4
Ig4 0 g4 1u
XD4 g4 g4 0 0 sg13_lv_nmos w=0.3u l=8u ng=1 m=4
Vc4 dsh d4 0
XC4 d4 g4 0 0 sg13_lv_nmos w=0.3u l=8u ng=1 m=4
Ig5 0 g5 1u
XD5 g5 g5 0 0 sg13_lv_nmos w=0.3u l=24u ng=1 m=4
Vc5 dsh d5 0
XC5 d5 g5 0 0 sg13_lv_nmos w=0.3u l=24u ng=1 m=4
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
option temp=27
dc vd 0.4 0.8 0.4
let s_l0p13 = 100*(i(vc0)[1]/i(vc0)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l0p13 = $&s_l0p13"
let s_l0p5 = 100*(i(vc1)[1]/i(vc1)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l0p5 = $&s_l0p5"
let s_l1 = 100*(i(vc2)[1]/i(vc2)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l1 = $&s_l1"
let s_l3 = 100*(i(vc3)[1]/i(vc3)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l3 = $&s_l3"
let s_l8 = 100*(i(vc4)[1]/i(vc4)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l8 = $&s_l8"
let s_l24 = 100*(i(vc5)[1]/i(vc5)[0]-1)/0.4
echo "tt_s1u_pct_per_v_l24 = $&s_l24"
.endc
.end
