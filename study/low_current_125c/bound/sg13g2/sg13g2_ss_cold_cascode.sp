* sg13g2 bound, equal-drain cascode outputs at 2.41 uA swept, corner ss_cold, 1.08 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include benches_cascode.spice
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.08
dc vsw 1.08 0 -0.005
wrdata work/sg13g2_ss_cold_cascode_0.txt i(Vq_n_w0p15_l0p13) v(qm_n_w0p15_l0p13) v(q_n_w0p15_l0p13) v(qg_n_w0p15_l0p13) i(Vq_n_w0p15_l0p5) v(qm_n_w0p15_l0p5) v(q_n_w0p15_l0p5) v(qg_n_w0p15_l0p5) i(Vq_n_w0p15_l1) v(qm_n_w0p15_l1) v(q_n_w0p15_l1) v(qg_n_w0p15_l1) i(Vq_n_w0p15_l2) v(qm_n_w0p15_l2) v(q_n_w0p15_l2) v(qg_n_w0p15_l2) i(Vq_n_w0p15_l5) v(qm_n_w0p15_l5) v(q_n_w0p15_l5) v(qg_n_w0p15_l5) i(Vq_n_w0p15_l10) v(qm_n_w0p15_l10) v(q_n_w0p15_l10) v(qg_n_w0p15_l10) i(Vq_n_w0p15_l20) v(qm_n_w0p15_l20) v(q_n_w0p15_l20) v(qg_n_w0p15_l20) i(Vq_n_w0p3_l0p13) v(qm_n_w0p3_l0p13) v(q_n_w0p3_l0p13) v(qg_n_w0p3_l0p13) i(Vq_n_w0p3_l0p5) v(qm_n_w0p3_l0p5) v(q_n_w0p3_l0p5) v(qg_n_w0p3_l0p5) i(Vq_n_w0p3_l1) v(qm_n_w0p3_l1) v(q_n_w0p3_l1) v(qg_n_w0p3_l1) i(Vq_n_w0p3_l2) v(qm_n_w0p3_l2) v(q_n_w0p3_l2) v(qg_n_w0p3_l2) i(Vq_n_w0p3_l5) v(qm_n_w0p3_l5) v(q_n_w0p3_l5) v(qg_n_w0p3_l5) i(Vq_n_w0p3_l10) v(qm_n_w0p3_l10) v(q_n_w0p3_l10) v(qg_n_w0p3_l10) i(Vq_n_w0p3_l20) v(qm_n_w0p3_l20) v(q_n_w0p3_l20) v(qg_n_w0p3_l20) i(Vq_n_w0p5_l0p13) v(qm_n_w0p5_l0p13) v(q_n_w0p5_l0p13) v(qg_n_w0p5_l0p13)
wrdata work/sg13g2_ss_cold_cascode_1.txt i(Vq_n_w0p5_l0p5) v(qm_n_w0p5_l0p5) v(q_n_w0p5_l0p5) v(qg_n_w0p5_l0p5) i(Vq_n_w0p5_l1) v(qm_n_w0p5_l1) v(q_n_w0p5_l1) v(qg_n_w0p5_l1) i(Vq_n_w0p5_l2) v(qm_n_w0p5_l2) v(q_n_w0p5_l2) v(qg_n_w0p5_l2) i(Vq_n_w0p5_l5) v(qm_n_w0p5_l5) v(q_n_w0p5_l5) v(qg_n_w0p5_l5) i(Vq_n_w0p5_l10) v(qm_n_w0p5_l10) v(q_n_w0p5_l10) v(qg_n_w0p5_l10) i(Vq_n_w0p5_l20) v(qm_n_w0p5_l20) v(q_n_w0p5_l20) v(qg_n_w0p5_l20) i(Vq_n_w1_l0p13) v(qm_n_w1_l0p13) v(q_n_w1_l0p13) v(qg_n_w1_l0p13) i(Vq_n_w1_l0p5) v(qm_n_w1_l0p5) v(q_n_w1_l0p5) v(qg_n_w1_l0p5) i(Vq_n_w1_l1) v(qm_n_w1_l1) v(q_n_w1_l1) v(qg_n_w1_l1) i(Vq_n_w1_l2) v(qm_n_w1_l2) v(q_n_w1_l2) v(qg_n_w1_l2) i(Vq_n_w1_l5) v(qm_n_w1_l5) v(q_n_w1_l5) v(qg_n_w1_l5) i(Vq_n_w1_l10) v(qm_n_w1_l10) v(q_n_w1_l10) v(qg_n_w1_l10) i(Vq_n_w1_l20) v(qm_n_w1_l20) v(q_n_w1_l20) v(qg_n_w1_l20) i(Vq_n_w2_l0p13) v(qm_n_w2_l0p13) v(q_n_w2_l0p13) v(qg_n_w2_l0p13) i(Vq_n_w2_l0p5) v(qm_n_w2_l0p5) v(q_n_w2_l0p5) v(qg_n_w2_l0p5)
wrdata work/sg13g2_ss_cold_cascode_2.txt i(Vq_n_w2_l1) v(qm_n_w2_l1) v(q_n_w2_l1) v(qg_n_w2_l1) i(Vq_n_w2_l2) v(qm_n_w2_l2) v(q_n_w2_l2) v(qg_n_w2_l2) i(Vq_n_w2_l5) v(qm_n_w2_l5) v(q_n_w2_l5) v(qg_n_w2_l5) i(Vq_n_w2_l10) v(qm_n_w2_l10) v(q_n_w2_l10) v(qg_n_w2_l10) i(Vq_n_w2_l20) v(qm_n_w2_l20) v(q_n_w2_l20) v(qg_n_w2_l20) i(Vq_n_w4_l0p13) v(qm_n_w4_l0p13) v(q_n_w4_l0p13) v(qg_n_w4_l0p13) i(Vq_n_w4_l0p5) v(qm_n_w4_l0p5) v(q_n_w4_l0p5) v(qg_n_w4_l0p5) i(Vq_n_w4_l1) v(qm_n_w4_l1) v(q_n_w4_l1) v(qg_n_w4_l1) i(Vq_n_w4_l2) v(qm_n_w4_l2) v(q_n_w4_l2) v(qg_n_w4_l2) i(Vq_n_w4_l5) v(qm_n_w4_l5) v(q_n_w4_l5) v(qg_n_w4_l5) i(Vq_n_w4_l10) v(qm_n_w4_l10) v(q_n_w4_l10) v(qg_n_w4_l10) i(Vq_n_w4_l20) v(qm_n_w4_l20) v(q_n_w4_l20) v(qg_n_w4_l20) i(Vq_n_w0p15_l0p13_k2) v(qm_n_w0p15_l0p13_k2) v(q_n_w0p15_l0p13_k2) v(qg_n_w0p15_l0p13_k2) i(Vq_n_w0p15_l0p13_k4) v(qm_n_w0p15_l0p13_k4) v(q_n_w0p15_l0p13_k4) v(qg_n_w0p15_l0p13_k4) i(Vq_n_w0p15_l0p13_k8) v(qm_n_w0p15_l0p13_k8) v(q_n_w0p15_l0p13_k8) v(qg_n_w0p15_l0p13_k8)
wrdata work/sg13g2_ss_cold_cascode_3.txt i(Vq_n_w0p15_l0p13_k16) v(qm_n_w0p15_l0p13_k16) v(q_n_w0p15_l0p13_k16) v(qg_n_w0p15_l0p13_k16) i(Vq_n_w0p15_l0p13_k32) v(qm_n_w0p15_l0p13_k32) v(q_n_w0p15_l0p13_k32) v(qg_n_w0p15_l0p13_k32) i(Vq_n_w0p3_l0p13_k2) v(qm_n_w0p3_l0p13_k2) v(q_n_w0p3_l0p13_k2) v(qg_n_w0p3_l0p13_k2) i(Vq_n_w0p3_l0p13_k4) v(qm_n_w0p3_l0p13_k4) v(q_n_w0p3_l0p13_k4) v(qg_n_w0p3_l0p13_k4) i(Vq_n_w0p3_l0p13_k8) v(qm_n_w0p3_l0p13_k8) v(q_n_w0p3_l0p13_k8) v(qg_n_w0p3_l0p13_k8) i(Vq_n_w0p3_l0p13_k16) v(qm_n_w0p3_l0p13_k16) v(q_n_w0p3_l0p13_k16) v(qg_n_w0p3_l0p13_k16) i(Vq_n_w0p3_l0p13_k32) v(qm_n_w0p3_l0p13_k32) v(q_n_w0p3_l0p13_k32) v(qg_n_w0p3_l0p13_k32) i(Vq_n_w0p5_l0p13_k2) v(qm_n_w0p5_l0p13_k2) v(q_n_w0p5_l0p13_k2) v(qg_n_w0p5_l0p13_k2) i(Vq_n_w0p5_l0p13_k4) v(qm_n_w0p5_l0p13_k4) v(q_n_w0p5_l0p13_k4) v(qg_n_w0p5_l0p13_k4) i(Vq_n_w0p5_l0p13_k8) v(qm_n_w0p5_l0p13_k8) v(q_n_w0p5_l0p13_k8) v(qg_n_w0p5_l0p13_k8) i(Vq_n_w0p5_l0p13_k16) v(qm_n_w0p5_l0p13_k16) v(q_n_w0p5_l0p13_k16) v(qg_n_w0p5_l0p13_k16) i(Vq_n_w0p5_l0p13_k32) v(qm_n_w0p5_l0p13_k32) v(q_n_w0p5_l0p13_k32) v(qg_n_w0p5_l0p13_k32) i(Vq_n_w1_l0p13_k2) v(qm_n_w1_l0p13_k2) v(q_n_w1_l0p13_k2) v(qg_n_w1_l0p13_k2) i(Vq_n_w1_l0p13_k4) v(qm_n_w1_l0p13_k4) v(q_n_w1_l0p13_k4) v(qg_n_w1_l0p13_k4) i(Vq_n_w1_l0p13_k8) v(qm_n_w1_l0p13_k8) v(q_n_w1_l0p13_k8) v(qg_n_w1_l0p13_k8)
wrdata work/sg13g2_ss_cold_cascode_4.txt i(Vq_n_w1_l0p13_k16) v(qm_n_w1_l0p13_k16) v(q_n_w1_l0p13_k16) v(qg_n_w1_l0p13_k16) i(Vq_n_w1_l0p13_k32) v(qm_n_w1_l0p13_k32) v(q_n_w1_l0p13_k32) v(qg_n_w1_l0p13_k32) i(Vq_n_w2_l0p13_k2) v(qm_n_w2_l0p13_k2) v(q_n_w2_l0p13_k2) v(qg_n_w2_l0p13_k2) i(Vq_n_w2_l0p13_k4) v(qm_n_w2_l0p13_k4) v(q_n_w2_l0p13_k4) v(qg_n_w2_l0p13_k4) i(Vq_n_w2_l0p13_k8) v(qm_n_w2_l0p13_k8) v(q_n_w2_l0p13_k8) v(qg_n_w2_l0p13_k8) i(Vq_n_w2_l0p13_k16) v(qm_n_w2_l0p13_k16) v(q_n_w2_l0p13_k16) v(qg_n_w2_l0p13_k16) i(Vq_n_w2_l0p13_k32) v(qm_n_w2_l0p13_k32) v(q_n_w2_l0p13_k32) v(qg_n_w2_l0p13_k32) i(Vq_n_w4_l0p13_k2) v(qm_n_w4_l0p13_k2) v(q_n_w4_l0p13_k2) v(qg_n_w4_l0p13_k2) i(Vq_n_w4_l0p13_k4) v(qm_n_w4_l0p13_k4) v(q_n_w4_l0p13_k4) v(qg_n_w4_l0p13_k4) i(Vq_n_w4_l0p13_k8) v(qm_n_w4_l0p13_k8) v(q_n_w4_l0p13_k8) v(qg_n_w4_l0p13_k8) i(Vq_n_w4_l0p13_k16) v(qm_n_w4_l0p13_k16) v(q_n_w4_l0p13_k16) v(qg_n_w4_l0p13_k16) i(Vq_n_w4_l0p13_k32) v(qm_n_w4_l0p13_k32) v(q_n_w4_l0p13_k32) v(qg_n_w4_l0p13_k32) i(Vq_n_drawn) v(qm_n_drawn) v(q_n_drawn) v(qg_n_drawn) i(Vq_p_w0p15_l0p13) v(qm_p_w0p15_l0p13) v(q_p_w0p15_l0p13) v(qg_p_w0p15_l0p13) i(Vq_p_w0p15_l0p5) v(qm_p_w0p15_l0p5) v(q_p_w0p15_l0p5) v(qg_p_w0p15_l0p5)
wrdata work/sg13g2_ss_cold_cascode_5.txt i(Vq_p_w0p15_l1) v(qm_p_w0p15_l1) v(q_p_w0p15_l1) v(qg_p_w0p15_l1) i(Vq_p_w0p15_l2) v(qm_p_w0p15_l2) v(q_p_w0p15_l2) v(qg_p_w0p15_l2) i(Vq_p_w0p15_l4) v(qm_p_w0p15_l4) v(q_p_w0p15_l4) v(qg_p_w0p15_l4) i(Vq_p_w0p15_l8) v(qm_p_w0p15_l8) v(q_p_w0p15_l8) v(qg_p_w0p15_l8) i(Vq_p_w0p15_l15) v(qm_p_w0p15_l15) v(q_p_w0p15_l15) v(qg_p_w0p15_l15) i(Vq_p_w0p3_l0p13) v(qm_p_w0p3_l0p13) v(q_p_w0p3_l0p13) v(qg_p_w0p3_l0p13) i(Vq_p_w0p3_l0p5) v(qm_p_w0p3_l0p5) v(q_p_w0p3_l0p5) v(qg_p_w0p3_l0p5) i(Vq_p_w0p3_l1) v(qm_p_w0p3_l1) v(q_p_w0p3_l1) v(qg_p_w0p3_l1) i(Vq_p_w0p3_l2) v(qm_p_w0p3_l2) v(q_p_w0p3_l2) v(qg_p_w0p3_l2) i(Vq_p_w0p3_l4) v(qm_p_w0p3_l4) v(q_p_w0p3_l4) v(qg_p_w0p3_l4) i(Vq_p_w0p3_l8) v(qm_p_w0p3_l8) v(q_p_w0p3_l8) v(qg_p_w0p3_l8) i(Vq_p_w0p3_l15) v(qm_p_w0p3_l15) v(q_p_w0p3_l15) v(qg_p_w0p3_l15) i(Vq_p_w0p5_l0p13) v(qm_p_w0p5_l0p13) v(q_p_w0p5_l0p13) v(qg_p_w0p5_l0p13) i(Vq_p_w0p5_l0p5) v(qm_p_w0p5_l0p5) v(q_p_w0p5_l0p5) v(qg_p_w0p5_l0p5) i(Vq_p_w0p5_l1) v(qm_p_w0p5_l1) v(q_p_w0p5_l1) v(qg_p_w0p5_l1)
wrdata work/sg13g2_ss_cold_cascode_6.txt i(Vq_p_w0p5_l2) v(qm_p_w0p5_l2) v(q_p_w0p5_l2) v(qg_p_w0p5_l2) i(Vq_p_w0p5_l4) v(qm_p_w0p5_l4) v(q_p_w0p5_l4) v(qg_p_w0p5_l4) i(Vq_p_w0p5_l8) v(qm_p_w0p5_l8) v(q_p_w0p5_l8) v(qg_p_w0p5_l8) i(Vq_p_w0p5_l15) v(qm_p_w0p5_l15) v(q_p_w0p5_l15) v(qg_p_w0p5_l15) i(Vq_p_w1_l0p13) v(qm_p_w1_l0p13) v(q_p_w1_l0p13) v(qg_p_w1_l0p13) i(Vq_p_w1_l0p5) v(qm_p_w1_l0p5) v(q_p_w1_l0p5) v(qg_p_w1_l0p5) i(Vq_p_w1_l1) v(qm_p_w1_l1) v(q_p_w1_l1) v(qg_p_w1_l1) i(Vq_p_w1_l2) v(qm_p_w1_l2) v(q_p_w1_l2) v(qg_p_w1_l2) i(Vq_p_w1_l4) v(qm_p_w1_l4) v(q_p_w1_l4) v(qg_p_w1_l4) i(Vq_p_w1_l8) v(qm_p_w1_l8) v(q_p_w1_l8) v(qg_p_w1_l8) i(Vq_p_w1_l15) v(qm_p_w1_l15) v(q_p_w1_l15) v(qg_p_w1_l15) i(Vq_p_w2_l0p13) v(qm_p_w2_l0p13) v(q_p_w2_l0p13) v(qg_p_w2_l0p13) i(Vq_p_w2_l0p5) v(qm_p_w2_l0p5) v(q_p_w2_l0p5) v(qg_p_w2_l0p5) i(Vq_p_w2_l1) v(qm_p_w2_l1) v(q_p_w2_l1) v(qg_p_w2_l1) i(Vq_p_w2_l2) v(qm_p_w2_l2) v(q_p_w2_l2) v(qg_p_w2_l2)
wrdata work/sg13g2_ss_cold_cascode_7.txt i(Vq_p_w2_l4) v(qm_p_w2_l4) v(q_p_w2_l4) v(qg_p_w2_l4) i(Vq_p_w2_l8) v(qm_p_w2_l8) v(q_p_w2_l8) v(qg_p_w2_l8) i(Vq_p_w2_l15) v(qm_p_w2_l15) v(q_p_w2_l15) v(qg_p_w2_l15) i(Vq_p_w4_l0p13) v(qm_p_w4_l0p13) v(q_p_w4_l0p13) v(qg_p_w4_l0p13) i(Vq_p_w4_l0p5) v(qm_p_w4_l0p5) v(q_p_w4_l0p5) v(qg_p_w4_l0p5) i(Vq_p_w4_l1) v(qm_p_w4_l1) v(q_p_w4_l1) v(qg_p_w4_l1) i(Vq_p_w4_l2) v(qm_p_w4_l2) v(q_p_w4_l2) v(qg_p_w4_l2) i(Vq_p_w4_l4) v(qm_p_w4_l4) v(q_p_w4_l4) v(qg_p_w4_l4) i(Vq_p_w4_l8) v(qm_p_w4_l8) v(q_p_w4_l8) v(qg_p_w4_l8) i(Vq_p_w4_l15) v(qm_p_w4_l15) v(q_p_w4_l15) v(qg_p_w4_l15) i(Vq_p_w0p15_l0p13_k2) v(qm_p_w0p15_l0p13_k2) v(q_p_w0p15_l0p13_k2) v(qg_p_w0p15_l0p13_k2) i(Vq_p_w0p15_l0p13_k4) v(qm_p_w0p15_l0p13_k4) v(q_p_w0p15_l0p13_k4) v(qg_p_w0p15_l0p13_k4) i(Vq_p_w0p15_l0p13_k8) v(qm_p_w0p15_l0p13_k8) v(q_p_w0p15_l0p13_k8) v(qg_p_w0p15_l0p13_k8) i(Vq_p_w0p15_l0p13_k16) v(qm_p_w0p15_l0p13_k16) v(q_p_w0p15_l0p13_k16) v(qg_p_w0p15_l0p13_k16) i(Vq_p_w0p15_l0p13_k32) v(qm_p_w0p15_l0p13_k32) v(q_p_w0p15_l0p13_k32) v(qg_p_w0p15_l0p13_k32)
wrdata work/sg13g2_ss_cold_cascode_8.txt i(Vq_p_w0p5_l0p13_k2) v(qm_p_w0p5_l0p13_k2) v(q_p_w0p5_l0p13_k2) v(qg_p_w0p5_l0p13_k2) i(Vq_p_w0p5_l0p13_k4) v(qm_p_w0p5_l0p13_k4) v(q_p_w0p5_l0p13_k4) v(qg_p_w0p5_l0p13_k4) i(Vq_p_w0p5_l0p13_k8) v(qm_p_w0p5_l0p13_k8) v(q_p_w0p5_l0p13_k8) v(qg_p_w0p5_l0p13_k8) i(Vq_p_w0p5_l0p13_k16) v(qm_p_w0p5_l0p13_k16) v(q_p_w0p5_l0p13_k16) v(qg_p_w0p5_l0p13_k16) i(Vq_p_w0p5_l0p13_k32) v(qm_p_w0p5_l0p13_k32) v(q_p_w0p5_l0p13_k32) v(qg_p_w0p5_l0p13_k32) i(Vq_p_w1_l0p13_k2) v(qm_p_w1_l0p13_k2) v(q_p_w1_l0p13_k2) v(qg_p_w1_l0p13_k2) i(Vq_p_w1_l0p13_k4) v(qm_p_w1_l0p13_k4) v(q_p_w1_l0p13_k4) v(qg_p_w1_l0p13_k4) i(Vq_p_w1_l0p13_k8) v(qm_p_w1_l0p13_k8) v(q_p_w1_l0p13_k8) v(qg_p_w1_l0p13_k8) i(Vq_p_w1_l0p13_k16) v(qm_p_w1_l0p13_k16) v(q_p_w1_l0p13_k16) v(qg_p_w1_l0p13_k16) i(Vq_p_w1_l0p13_k32) v(qm_p_w1_l0p13_k32) v(q_p_w1_l0p13_k32) v(qg_p_w1_l0p13_k32) i(Vq_p_drawn) v(qm_p_drawn) v(q_p_drawn) v(qg_p_drawn)
.endc
.end
