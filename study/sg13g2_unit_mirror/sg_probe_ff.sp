* SG13G2 device probe, ff, 125 C: NMOS off current and diode voltage at 10 nA against L (w = 0.3 um, m = 4)
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
Vdd vdd 0 1.32
Vo0 vdd d0 0
XO0 d0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
Ig0 0 g0 10n
XD0 g0 g0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
Vo1 vdd d1 0
XO1 d1 0 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=4
Ig1 0 g1 10n
XD1 g1 g1 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=4
Vo2 vdd d2 0
XO2 d2 0 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=4
Ig2 0 g2 10n
XD2 g2 g2 0 0 sg13_lv_nmos w=0.3u l=1u ng=1 m=4
Vo3 vdd d3 0
XO3 d3 0 0 0 sg13_lv_nmos w=0.3u l=3u ng=1 m=4
Ig3 0 g3 10n
XD3 g3 g3 0 0 sg13_lv_nmos w=0.3u l=3u ng=1 m=4
Vo4 vdd d4 0
XO4 d4 0 0 0 sg13_lv_nmos w=0.3u l=8u ng=1 m=4
Ig4 0 g4 10n
XD4 g4 g4 0 0 sg13_lv_nmos w=0.3u l=8u ng=1 m=4
Vo5 vdd d5 0
XO5 d5 0 0 0 sg13_lv_nmos w=0.3u l=24u ng=1 m=4
Ig5 0 g5 10n
XD5 g5 g5 0 0 sg13_lv_nmos w=0.3u l=24u ng=1 m=4
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
option temp=125
op
let ioff_l0p13 = i(vo0)*1e9
let vgs_l0p13 = v(g0)
echo "ffhot_ioff_na_l0p13 = $&ioff_l0p13"
echo "ffhot_vgs10n_v_l0p13 = $&vgs_l0p13"
let ioff_l0p5 = i(vo1)*1e9
let vgs_l0p5 = v(g1)
echo "ffhot_ioff_na_l0p5 = $&ioff_l0p5"
echo "ffhot_vgs10n_v_l0p5 = $&vgs_l0p5"
let ioff_l1 = i(vo2)*1e9
let vgs_l1 = v(g2)
echo "ffhot_ioff_na_l1 = $&ioff_l1"
echo "ffhot_vgs10n_v_l1 = $&vgs_l1"
let ioff_l3 = i(vo3)*1e9
let vgs_l3 = v(g3)
echo "ffhot_ioff_na_l3 = $&ioff_l3"
echo "ffhot_vgs10n_v_l3 = $&vgs_l3"
let ioff_l8 = i(vo4)*1e9
let vgs_l8 = v(g4)
echo "ffhot_ioff_na_l8 = $&ioff_l8"
echo "ffhot_vgs10n_v_l8 = $&vgs_l8"
let ioff_l24 = i(vo5)*1e9
let vgs_l24 = v(g5)
echo "ffhot_ioff_na_l24 = $&ioff_l24"
echo "ffhot_vgs10n_v_l24 = $&vgs_l24"
.endc
.end
