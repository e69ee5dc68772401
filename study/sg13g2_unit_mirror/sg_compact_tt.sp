* SG13G2 unit-mirror study, compact candidates, corner tt, 1.2 V, 27 C
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include benches_compact.spice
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
wrdata work/compact_tt_dc.txt i(Vni_e) i(Vno_e) i(Vpi_e) i(Vpo_e) v(nin_e) v(nout_e) v(pin_e) v(pout_e) v(xn_e.xi) i(Vni_f) i(Vno_f) i(Vpi_f) i(Vpo_f) v(nin_f) v(nout_f) v(pin_f) v(pout_f) v(xn_f.xi)
* headroom sweep at 2.41 uA
dc vsw 0 1.2 0.005
wrdata work/compact_tt_hr.txt i(Vho_e) i(Vho_f)
* vctl = 14.292102 drives the gain benches at 2.41 uA, the full-scale current.
alter vctl dc=14.292102
op
wrdata work/compact_tt_op.txt v(hpin_e) v(hnin_e) i(Vni_e) i(Vno_e) v(nout_e) i(Vof_e) v(hpin_f) v(hnin_f) i(Vni_f) i(Vno_f) v(nout_f) i(Vof_f)
alter vctl dc=12
* step 10 nA to 100 nA, final value 30 us after the step
tran 20n 31.005u 0 20n
wrdata work/compact_tt_tr.txt i(Vsno_e) i(Vspo_e) i(Vsno_f) i(Vspo_f)
destroy all
.endc
.end
