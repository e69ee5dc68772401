* sutmirrorlib: SKY130 unit-mirror study, process corner ss: ss_cold 1.6 V -40 C, ss_hot 1.6 V 125 C
* Run by run_study.py in run/study/; writes work/<corner>_{dc,hr,op,tr}.txt there, which run_study.py reads and deletes.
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
* gain over 13 log-spaced currents, 10 nA..1 uA
dc vctl 0 2 0.1666666667
wrdata work/ss_cold_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c)
* headroom: NMOS output swept at 2.41 uA
dc vsw 0 1.6 0.005
wrdata work/ss_cold_hr.txt i(Vho_a) i(Vho_b) i(Vho_c)
* 2.41 uA through the gain benches (NMOS output into the PMOS diode at full scale)
alter vctl dc=2.382017
op
wrdata work/ss_cold_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c)
alter vctl dc=2
* step 10 nA -> 100 nA at 1 us, 30 us window after it
tran 5n 31.01u 0 5n
wrdata work/ss_cold_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c)
destroy all
* corner ss_hot
option temp=125
alter vdd dc=1.6
* gain over 13 log-spaced currents, 10 nA..1 uA
dc vctl 0 2 0.1666666667
wrdata work/ss_hot_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) v(nin_a) v(nout_a) v(pin_a) v(pout_a) i(Vni_b) i(Vno_b) i(Vpi_b) i(Vpo_b) v(nin_b) v(nout_b) v(pin_b) v(pout_b) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c)
* headroom: NMOS output swept at 2.41 uA
dc vsw 0 1.6 0.005
wrdata work/ss_hot_hr.txt i(Vho_a) i(Vho_b) i(Vho_c)
* 2.41 uA through the gain benches (NMOS output into the PMOS diode at full scale)
alter vctl dc=2.382017
op
wrdata work/ss_hot_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(nout_a) v(hpin_b) v(hnin_b) i(Vni_b) i(Vno_b) v(nout_b) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(nout_c)
alter vctl dc=2
* step 10 nA -> 100 nA at 1 us, 30 us window after it
tran 5n 31.01u 0 5n
wrdata work/ss_hot_tr.txt i(Vsno_a) i(Vspo_a) i(Vsno_b) i(Vspo_b) i(Vsno_c) i(Vspo_c)
destroy all
.endc
.end
