* SG13G2 unit-mirror study, corner tt, 1.2 V, 27 C
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include benches.spice
.control
* The PSP model is an OSDI library and must be loaded before the circuit is parsed.
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* corner tt
option temp=27
alter vdd dc=1.2
alter vterm dc=0.6
* gain sweep, 13 points
dc vctl 0 12 1
wrdata work/tt_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) v(xn_a.xi) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) v(xn_b.xi) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c) v(xn_c.xi) i(Vni_d) i(Vno_d) i(Vpi_d) i(Vpo_d) v(nin_d) v(nout_d) v(pin_d) v(pout_d) v(xn_d.xi)
* headroom sweep at 2.41 uA
dc vsw 0 1.2 0.005
wrdata work/tt_hr.txt i(Vho_a) i(Vho_b) i(Vho_c) i(Vho_d)
* vctl = 14.292102 drives the gain benches at 2.41 uA, the full-scale current.
alter vctl dc=14.292102
op
wrdata work/tt_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) i(Vof_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) i(Vof_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c) i(Vof_c) v(hpin_d) v(hnin_d) i(Vni_d) i(Vno_d) v(nout_d) i(Vof_d) i(Vofr)
alter vctl dc=12
* step 10 nA to 100 nA, final value 30 us after the step
tran 20n 31.005u 0 20n
wrdata work/tt_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c) i(Vsno_d) i(Vspo_d)
destroy all
.endc
.end
