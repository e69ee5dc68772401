sg13_lv_nmos 0.15/0.13 um, eight fingers in series, 1:1 mirror, corner {CORNER}
* Written apart from study/low_current_125c/bound/write_decks.py to check one unit of the bound.
* The test writes cells.spice beside this deck: the library's unit mirrors from sutmirrorlib.netlist.
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {SECTION}
.include cells.spice

.subckt stack8 top gate bottom
XF8 top gate s7     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF7 s7  gate s6     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF6 s6  gate s5     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF5 s5  gate s4     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF4 s4  gate s3     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF3 s3  gate s2     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF2 s2  gate s1     bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XF1 s1  gate bottom bottom sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends stack8

Vsupply vdd 0 {VDD}
Vmid mid 0 {VMID}

* 10 NA INTO THE LIBRARY'S PMOS INPUT
Iplain vdd gp 10n
XinP gp gp 0 stack8
XoutP dp gp 0 stack8
Vplain ldp dp 0
Xload ldp mid vdd 0 unit_pmirror

* 10 NA, OUTPUT DRAIN ON THE INPUT'S
Iequal vdd ge 10n
XinE ge ge 0 stack8
XoutE de ge 0 stack8
Vequal fe de 0
Efollow fe 0 ge 0 1

* 10 NA, OUTPUT DRAIN 10 MV ABOVE THE INPUT'S
Ishift vdd gs 10n
XinS gs gs 0 stack8
XoutS ds gs 0 stack8
Vshift fs ds 0
Vten fs fe2 0.01
Eshift fe2 0 gs 0 1

* 10 NA INTO 0.6 V
Iprobe vdd gq 10n
XinQ gq gq 0 stack8
XoutQ dq gq 0 stack8
Vprobe six dq 0
Vsix six 0 0.6

* OFF CURRENT AT 0.3 V
Voff three doff 0
Vthree three 0 0.3
Xoff doff 0 0 stack8

* 2.41 UA, OUTPUT SWEPT
Ifull vdd gf 2.41u
XinF gf gf 0 stack8
XoutF df gf 0 stack8
Vsweep df 0 0

* 2.41 UA, DRAIN HELD ON THE INPUT'S BY A CASCODE, OUTPUT SWEPT
Icas vdd gc 2.41u
XinC gc gc 0 stack8
XoutC mc gc 0 stack8
XMcas dc gcas mc 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=4
Bamp gcas 0 V={VDD}/2 + {VDD}/2*tanh(2000*(v(gc)-v(mc))/{VDD})
Vcas dc 0 0

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option temp={TEMP}
op
let plain = 100 * (i(Vplain) / 1e-8 - 1)
let equal = 100 * (i(Vequal) / 1e-8 - 1)
let probe = 100 * (i(Vprobe) / 1e-8 - 1)
let shifted = 100 * (i(Vshift) / 1e-8 - 1)
let ioff = 1e9 * i(Voff)
let vload = v(ldp)
let vfull = v(gf)
echo "err_plain = $&plain"
echo "err_equal = $&equal"
echo "err_probe = $&probe"
echo "err_10mv = $&shifted"
echo "ioff_na = $&ioff"
echo "vload = $&vload"
echo "vdiode_full = $&vfull"
dc Vsweep 0 {VDD} 0.005
let iout = -i(Vsweep)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt iout
dc Vcas {VDD} 0 -0.005
let icas = -i(Vcas)
wrdata cascode.txt icas
.endc
.end
