* Regulated input: input pin against xi plus a lone copy of the cascode diode, tt, 27 C
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15
.include cells.spice

Vdd vdd 0 1.2
Vout out 0 0.6
Iin vdd in {IIN}
Ib vdd ib 0.1u
X1 in out ib vdd 0 lc_nmirror

* lone cascode diode
Vx x 0 {VX}
Ic vdd c {IIN}
XMC0 c c c1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC1 c1 c c2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC2 c2 c c3 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMC3 c3 c x 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option temp=27
op
print v(in) v(x1.xi) v(x1.xo) v(x1.ref) v(c) i(vout)
.endc
.end
