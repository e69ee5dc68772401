* SG13G2 topology study, corner ss_hot, 1.08 V, 125 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include benches.spice
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=125
alter vdd dc=1.08
alter vterm dc=0.54
* gain, 13 currents
dc vctl 0 12 1
wrdata work/ss_hot_dc.txt i(Vni_s) i(Vno_s) i(Vpi_s) i(Vpo_s) v(nin_s) v(nout_s) v(pin_s) v(pout_s) i(Vni_s2) i(Vno_s2) i(Vpi_s2) i(Vpo_s2) v(nin_s2) v(nout_s2) v(pin_s2) v(pout_s2) v(xn_s2.xi) i(Vni_s3) i(Vno_s3) i(Vpi_s3) i(Vpo_s3) v(nin_s3) v(nout_s3) v(pin_s3) v(pout_s3) v(xn_s3.xi) i(Vni_c) i(Vno_c) i(Vpi_c) i(Vpo_c) v(nin_c) v(nout_c) v(pin_c) v(pout_c) v(xn_c.xi) i(Vni_bs) i(Vno_bs) i(Vpi_bs) i(Vpo_bs) v(nin_bs) v(nout_bs) v(pin_bs) v(pout_bs) v(xn_bs.g) v(xp_bs.g) i(Vni_bc) i(Vno_bc) i(Vpi_bc) i(Vpo_bc) v(nin_bc) v(nout_bc) v(pin_bc) v(pout_bc) v(xn_bc.g) v(xp_bc.g) v(xn_bc.xi) i(Vni_bn) i(Vno_bn) i(Vpi_bn) i(Vpo_bn) v(nin_bn) v(nout_bn) v(pin_bn) v(pout_bn) v(xn_bn.g) v(xp_bn.g) v(xn_bn.xi) i(Vti_a) i(Vto1_a) i(Vto2_a) i(Vto3_a) i(Vto4_a) v(tx_a) i(Vti_a2) i(Vto1_a2) i(Vto2_a2) i(Vto3_a2) i(Vto4_a2) v(tx_a2) i(Vti_a3) i(Vto1_a3) i(Vto2_a3) i(Vto3_a3) i(Vto4_a3) v(tx_a3) i(Vti_b) i(Vto1_b) i(Vto2_b) i(Vto3_b) i(Vto4_b) v(tx_b) v(xt_b.g) i(Vti_c) i(Vto1_c) i(Vto2_c) i(Vto3_c) i(Vto4_c) v(tx_c) v(xt_c.g) i(Vti_c2) i(Vto1_c2) i(Vto2_c2) i(Vto3_c2) i(Vto4_c2) v(tx_c2) v(xt_c2.g)
* output sweeps at 2.41 uA
dc vsw 0 1.08 0.005
wrdata work/ss_hot_hr.txt i(Vhn_s) i(Vhp_s) i(Vhn_s2) i(Vhp_s2) i(Vhn_s3) i(Vhp_s3) i(Vhn_c) i(Vhp_c) i(Vhn_bs) i(Vhp_bs) i(Vhn_bc) i(Vhp_bc) i(Vhn_bn) i(Vhp_bn)
* operating point at 2.41 uA
alter vctl dc=14.292102
op
wrdata work/ss_hot_op.txt v(hnin_s) v(hpin_s) v(hnin_s2) v(hpin_s2) v(hnin_s3) v(hpin_s3) v(hnin_c) v(hpin_c) v(hnin_bs) v(hpin_bs) v(hnin_bc) v(hpin_bc) v(hnin_bn) v(hpin_bn) v(tx_a) v(tx_a2) v(tx_a3) v(tx_b) v(tx_c) v(tx_c2) i(Vofs) i(Vofc)
alter vctl dc=12
* steps, final value 30 us after the step
tran 10n 31.005u 0 10n
wrdata work/ss_hot_tr.txt i(Vsn0_s) i(Vsp0_s) i(Vsn1_s) i(Vsp1_s) i(Vsn0_s2) i(Vsp0_s2) i(Vsn1_s2) i(Vsp1_s2) i(Vsn0_s3) i(Vsp0_s3) i(Vsn1_s3) i(Vsp1_s3) i(Vsn0_c) i(Vsp0_c) i(Vsn1_c) i(Vsp1_c) i(Vsn0_bs) i(Vsp0_bs) i(Vsn1_bs) i(Vsp1_bs) i(Vsn2_bs) i(Vsp2_bs) i(Vsn3_bs) i(Vsp3_bs) i(Vsn4_bs) i(Vsp4_bs) i(Vsn0_bc) i(Vsp0_bc) i(Vsn1_bc) i(Vsp1_bc) i(Vsn2_bc) i(Vsp2_bc) i(Vsn3_bc) i(Vsp3_bc) i(Vsn4_bc) i(Vsp4_bc) i(Vsn0_bn) i(Vsp0_bn) i(Vsn1_bn) i(Vsp1_bn) i(Vsn2_bn) i(Vsp2_bn) i(Vsn3_bn) i(Vsp3_bn) i(Vsn4_bn) i(Vsp4_bn) i(Vst1_a) i(Vst2_a) i(Vst3_a) i(Vst4_a) i(Vst1_a2) i(Vst2_a2) i(Vst3_a2) i(Vst4_a2) i(Vst1_a3) i(Vst2_a3) i(Vst3_a3) i(Vst4_a3) i(Vst1_b) i(Vst2_b) i(Vst3_b) i(Vst4_b) i(Vst1_c) i(Vst2_c) i(Vst3_c) i(Vst4_c) i(Vst1_c2) i(Vst2_c2) i(Vst3_c2) i(Vst4_c2)
.endc
.end
