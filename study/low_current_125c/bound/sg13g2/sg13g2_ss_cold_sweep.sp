* sg13g2 bound, outputs at 2.41 uA swept, corner ss_cold, 1.08 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include benches_sweep.spice
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.08
dc vsw 0 1.08 0.005
wrdata work/sg13g2_ss_cold_dc_0.txt v(f_n_w0p15_l0p13) i(Vk_n_w0p15_l0p13) v(f_n_w0p15_l0p5) i(Vk_n_w0p15_l0p5) v(f_n_w0p15_l1) i(Vk_n_w0p15_l1) v(f_n_w0p15_l2) i(Vk_n_w0p15_l2) v(f_n_w0p15_l5) i(Vk_n_w0p15_l5) v(f_n_w0p15_l10) i(Vk_n_w0p15_l10) v(f_n_w0p15_l20) i(Vk_n_w0p15_l20) v(f_n_w0p3_l0p13) i(Vk_n_w0p3_l0p13) v(f_n_w0p3_l0p5) i(Vk_n_w0p3_l0p5) v(f_n_w0p3_l1) i(Vk_n_w0p3_l1) v(f_n_w0p3_l2) i(Vk_n_w0p3_l2) v(f_n_w0p3_l5) i(Vk_n_w0p3_l5) v(f_n_w0p3_l10) i(Vk_n_w0p3_l10) v(f_n_w0p3_l20) i(Vk_n_w0p3_l20) v(f_n_w0p5_l0p13) i(Vk_n_w0p5_l0p13) v(f_n_w0p5_l0p5) i(Vk_n_w0p5_l0p5) v(f_n_w0p5_l1) i(Vk_n_w0p5_l1) v(f_n_w0p5_l2) i(Vk_n_w0p5_l2) v(f_n_w0p5_l5) i(Vk_n_w0p5_l5) v(f_n_w0p5_l10) i(Vk_n_w0p5_l10) v(f_n_w0p5_l20) i(Vk_n_w0p5_l20) v(f_n_w1_l0p13) i(Vk_n_w1_l0p13) v(f_n_w1_l0p5) i(Vk_n_w1_l0p5) v(f_n_w1_l1) i(Vk_n_w1_l1) v(f_n_w1_l2) i(Vk_n_w1_l2) v(f_n_w1_l5) i(Vk_n_w1_l5) v(f_n_w1_l10) i(Vk_n_w1_l10) v(f_n_w1_l20) i(Vk_n_w1_l20) v(f_n_w2_l0p13) i(Vk_n_w2_l0p13) v(f_n_w2_l0p5) i(Vk_n_w2_l0p5)
wrdata work/sg13g2_ss_cold_dc_1.txt v(f_n_w2_l1) i(Vk_n_w2_l1) v(f_n_w2_l2) i(Vk_n_w2_l2) v(f_n_w2_l5) i(Vk_n_w2_l5) v(f_n_w2_l10) i(Vk_n_w2_l10) v(f_n_w2_l20) i(Vk_n_w2_l20) v(f_n_w4_l0p13) i(Vk_n_w4_l0p13) v(f_n_w4_l0p5) i(Vk_n_w4_l0p5) v(f_n_w4_l1) i(Vk_n_w4_l1) v(f_n_w4_l2) i(Vk_n_w4_l2) v(f_n_w4_l5) i(Vk_n_w4_l5) v(f_n_w4_l10) i(Vk_n_w4_l10) v(f_n_w4_l20) i(Vk_n_w4_l20) v(f_n_w0p15_l0p13_k2) i(Vk_n_w0p15_l0p13_k2) v(f_n_w0p15_l0p13_k4) i(Vk_n_w0p15_l0p13_k4) v(f_n_w0p15_l0p13_k8) i(Vk_n_w0p15_l0p13_k8) v(f_n_w0p15_l0p13_k16) i(Vk_n_w0p15_l0p13_k16) v(f_n_w0p15_l0p13_k32) i(Vk_n_w0p15_l0p13_k32) v(f_n_w0p3_l0p13_k2) i(Vk_n_w0p3_l0p13_k2) v(f_n_w0p3_l0p13_k4) i(Vk_n_w0p3_l0p13_k4) v(f_n_w0p3_l0p13_k8) i(Vk_n_w0p3_l0p13_k8) v(f_n_w0p3_l0p13_k16) i(Vk_n_w0p3_l0p13_k16) v(f_n_w0p3_l0p13_k32) i(Vk_n_w0p3_l0p13_k32) v(f_n_w0p5_l0p13_k2) i(Vk_n_w0p5_l0p13_k2) v(f_n_w0p5_l0p13_k4) i(Vk_n_w0p5_l0p13_k4) v(f_n_w0p5_l0p13_k8) i(Vk_n_w0p5_l0p13_k8) v(f_n_w0p5_l0p13_k16) i(Vk_n_w0p5_l0p13_k16) v(f_n_w0p5_l0p13_k32) i(Vk_n_w0p5_l0p13_k32) v(f_n_w1_l0p13_k2) i(Vk_n_w1_l0p13_k2) v(f_n_w1_l0p13_k4) i(Vk_n_w1_l0p13_k4) v(f_n_w1_l0p13_k8) i(Vk_n_w1_l0p13_k8)
wrdata work/sg13g2_ss_cold_dc_2.txt v(f_n_w1_l0p13_k16) i(Vk_n_w1_l0p13_k16) v(f_n_w1_l0p13_k32) i(Vk_n_w1_l0p13_k32) v(f_n_w2_l0p13_k2) i(Vk_n_w2_l0p13_k2) v(f_n_w2_l0p13_k4) i(Vk_n_w2_l0p13_k4) v(f_n_w2_l0p13_k8) i(Vk_n_w2_l0p13_k8) v(f_n_w2_l0p13_k16) i(Vk_n_w2_l0p13_k16) v(f_n_w2_l0p13_k32) i(Vk_n_w2_l0p13_k32) v(f_n_w4_l0p13_k2) i(Vk_n_w4_l0p13_k2) v(f_n_w4_l0p13_k4) i(Vk_n_w4_l0p13_k4) v(f_n_w4_l0p13_k8) i(Vk_n_w4_l0p13_k8) v(f_n_w4_l0p13_k16) i(Vk_n_w4_l0p13_k16) v(f_n_w4_l0p13_k32) i(Vk_n_w4_l0p13_k32) v(f_n_drawn) i(Vk_n_drawn) v(f_p_w0p15_l0p13) i(Vk_p_w0p15_l0p13) v(f_p_w0p15_l0p5) i(Vk_p_w0p15_l0p5) v(f_p_w0p15_l1) i(Vk_p_w0p15_l1) v(f_p_w0p15_l2) i(Vk_p_w0p15_l2) v(f_p_w0p15_l4) i(Vk_p_w0p15_l4) v(f_p_w0p15_l8) i(Vk_p_w0p15_l8) v(f_p_w0p15_l15) i(Vk_p_w0p15_l15) v(f_p_w0p3_l0p13) i(Vk_p_w0p3_l0p13) v(f_p_w0p3_l0p5) i(Vk_p_w0p3_l0p5) v(f_p_w0p3_l1) i(Vk_p_w0p3_l1) v(f_p_w0p3_l2) i(Vk_p_w0p3_l2) v(f_p_w0p3_l4) i(Vk_p_w0p3_l4) v(f_p_w0p3_l8) i(Vk_p_w0p3_l8) v(f_p_w0p3_l15) i(Vk_p_w0p3_l15) v(f_p_w0p5_l0p13) i(Vk_p_w0p5_l0p13) v(f_p_w0p5_l0p5) i(Vk_p_w0p5_l0p5) v(f_p_w0p5_l1) i(Vk_p_w0p5_l1)
wrdata work/sg13g2_ss_cold_dc_3.txt v(f_p_w0p5_l2) i(Vk_p_w0p5_l2) v(f_p_w0p5_l4) i(Vk_p_w0p5_l4) v(f_p_w0p5_l8) i(Vk_p_w0p5_l8) v(f_p_w0p5_l15) i(Vk_p_w0p5_l15) v(f_p_w1_l0p13) i(Vk_p_w1_l0p13) v(f_p_w1_l0p5) i(Vk_p_w1_l0p5) v(f_p_w1_l1) i(Vk_p_w1_l1) v(f_p_w1_l2) i(Vk_p_w1_l2) v(f_p_w1_l4) i(Vk_p_w1_l4) v(f_p_w1_l8) i(Vk_p_w1_l8) v(f_p_w1_l15) i(Vk_p_w1_l15) v(f_p_w2_l0p13) i(Vk_p_w2_l0p13) v(f_p_w2_l0p5) i(Vk_p_w2_l0p5) v(f_p_w2_l1) i(Vk_p_w2_l1) v(f_p_w2_l2) i(Vk_p_w2_l2) v(f_p_w2_l4) i(Vk_p_w2_l4) v(f_p_w2_l8) i(Vk_p_w2_l8) v(f_p_w2_l15) i(Vk_p_w2_l15) v(f_p_w4_l0p13) i(Vk_p_w4_l0p13) v(f_p_w4_l0p5) i(Vk_p_w4_l0p5) v(f_p_w4_l1) i(Vk_p_w4_l1) v(f_p_w4_l2) i(Vk_p_w4_l2) v(f_p_w4_l4) i(Vk_p_w4_l4) v(f_p_w4_l8) i(Vk_p_w4_l8) v(f_p_w4_l15) i(Vk_p_w4_l15) v(f_p_w0p15_l0p13_k2) i(Vk_p_w0p15_l0p13_k2) v(f_p_w0p15_l0p13_k4) i(Vk_p_w0p15_l0p13_k4) v(f_p_w0p15_l0p13_k8) i(Vk_p_w0p15_l0p13_k8) v(f_p_w0p15_l0p13_k16) i(Vk_p_w0p15_l0p13_k16) v(f_p_w0p15_l0p13_k32) i(Vk_p_w0p15_l0p13_k32)
wrdata work/sg13g2_ss_cold_dc_4.txt v(f_p_w0p5_l0p13_k2) i(Vk_p_w0p5_l0p13_k2) v(f_p_w0p5_l0p13_k4) i(Vk_p_w0p5_l0p13_k4) v(f_p_w0p5_l0p13_k8) i(Vk_p_w0p5_l0p13_k8) v(f_p_w0p5_l0p13_k16) i(Vk_p_w0p5_l0p13_k16) v(f_p_w0p5_l0p13_k32) i(Vk_p_w0p5_l0p13_k32) v(f_p_w1_l0p13_k2) i(Vk_p_w1_l0p13_k2) v(f_p_w1_l0p13_k4) i(Vk_p_w1_l0p13_k4) v(f_p_w1_l0p13_k8) i(Vk_p_w1_l0p13_k8) v(f_p_w1_l0p13_k16) i(Vk_p_w1_l0p13_k16) v(f_p_w1_l0p13_k32) i(Vk_p_w1_l0p13_k32) v(f_p_drawn) i(Vk_p_drawn)
.endc
.end
