* SKY130 topology study, tt (27 C, 1.8 V)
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
* gain and weight sweep, 13 points
dc vctl 0 2.00001 0.1666666667
wrdata work/tt_dc.txt i(Vni_a) i(Vno_a) i(Vpi_a) i(Vpo_a) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) i(Vni_d) i(Vno_d) i(Vpi_d) i(Vpo_d) i(VWa_i) i(VWa1) i(VWa2) i(VWa3) i(VWa4) i(VWs_i) i(VWs1) i(VWs2) i(VWs3) i(VWs4) i(VWm_i) i(VWm1) i(VWm2) i(VWm3) i(VWm4) i(VWb_i) i(VWb1) i(VWb2) i(VWb3) i(VWb4) i(VWl_i) i(VWl1) i(VWl2) i(VWl3) i(VWl4) i(VWp_i) i(VWp1) i(VWp2) i(VWp3) i(VWp4) i(VWn_i) i(VWn1) i(VWn2) i(VWn3) i(VWn4)
* NMOS output sweep at 2.41 uA
dc vsw 0 1.8 0.005
wrdata work/tt_hr.txt i(Vho_a) i(Vho_c) i(Vho_d)
* 2.41 uA into the gain benches, input nodes and off currents
alter vctl dc=2.382017
op
wrdata work/tt_op.txt v(hpin_a) v(hnin_a) i(Vni_a) i(Vno_a) v(hpin_c) v(hnin_c) i(Vni_c) i(Vno_c) v(hpin_d) v(hnin_d) i(Vni_d) i(Vno_d) v(ha_a) v(xha.mi) v(hs_a) v(xhs.mi) v(hm_a) v(xhm.mi) v(hb_a) v(xhb.mi) v(hl_a) v(xhl.mi) v(hp_a) v(xhp.mi) v(hn_a) v(xhn.mi) i(Vona) i(Vonc) i(Vopa) i(Vopc) i(Vota) i(Vots) i(Votm)
alter vctl dc=2
* steps
tran 5n 31.01u 0 5n
wrdata work/tt_tr.txt i(Vsno_a) i(Vspo_a) i(Vqno_a) i(Vqpo_a) i(Vsno_c) i(Vspo_c) i(Vqno_c) i(Vqpo_c) i(Vsno_d) i(Vspo_d) i(Vqno_d) i(Vqpo_d) i(VS1a1) i(VS2a1) i(VS3a1) i(VS4a1) i(VQa1) i(VS1s1) i(VS2s1) i(VS3s1) i(VS4s1) i(VQs1) i(VS1m1) i(VS2m1) i(VS3m1) i(VS4m1) i(VQm1) i(VS1b1) i(VS2b1) i(VS3b1) i(VS4b1) i(VQb1) i(VS1l1) i(VS2l1) i(VS3l1) i(VS4l1) i(VQl1) i(VS1p1) i(VS2p1) i(VS3p1) i(VS4p1) i(VQp1) i(VS1n1) i(VS2n1) i(VS3n1) i(VS4n1) i(VQn1)
destroy all
.endc
.end
