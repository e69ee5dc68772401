* Drain-equalised mirrors, Iout/Iin with an ideal input current, {LIB}, {TEMP} C, {VDD} V
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {LIB}
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells.spice
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15
Vdd vdd 0 {VDD}

* NMOS mirror, output parked one PMOS diode below VDD
Inin vdd nin {IIN}
Xn nin nout nb vdd 0 lc_nmirror
Vno np nout 0
Vnp vdd np {PARK}
Inb vdd nb {IBIAS}

* PMOS mirror, output parked one NMOS diode above VSS
Ipin pin 0 {IIN}
Xp pin pout pb vdd 0 lc_pmirror
Vpo pout pp 0
Vpp pp 0 {PARK}
Ipb vdd pb {IBIAS}

.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option temp={TEMP}
op
let ratio_n = i(vno)/{IIN}
let ratio_p = i(vpo)/{IIN}
print ratio_n ratio_p
.endc
.end
