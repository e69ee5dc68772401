* sky130 bound, equal-drain cascode outputs at 2.41 uA swept, corner ss_cold, 1.6 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include benches_cascode.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.6
dc vsw 1.6 0 -0.01
wrdata work/sky130_ss_cold_cascode_0.txt i(Vq_n_w0p42_l0p15) v(qm_n_w0p42_l0p15) v(q_n_w0p42_l0p15) v(qg_n_w0p42_l0p15) i(Vq_n_w0p42_l0p5) v(qm_n_w0p42_l0p5) v(q_n_w0p42_l0p5) v(qg_n_w0p42_l0p5) i(Vq_n_w0p42_l1) v(qm_n_w0p42_l1) v(q_n_w0p42_l1) v(qg_n_w0p42_l1) i(Vq_n_w0p42_l2) v(qm_n_w0p42_l2) v(q_n_w0p42_l2) v(qg_n_w0p42_l2) i(Vq_n_w0p42_l4) v(qm_n_w0p42_l4) v(q_n_w0p42_l4) v(qg_n_w0p42_l4) i(Vq_n_w0p42_l8) v(qm_n_w0p42_l8) v(q_n_w0p42_l8) v(qg_n_w0p42_l8) i(Vq_n_w0p42_l15) v(qm_n_w0p42_l15) v(q_n_w0p42_l15) v(qg_n_w0p42_l15) i(Vq_n_w1_l0p15) v(qm_n_w1_l0p15) v(q_n_w1_l0p15) v(qg_n_w1_l0p15) i(Vq_n_w1_l0p5) v(qm_n_w1_l0p5) v(q_n_w1_l0p5) v(qg_n_w1_l0p5) i(Vq_n_w1_l1) v(qm_n_w1_l1) v(q_n_w1_l1) v(qg_n_w1_l1) i(Vq_n_w1_l2) v(qm_n_w1_l2) v(q_n_w1_l2) v(qg_n_w1_l2) i(Vq_n_w1_l4) v(qm_n_w1_l4) v(q_n_w1_l4) v(qg_n_w1_l4) i(Vq_n_w1_l8) v(qm_n_w1_l8) v(q_n_w1_l8) v(qg_n_w1_l8) i(Vq_n_w1_l15) v(qm_n_w1_l15) v(q_n_w1_l15) v(qg_n_w1_l15) i(Vq_n_w4_l0p15) v(qm_n_w4_l0p15) v(q_n_w4_l0p15) v(qg_n_w4_l0p15)
wrdata work/sky130_ss_cold_cascode_1.txt i(Vq_n_w4_l0p5) v(qm_n_w4_l0p5) v(q_n_w4_l0p5) v(qg_n_w4_l0p5) i(Vq_n_w4_l1) v(qm_n_w4_l1) v(q_n_w4_l1) v(qg_n_w4_l1) i(Vq_n_w4_l2) v(qm_n_w4_l2) v(q_n_w4_l2) v(qg_n_w4_l2) i(Vq_n_w4_l4) v(qm_n_w4_l4) v(q_n_w4_l4) v(qg_n_w4_l4) i(Vq_n_w4_l8) v(qm_n_w4_l8) v(q_n_w4_l8) v(qg_n_w4_l8) i(Vq_n_w4_l15) v(qm_n_w4_l15) v(q_n_w4_l15) v(qg_n_w4_l15) i(Vq_n_w0p42_l0p15_k2) v(qm_n_w0p42_l0p15_k2) v(q_n_w0p42_l0p15_k2) v(qg_n_w0p42_l0p15_k2) i(Vq_n_w0p42_l0p15_k4) v(qm_n_w0p42_l0p15_k4) v(q_n_w0p42_l0p15_k4) v(qg_n_w0p42_l0p15_k4) i(Vq_n_w0p42_l0p15_k8) v(qm_n_w0p42_l0p15_k8) v(q_n_w0p42_l0p15_k8) v(qg_n_w0p42_l0p15_k8) i(Vq_n_w0p42_l0p15_k16) v(qm_n_w0p42_l0p15_k16) v(q_n_w0p42_l0p15_k16) v(qg_n_w0p42_l0p15_k16) i(Vq_n_w0p42_l0p15_k32) v(qm_n_w0p42_l0p15_k32) v(q_n_w0p42_l0p15_k32) v(qg_n_w0p42_l0p15_k32) i(Vq_n_drawn) v(qm_n_drawn) v(q_n_drawn) v(qg_n_drawn) i(Vq_p_w0p42_l0p15) v(qm_p_w0p42_l0p15) v(q_p_w0p42_l0p15) v(qg_p_w0p42_l0p15) i(Vq_p_w0p42_l0p5) v(qm_p_w0p42_l0p5) v(q_p_w0p42_l0p5) v(qg_p_w0p42_l0p5) i(Vq_p_w0p42_l1) v(qm_p_w0p42_l1) v(q_p_w0p42_l1) v(qg_p_w0p42_l1)
wrdata work/sky130_ss_cold_cascode_2.txt i(Vq_p_w0p42_l2) v(qm_p_w0p42_l2) v(q_p_w0p42_l2) v(qg_p_w0p42_l2) i(Vq_p_w0p42_l4) v(qm_p_w0p42_l4) v(q_p_w0p42_l4) v(qg_p_w0p42_l4) i(Vq_p_w0p42_l8) v(qm_p_w0p42_l8) v(q_p_w0p42_l8) v(qg_p_w0p42_l8) i(Vq_p_w0p42_l15) v(qm_p_w0p42_l15) v(q_p_w0p42_l15) v(qg_p_w0p42_l15) i(Vq_p_w1_l0p15) v(qm_p_w1_l0p15) v(q_p_w1_l0p15) v(qg_p_w1_l0p15) i(Vq_p_w1_l0p5) v(qm_p_w1_l0p5) v(q_p_w1_l0p5) v(qg_p_w1_l0p5) i(Vq_p_w1_l1) v(qm_p_w1_l1) v(q_p_w1_l1) v(qg_p_w1_l1) i(Vq_p_w1_l2) v(qm_p_w1_l2) v(q_p_w1_l2) v(qg_p_w1_l2) i(Vq_p_w1_l4) v(qm_p_w1_l4) v(q_p_w1_l4) v(qg_p_w1_l4) i(Vq_p_w1_l8) v(qm_p_w1_l8) v(q_p_w1_l8) v(qg_p_w1_l8) i(Vq_p_w1_l15) v(qm_p_w1_l15) v(q_p_w1_l15) v(qg_p_w1_l15) i(Vq_p_w4_l0p15) v(qm_p_w4_l0p15) v(q_p_w4_l0p15) v(qg_p_w4_l0p15) i(Vq_p_w4_l0p5) v(qm_p_w4_l0p5) v(q_p_w4_l0p5) v(qg_p_w4_l0p5) i(Vq_p_w4_l1) v(qm_p_w4_l1) v(q_p_w4_l1) v(qg_p_w4_l1) i(Vq_p_w4_l2) v(qm_p_w4_l2) v(q_p_w4_l2) v(qg_p_w4_l2)
wrdata work/sky130_ss_cold_cascode_3.txt i(Vq_p_w4_l4) v(qm_p_w4_l4) v(q_p_w4_l4) v(qg_p_w4_l4) i(Vq_p_w4_l8) v(qm_p_w4_l8) v(q_p_w4_l8) v(qg_p_w4_l8) i(Vq_p_w4_l15) v(qm_p_w4_l15) v(q_p_w4_l15) v(qg_p_w4_l15) i(Vq_p_w0p42_l0p15_k2) v(qm_p_w0p42_l0p15_k2) v(q_p_w0p42_l0p15_k2) v(qg_p_w0p42_l0p15_k2) i(Vq_p_w0p42_l0p15_k4) v(qm_p_w0p42_l0p15_k4) v(q_p_w0p42_l0p15_k4) v(qg_p_w0p42_l0p15_k4) i(Vq_p_w0p42_l0p15_k8) v(qm_p_w0p42_l0p15_k8) v(q_p_w0p42_l0p15_k8) v(qg_p_w0p42_l0p15_k8) i(Vq_p_w0p42_l0p15_k16) v(qm_p_w0p42_l0p15_k16) v(q_p_w0p42_l0p15_k16) v(qg_p_w0p42_l0p15_k16) i(Vq_p_w0p42_l0p15_k32) v(qm_p_w0p42_l0p15_k32) v(q_p_w0p42_l0p15_k32) v(qg_p_w0p42_l0p15_k32) i(Vq_p_drawn) v(qm_p_drawn) v(q_p_drawn) v(qg_p_drawn)
.endc
.end
