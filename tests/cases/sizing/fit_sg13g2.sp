* SG13G2 device fit, one finger of each size, process {PROCESS}, {VDD} V
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{PROCESS}

* BIAS
* Voltages are referred to the bulk. The pmos nodes mirror the nmos ones about the well at vdd.
Vdd vdd 0 {VDD}
Vgb g 0 0 ac 1
Vsb s 0 0 ac 0
Vds d s {VHALF} ac 0
Egp gp vdd g 0 -1
Esp sp vdd s 0 -1
Edp dp vdd d 0 -1

* NMOS, ammeters on gate, drain, source and bulk
Vgn01 g gn01 0
Vdn01 d dn01 0
Vsn01 sn01 s 0
Vbn01 bn01 0 0
Xn01 dn01 gn01 sn01 bn01 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Vgn02 g gn02 0
Vdn02 d dn02 0
Vsn02 sn02 s 0
Vbn02 bn02 0 0
Xn02 dn02 gn02 sn02 bn02 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
Vgn03 g gn03 0
Vdn03 d dn03 0
Vsn03 sn03 s 0
Vbn03 bn03 0 0
Xn03 dn03 gn03 sn03 bn03 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vgn04 g gn04 0
Vdn04 d dn04 0
Vsn04 sn04 s 0
Vbn04 bn04 0 0
Xn04 dn04 gn04 sn04 bn04 sg13_lv_nmos w=0.3u l=2u ng=1 m=1
Vgn05 g gn05 0
Vdn05 d dn05 0
Vsn05 sn05 s 0
Vbn05 bn05 0 0
Xn05 dn05 gn05 sn05 bn05 sg13_lv_nmos w=0.3u l=4u ng=1 m=1
Vgn06 g gn06 0
Vdn06 d dn06 0
Vsn06 sn06 s 0
Vbn06 bn06 0 0
Xn06 dn06 gn06 sn06 bn06 sg13_lv_nmos w=0.3u l=8u ng=1 m=1
Vgn07 g gn07 0
Vdn07 d dn07 0
Vsn07 sn07 s 0
Vbn07 bn07 0 0
Xn07 dn07 gn07 sn07 bn07 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vgn08 g gn08 0
Vdn08 d dn08 0
Vsn08 sn08 s 0
Vbn08 bn08 0 0
Xn08 dn08 gn08 sn08 bn08 sg13_lv_nmos w=0.3u l=30u ng=1 m=1
Vgn09 g gn09 0
Vdn09 d dn09 0
Vsn09 sn09 s 0
Vbn09 bn09 0 0
Xn09 dn09 gn09 sn09 bn09 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Vgn10 g gn10 0
Vdn10 d dn10 0
Vsn10 sn10 s 0
Vbn10 bn10 0 0
Xn10 dn10 gn10 sn10 bn10 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1
Vgn11 g gn11 0
Vdn11 d dn11 0
Vsn11 sn11 s 0
Vbn11 bn11 0 0
Xn11 dn11 gn11 sn11 bn11 sg13_lv_nmos w=0.8u l=0.9u ng=1 m=1
Vgn12 g gn12 0
Vdn12 d dn12 0
Vsn12 sn12 s 0
Vbn12 bn12 0 0
Xn12 dn12 gn12 sn12 bn12 sg13_lv_nmos w=0.8u l=2u ng=1 m=1
Vgn13 g gn13 0
Vdn13 d dn13 0
Vsn13 sn13 s 0
Vbn13 bn13 0 0
Xn13 dn13 gn13 sn13 bn13 sg13_lv_nmos w=0.8u l=4u ng=1 m=1
Vgn14 g gn14 0
Vdn14 d dn14 0
Vsn14 sn14 s 0
Vbn14 bn14 0 0
Xn14 dn14 gn14 sn14 bn14 sg13_lv_nmos w=0.8u l=8u ng=1 m=1
Vgn15 g gn15 0
Vdn15 d dn15 0
Vsn15 sn15 s 0
Vbn15 bn15 0 0
Xn15 dn15 gn15 sn15 bn15 sg13_lv_nmos w=0.8u l=15u ng=1 m=1
Vgn16 g gn16 0
Vdn16 d dn16 0
Vsn16 sn16 s 0
Vbn16 bn16 0 0
Xn16 dn16 gn16 sn16 bn16 sg13_lv_nmos w=0.8u l=30u ng=1 m=1
Vgn17 g gn17 0
Vdn17 d dn17 0
Vsn17 sn17 s 0
Vbn17 bn17 0 0
Xn17 dn17 gn17 sn17 bn17 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vgn18 g gn18 0
Vdn18 d dn18 0
Vsn18 sn18 s 0
Vbn18 bn18 0 0
Xn18 dn18 gn18 sn18 bn18 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Vgn19 g gn19 0
Vdn19 d dn19 0
Vsn19 sn19 s 0
Vbn19 bn19 0 0
Xn19 dn19 gn19 sn19 bn19 sg13_lv_nmos w=2u l=0.9u ng=1 m=1
Vgn20 g gn20 0
Vdn20 d dn20 0
Vsn20 sn20 s 0
Vbn20 bn20 0 0
Xn20 dn20 gn20 sn20 bn20 sg13_lv_nmos w=2u l=2u ng=1 m=1
Vgn21 g gn21 0
Vdn21 d dn21 0
Vsn21 sn21 s 0
Vbn21 bn21 0 0
Xn21 dn21 gn21 sn21 bn21 sg13_lv_nmos w=2u l=4u ng=1 m=1
Vgn22 g gn22 0
Vdn22 d dn22 0
Vsn22 sn22 s 0
Vbn22 bn22 0 0
Xn22 dn22 gn22 sn22 bn22 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vgn23 g gn23 0
Vdn23 d dn23 0
Vsn23 sn23 s 0
Vbn23 bn23 0 0
Xn23 dn23 gn23 sn23 bn23 sg13_lv_nmos w=2u l=15u ng=1 m=1
Vgn24 g gn24 0
Vdn24 d dn24 0
Vsn24 sn24 s 0
Vbn24 bn24 0 0
Xn24 dn24 gn24 sn24 bn24 sg13_lv_nmos w=2u l=30u ng=1 m=1

* PMOS, ammeters turned so that every current reads positive
Vgp01 gp01 gp 0
Vdp01 dp01 dp 0
Vsp01 sp sp01 0
Vbp01 vdd bp01 0
Xp01 dp01 gp01 sp01 bp01 sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Vgp02 gp02 gp 0
Vdp02 dp02 dp 0
Vsp02 sp sp02 0
Vbp02 vdd bp02 0
Xp02 dp02 gp02 sp02 bp02 sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Vgp03 gp03 gp 0
Vdp03 dp03 dp 0
Vsp03 sp sp03 0
Vbp03 vdd bp03 0
Xp03 dp03 gp03 sp03 bp03 sg13_lv_pmos w=0.3u l=0.9u ng=1 m=1
Vgp04 gp04 gp 0
Vdp04 dp04 dp 0
Vsp04 sp sp04 0
Vbp04 vdd bp04 0
Xp04 dp04 gp04 sp04 bp04 sg13_lv_pmos w=0.3u l=2u ng=1 m=1
Vgp05 gp05 gp 0
Vdp05 dp05 dp 0
Vsp05 sp sp05 0
Vbp05 vdd bp05 0
Xp05 dp05 gp05 sp05 bp05 sg13_lv_pmos w=0.3u l=4u ng=1 m=1
Vgp06 gp06 gp 0
Vdp06 dp06 dp 0
Vsp06 sp sp06 0
Vbp06 vdd bp06 0
Xp06 dp06 gp06 sp06 bp06 sg13_lv_pmos w=0.3u l=8u ng=1 m=1
Vgp07 gp07 gp 0
Vdp07 dp07 dp 0
Vsp07 sp sp07 0
Vbp07 vdd bp07 0
Xp07 dp07 gp07 sp07 bp07 sg13_lv_pmos w=0.3u l=15u ng=1 m=1
Vgp08 gp08 gp 0
Vdp08 dp08 dp 0
Vsp08 sp sp08 0
Vbp08 vdd bp08 0
Xp08 dp08 gp08 sp08 bp08 sg13_lv_pmos w=0.3u l=30u ng=1 m=1
Vgp09 gp09 gp 0
Vdp09 dp09 dp 0
Vsp09 sp sp09 0
Vbp09 vdd bp09 0
Xp09 dp09 gp09 sp09 bp09 sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
Vgp10 gp10 gp 0
Vdp10 dp10 dp 0
Vsp10 sp sp10 0
Vbp10 vdd bp10 0
Xp10 dp10 gp10 sp10 bp10 sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vgp11 gp11 gp 0
Vdp11 dp11 dp 0
Vsp11 sp sp11 0
Vbp11 vdd bp11 0
Xp11 dp11 gp11 sp11 bp11 sg13_lv_pmos w=0.8u l=0.9u ng=1 m=1
Vgp12 gp12 gp 0
Vdp12 dp12 dp 0
Vsp12 sp sp12 0
Vbp12 vdd bp12 0
Xp12 dp12 gp12 sp12 bp12 sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vgp13 gp13 gp 0
Vdp13 dp13 dp 0
Vsp13 sp sp13 0
Vbp13 vdd bp13 0
Xp13 dp13 gp13 sp13 bp13 sg13_lv_pmos w=0.8u l=4u ng=1 m=1
Vgp14 gp14 gp 0
Vdp14 dp14 dp 0
Vsp14 sp sp14 0
Vbp14 vdd bp14 0
Xp14 dp14 gp14 sp14 bp14 sg13_lv_pmos w=0.8u l=8u ng=1 m=1
Vgp15 gp15 gp 0
Vdp15 dp15 dp 0
Vsp15 sp sp15 0
Vbp15 vdd bp15 0
Xp15 dp15 gp15 sp15 bp15 sg13_lv_pmos w=0.8u l=15u ng=1 m=1
Vgp16 gp16 gp 0
Vdp16 dp16 dp 0
Vsp16 sp sp16 0
Vbp16 vdd bp16 0
Xp16 dp16 gp16 sp16 bp16 sg13_lv_pmos w=0.8u l=30u ng=1 m=1
Vgp17 gp17 gp 0
Vdp17 dp17 dp 0
Vsp17 sp sp17 0
Vbp17 vdd bp17 0
Xp17 dp17 gp17 sp17 bp17 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Vgp18 gp18 gp 0
Vdp18 dp18 dp 0
Vsp18 sp sp18 0
Vbp18 vdd bp18 0
Xp18 dp18 gp18 sp18 bp18 sg13_lv_pmos w=2u l=0.5u ng=1 m=1
Vgp19 gp19 gp 0
Vdp19 dp19 dp 0
Vsp19 sp sp19 0
Vbp19 vdd bp19 0
Xp19 dp19 gp19 sp19 bp19 sg13_lv_pmos w=2u l=0.9u ng=1 m=1
Vgp20 gp20 gp 0
Vdp20 dp20 dp 0
Vsp20 sp sp20 0
Vbp20 vdd bp20 0
Xp20 dp20 gp20 sp20 bp20 sg13_lv_pmos w=2u l=2u ng=1 m=1
Vgp21 gp21 gp 0
Vdp21 dp21 dp 0
Vsp21 sp sp21 0
Vbp21 vdd bp21 0
Xp21 dp21 gp21 sp21 bp21 sg13_lv_pmos w=2u l=4u ng=1 m=1
Vgp22 gp22 gp 0
Vdp22 dp22 dp 0
Vsp22 sp sp22 0
Vbp22 vdd bp22 0
Xp22 dp22 gp22 sp22 bp22 sg13_lv_pmos w=2u l=8u ng=1 m=1
Vgp23 gp23 gp 0
Vdp23 dp23 dp 0
Vsp23 sp sp23 0
Vbp23 vdd bp23 0
Xp23 dp23 gp23 sp23 bp23 sg13_lv_pmos w=2u l=15u ng=1 m=1
Vgp24 gp24 gp 0
Vdp24 dp24 dp 0
Vsp24 sp sp24 0
Vbp24 vdd bp24 0
Xp24 dp24 gp24 sp24 bp24 sg13_lv_pmos w=2u l=30u ng=1 m=1

.control
* The PSP model is an OSDI library and must be loaded before the circuit is parsed.
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=12
* gmin as the signoff configurations set it
option gmin=1e-15
set src = ( i(vsn01) i(vsn02) i(vsn03) i(vsn04) i(vsn05) i(vsn06) i(vsn07) i(vsn08) i(vsn09) i(vsn10) i(vsn11) i(vsn12) i(vsn13) i(vsn14) i(vsn15) i(vsn16) i(vsn17) i(vsn18) i(vsn19) i(vsn20) i(vsn21) i(vsn22) i(vsn23) i(vsn24) i(vsp01) i(vsp02) i(vsp03) i(vsp04) i(vsp05) i(vsp06) i(vsp07) i(vsp08) i(vsp09) i(vsp10) i(vsp11) i(vsp12) i(vsp13) i(vsp14) i(vsp15) i(vsp16) i(vsp17) i(vsp18) i(vsp19) i(vsp20) i(vsp21) i(vsp22) i(vsp23) i(vsp24) )
set drn = ( i(vdn01) i(vdn02) i(vdn03) i(vdn04) i(vdn05) i(vdn06) i(vdn07) i(vdn08) i(vdn09) i(vdn10) i(vdn11) i(vdn12) i(vdn13) i(vdn14) i(vdn15) i(vdn16) i(vdn17) i(vdn18) i(vdn19) i(vdn20) i(vdn21) i(vdn22) i(vdn23) i(vdn24) i(vdp01) i(vdp02) i(vdp03) i(vdp04) i(vdp05) i(vdp06) i(vdp07) i(vdp08) i(vdp09) i(vdp10) i(vdp11) i(vdp12) i(vdp13) i(vdp14) i(vdp15) i(vdp16) i(vdp17) i(vdp18) i(vdp19) i(vdp20) i(vdp21) i(vdp22) i(vdp23) i(vdp24) )
set blk = ( i(vbn01) i(vbn02) i(vbn03) i(vbn04) i(vbn05) i(vbn06) i(vbn07) i(vbn08) i(vbn09) i(vbn10) i(vbn11) i(vbn12) i(vbn13) i(vbn14) i(vbn15) i(vbn16) i(vbn17) i(vbn18) i(vbn19) i(vbn20) i(vbn21) i(vbn22) i(vbn23) i(vbn24) i(vbp01) i(vbp02) i(vbp03) i(vbp04) i(vbp05) i(vbp06) i(vbp07) i(vbp08) i(vbp09) i(vbp10) i(vbp11) i(vbp12) i(vbp13) i(vbp14) i(vbp15) i(vbp16) i(vbp17) i(vbp18) i(vbp19) i(vbp20) i(vbp21) i(vbp22) i(vbp23) i(vbp24) )
set gat = ( i(vgn01) i(vgn02) i(vgn03) i(vgn04) i(vgn05) i(vgn06) i(vgn07) i(vgn08) i(vgn09) i(vgn10) i(vgn11) i(vgn12) i(vgn13) i(vgn14) i(vgn15) i(vgn16) i(vgn17) i(vgn18) i(vgn19) i(vgn20) i(vgn21) i(vgn22) i(vgn23) i(vgn24) i(vgp01) i(vgp02) i(vgp03) i(vgp04) i(vgp05) i(vgp06) i(vgp07) i(vgp08) i(vgp09) i(vgp10) i(vgp11) i(vgp12) i(vgp13) i(vgp14) i(vgp15) i(vgp16) i(vgp17) i(vgp18) i(vgp19) i(vgp20) i(vgp21) i(vgp22) i(vgp23) i(vgp24) )
foreach t {TEMPS}
  option temp=$t

  * transfer at vds 0.05, vdd/2, vdd, then with the source 0.2 and 0.4 V above the bulk
  foreach vds 0.05 {VHALF} {VDD}
    alter vds dc=$vds
    dc vgb 0 {VDD} 0.01
    wrdata fit_dc.txt v(g) v(s) v(d) $src $drn $blk
  end
  alter vds dc={VHALF}
  foreach vsb 0.2 0.4
    alter vsb dc=$vsb
    dc vgb 0 {VDD} 0.01
    wrdata fit_dc.txt v(g) v(s) v(d) $src $drn $blk
  end
  alter vsb dc=0

  * output curves
  dc vds 0 {VDD} {VSTEP} vgb 0 {VDD} 0.025
  wrdata fit_dc.txt v(g) v(s) v(d) $src $drn $blk

  * gate, then drain, excited at 1 MHz over the gate voltage
  alter vds dc={VHALF}
  foreach vg {VGLIST}
    alter vgb dc=$vg
    alter vgb acmag=1
    alter vds acmag=0
    ac lin 1 1e6 1e6
    wrdata fit_ac.txt $gat
    alter vgb acmag=0
    alter vds acmag=1
    ac lin 1 1e6 1e6
    wrdata fit_ac.txt $drn
    op
    wrdata fit_op.txt v(g) $src
  end
  alter vgb dc=0
  alter vgb acmag=1
  alter vds acmag=0
end
.endc
.end

* SG13G2 pair mismatch, tt with the kit's mismatch models, seed {SEED}, {VDD} V
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.options seed={SEED}

* BIAS
Vdd vdd 0 {VDD}
Vgb g 0 0
Vds d 0 {VHALF}
Egp gp vdd g 0 -1
Edp dp vdd d 0 -1

* NMOS PAIRS, five of each size
Vsn11a sn11a 0 0
Xn11a d g sn11a 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn11b sn11b 0 0
Xn11b d g sn11b 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn12a sn12a 0 0
Xn12a d g sn12a 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn12b sn12b 0 0
Xn12b d g sn12b 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn13a sn13a 0 0
Xn13a d g sn13a 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn13b sn13b 0 0
Xn13b d g sn13b 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn14a sn14a 0 0
Xn14a d g sn14a 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn14b sn14b 0 0
Xn14b d g sn14b 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn15a sn15a 0 0
Xn15a d g sn15a 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn15b sn15b 0 0
Xn15b d g sn15b 0 sg13_lv_nmos w=0.3u l=0.9u ng=1 m=1
Vsn21a sn21a 0 0
Xn21a d g sn21a 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn21b sn21b 0 0
Xn21b d g sn21b 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn22a sn22a 0 0
Xn22a d g sn22a 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn22b sn22b 0 0
Xn22b d g sn22b 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn23a sn23a 0 0
Xn23a d g sn23a 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn23b sn23b 0 0
Xn23b d g sn23b 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn24a sn24a 0 0
Xn24a d g sn24a 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn24b sn24b 0 0
Xn24b d g sn24b 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn25a sn25a 0 0
Xn25a d g sn25a 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn25b sn25b 0 0
Xn25b d g sn25b 0 sg13_lv_nmos w=0.3u l=15u ng=1 m=1
Vsn31a sn31a 0 0
Xn31a d g sn31a 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn31b sn31b 0 0
Xn31b d g sn31b 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn32a sn32a 0 0
Xn32a d g sn32a 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn32b sn32b 0 0
Xn32b d g sn32b 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn33a sn33a 0 0
Xn33a d g sn33a 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn33b sn33b 0 0
Xn33b d g sn33b 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn34a sn34a 0 0
Xn34a d g sn34a 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn34b sn34b 0 0
Xn34b d g sn34b 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn35a sn35a 0 0
Xn35a d g sn35a 0 sg13_lv_nmos w=2u l=8u ng=1 m=1
Vsn35b sn35b 0 0
Xn35b d g sn35b 0 sg13_lv_nmos w=2u l=8u ng=1 m=1

* PMOS PAIRS, five of each size
Vsp11a vdd sp11a 0
Xp11a dp gp sp11a vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp11b vdd sp11b 0
Xp11b dp gp sp11b vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp12a vdd sp12a 0
Xp12a dp gp sp12a vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp12b vdd sp12b 0
Xp12b dp gp sp12b vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp13a vdd sp13a 0
Xp13a dp gp sp13a vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp13b vdd sp13b 0
Xp13b dp gp sp13b vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp14a vdd sp14a 0
Xp14a dp gp sp14a vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp14b vdd sp14b 0
Xp14b dp gp sp14b vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp15a vdd sp15a 0
Xp15a dp gp sp15a vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp15b vdd sp15b 0
Xp15b dp gp sp15b vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1
Vsp21a vdd sp21a 0
Xp21a dp gp sp21a vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp21b vdd sp21b 0
Xp21b dp gp sp21b vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp22a vdd sp22a 0
Xp22a dp gp sp22a vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp22b vdd sp22b 0
Xp22b dp gp sp22b vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp23a vdd sp23a 0
Xp23a dp gp sp23a vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp23b vdd sp23b 0
Xp23b dp gp sp23b vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp24a vdd sp24a 0
Xp24a dp gp sp24a vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp24b vdd sp24b 0
Xp24b dp gp sp24b vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp25a vdd sp25a 0
Xp25a dp gp sp25a vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp25b vdd sp25b 0
Xp25b dp gp sp25b vdd sg13_lv_pmos w=0.8u l=2u ng=1 m=1
Vsp31a vdd sp31a 0
Xp31a dp gp sp31a vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp31b vdd sp31b 0
Xp31b dp gp sp31b vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp32a vdd sp32a 0
Xp32a dp gp sp32a vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp32b vdd sp32b 0
Xp32b dp gp sp32b vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp33a vdd sp33a 0
Xp33a dp gp sp33a vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp33b vdd sp33b 0
Xp33b dp gp sp33b vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp34a vdd sp34a 0
Xp34a dp gp sp34a vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp34b vdd sp34b 0
Xp34b dp gp sp34b vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp35a vdd sp35a 0
Xp35a dp gp sp35a vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
Vsp35b vdd sp35b 0
Xp35b dp gp sp35b vdd sg13_lv_pmos w=2u l=8u ng=1 m=1

.control
* The PSP model is an OSDI library and must be loaded before the circuit is parsed.
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vgb 0 {VDD} 0.01
wrdata mm_dc.txt i(vsn11a) i(vsn11b) i(vsn12a) i(vsn12b) i(vsn13a) i(vsn13b) i(vsn14a) i(vsn14b) i(vsn15a) i(vsn15b) i(vsn21a) i(vsn21b) i(vsn22a) i(vsn22b) i(vsn23a) i(vsn23b) i(vsn24a) i(vsn24b) i(vsn25a) i(vsn25b) i(vsn31a) i(vsn31b) i(vsn32a) i(vsn32b) i(vsn33a) i(vsn33b) i(vsn34a) i(vsn34b) i(vsn35a) i(vsn35b) i(vsp11a) i(vsp11b) i(vsp12a) i(vsp12b) i(vsp13a) i(vsp13b) i(vsp14a) i(vsp14b) i(vsp15a) i(vsp15b) i(vsp21a) i(vsp21b) i(vsp22a) i(vsp22b) i(vsp23a) i(vsp23b) i(vsp24a) i(vsp24b) i(vsp25a) i(vsp25b) i(vsp31a) i(vsp31b) i(vsp32a) i(vsp32b) i(vsp33a) i(vsp33b) i(vsp34a) i(vsp34b) i(vsp35a) i(vsp35b)
.endc
.end

* SG13G2 width and length sensitivity, tt without mismatch, {VDD} V
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* BIAS, as the mismatch deck
Vdd vdd 0 {VDD}
Vgb g 0 0
Vds d 0 {VHALF}
Egp gp vdd g 0 -1
Edp dp vdd d 0 -1

* FINGERS
* Every size of the fit deck as drawn (o), widened (w) and lengthened (l) by a factor 1 + {STEP}.
* fit.py writes these lines.
{DEVICES}

.control
* The PSP model is an OSDI library and must be loaded before the circuit is parsed.
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vgb 0 {VDD} 0.01
wrdata sens_dc.txt {SAVES}
.endc
.end
