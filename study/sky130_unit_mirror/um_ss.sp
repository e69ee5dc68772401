* SKY130 unit-mirror study, corners ss_cold and ss_hot, 1.6 V, -40 C and 125 C
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include benches.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* corner ss_cold
option temp=-40
alter vdd dc=1.6
* gain sweep, 13 points
dc vctl 0 12 1
wrdata work/ss_cold_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c)
* headroom sweep at 2.41 uA
dc vsw 0 1.6 0.005
wrdata work/ss_cold_hr.txt i(Vho_a) i(Vho_b) i(Vho_c)
* vctl = 14.292102 drives the gain benches at 2.41 uA, the full-scale current.
alter vctl dc=14.292102
op
wrdata work/ss_cold_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c)
alter vctl dc=12
* step 10 nA to 100 nA
tran 5n 31.01u 0 5n
wrdata work/ss_cold_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c)
destroy all
* corner ss_hot
option temp=125
alter vdd dc=1.6
* gain sweep, 13 points
dc vctl 0 12 1
wrdata work/ss_hot_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c)
* headroom sweep at 2.41 uA
dc vsw 0 1.6 0.005
wrdata work/ss_hot_hr.txt i(Vho_a) i(Vho_b) i(Vho_c)
* vctl = 14.292102 drives the gain benches at 2.41 uA, the full-scale current.
alter vctl dc=14.292102
op
wrdata work/ss_hot_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c)
alter vctl dc=12
* step 10 nA to 100 nA
tran 5n 31.01u 0 5n
wrdata work/ss_hot_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c)
destroy all
.endc
.end
