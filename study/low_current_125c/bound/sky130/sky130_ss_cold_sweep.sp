* sky130 bound, outputs at 2.41 uA swept, corner ss_cold, 1.6 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include benches_sweep.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.6
dc vsw 0 1.6 0.01
wrdata work/sky130_ss_cold_dc_0.txt v(f_n_w0p42_l0p15) i(Vk_n_w0p42_l0p15) v(f_n_w0p42_l0p5) i(Vk_n_w0p42_l0p5) v(f_n_w0p42_l1) i(Vk_n_w0p42_l1) v(f_n_w0p42_l2) i(Vk_n_w0p42_l2) v(f_n_w0p42_l4) i(Vk_n_w0p42_l4) v(f_n_w0p42_l8) i(Vk_n_w0p42_l8) v(f_n_w0p42_l15) i(Vk_n_w0p42_l15) v(f_n_w1_l0p15) i(Vk_n_w1_l0p15) v(f_n_w1_l0p5) i(Vk_n_w1_l0p5) v(f_n_w1_l1) i(Vk_n_w1_l1) v(f_n_w1_l2) i(Vk_n_w1_l2) v(f_n_w1_l4) i(Vk_n_w1_l4) v(f_n_w1_l8) i(Vk_n_w1_l8) v(f_n_w1_l15) i(Vk_n_w1_l15) v(f_n_w4_l0p15) i(Vk_n_w4_l0p15) v(f_n_w4_l0p5) i(Vk_n_w4_l0p5) v(f_n_w4_l1) i(Vk_n_w4_l1) v(f_n_w4_l2) i(Vk_n_w4_l2) v(f_n_w4_l4) i(Vk_n_w4_l4) v(f_n_w4_l8) i(Vk_n_w4_l8) v(f_n_w4_l15) i(Vk_n_w4_l15) v(f_n_w0p42_l0p15_k2) i(Vk_n_w0p42_l0p15_k2) v(f_n_w0p42_l0p15_k4) i(Vk_n_w0p42_l0p15_k4) v(f_n_w0p42_l0p15_k8) i(Vk_n_w0p42_l0p15_k8) v(f_n_w0p42_l0p15_k16) i(Vk_n_w0p42_l0p15_k16) v(f_n_w0p42_l0p15_k32) i(Vk_n_w0p42_l0p15_k32) v(f_n_drawn) i(Vk_n_drawn) v(f_p_w0p42_l0p15) i(Vk_p_w0p42_l0p15) v(f_p_w0p42_l0p5) i(Vk_p_w0p42_l0p5) v(f_p_w0p42_l1) i(Vk_p_w0p42_l1)
wrdata work/sky130_ss_cold_dc_1.txt v(f_p_w0p42_l2) i(Vk_p_w0p42_l2) v(f_p_w0p42_l4) i(Vk_p_w0p42_l4) v(f_p_w0p42_l8) i(Vk_p_w0p42_l8) v(f_p_w0p42_l15) i(Vk_p_w0p42_l15) v(f_p_w1_l0p15) i(Vk_p_w1_l0p15) v(f_p_w1_l0p5) i(Vk_p_w1_l0p5) v(f_p_w1_l1) i(Vk_p_w1_l1) v(f_p_w1_l2) i(Vk_p_w1_l2) v(f_p_w1_l4) i(Vk_p_w1_l4) v(f_p_w1_l8) i(Vk_p_w1_l8) v(f_p_w1_l15) i(Vk_p_w1_l15) v(f_p_w4_l0p15) i(Vk_p_w4_l0p15) v(f_p_w4_l0p5) i(Vk_p_w4_l0p5) v(f_p_w4_l1) i(Vk_p_w4_l1) v(f_p_w4_l2) i(Vk_p_w4_l2) v(f_p_w4_l4) i(Vk_p_w4_l4) v(f_p_w4_l8) i(Vk_p_w4_l8) v(f_p_w4_l15) i(Vk_p_w4_l15) v(f_p_w0p42_l0p15_k2) i(Vk_p_w0p42_l0p15_k2) v(f_p_w0p42_l0p15_k4) i(Vk_p_w0p42_l0p15_k4) v(f_p_w0p42_l0p15_k8) i(Vk_p_w0p42_l0p15_k8) v(f_p_w0p42_l0p15_k16) i(Vk_p_w0p42_l0p15_k16) v(f_p_w0p42_l0p15_k32) i(Vk_p_w0p42_l0p15_k32) v(f_p_drawn) i(Vk_p_drawn)
.endc
.end
