* SKY130 unit-mirror study, corner tt, 1.8 V, 27 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* corner tt
option temp=27
alter vdd dc=1.8
* gain sweep, 13 points
dc vctl 0 12 1
wrdata work/tt_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c)
* headroom sweep at 2.41 uA
dc vsw 0 1.8 0.005
wrdata work/tt_hr.txt i(Vho_a) i(Vho_b) i(Vho_c)
* vctl = 14.292102 drives the gain benches at 2.41 uA, the full-scale current.
alter vctl dc=14.292102
op
wrdata work/tt_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c)
alter vctl dc=12
* step 10 nA to 100 nA
tran 5n 31.01u 0 5n
wrdata work/tt_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c)
destroy all
.endc
.end
