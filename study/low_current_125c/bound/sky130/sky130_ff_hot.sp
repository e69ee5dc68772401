* sky130 bound, corner ff_hot, 1.95 V, 125 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ff
.include benches_off.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=125
alter vdd dc=1.95
alter vhalf dc=0.975
op
wrdata work/sky130_ff_hot_op_0.txt v(a1_n_w0p42_l0p15) v(c_n_w0p42_l0p15) i(V1_n_w0p42_l0p15) i(V2_n_w0p42_l0p15) i(V3_n_w0p42_l0p15) i(V4_n_w0p42_l0p15) i(Vx_n_w0p42_l0p15) v(a1_n_w0p42_l0p5) v(c_n_w0p42_l0p5) i(V1_n_w0p42_l0p5) i(V2_n_w0p42_l0p5) i(V3_n_w0p42_l0p5) i(V4_n_w0p42_l0p5) i(Vx_n_w0p42_l0p5) v(a1_n_w0p42_l1) v(c_n_w0p42_l1) i(V1_n_w0p42_l1) i(V2_n_w0p42_l1) i(V3_n_w0p42_l1) i(V4_n_w0p42_l1) i(Vx_n_w0p42_l1) v(a1_n_w0p42_l2) v(c_n_w0p42_l2) i(V1_n_w0p42_l2) i(V2_n_w0p42_l2) i(V3_n_w0p42_l2) i(V4_n_w0p42_l2) i(Vx_n_w0p42_l2) v(a1_n_w0p42_l4) v(c_n_w0p42_l4) i(V1_n_w0p42_l4) i(V2_n_w0p42_l4) i(V3_n_w0p42_l4) i(V4_n_w0p42_l4) i(Vx_n_w0p42_l4) v(a1_n_w0p42_l8) v(c_n_w0p42_l8) i(V1_n_w0p42_l8) i(V2_n_w0p42_l8) i(V3_n_w0p42_l8) i(V4_n_w0p42_l8) i(Vx_n_w0p42_l8) v(a1_n_w0p42_l15) v(c_n_w0p42_l15) i(V1_n_w0p42_l15) i(V2_n_w0p42_l15) i(V3_n_w0p42_l15) i(V4_n_w0p42_l15) i(Vx_n_w0p42_l15) v(a1_n_w1_l0p15) v(c_n_w1_l0p15) i(V1_n_w1_l0p15) i(V2_n_w1_l0p15) i(V3_n_w1_l0p15) i(V4_n_w1_l0p15) i(Vx_n_w1_l0p15) v(a1_n_w1_l0p5) v(c_n_w1_l0p5) i(V1_n_w1_l0p5) i(V2_n_w1_l0p5)
wrdata work/sky130_ff_hot_op_1.txt i(V3_n_w1_l0p5) i(V4_n_w1_l0p5) i(Vx_n_w1_l0p5) v(a1_n_w1_l1) v(c_n_w1_l1) i(V1_n_w1_l1) i(V2_n_w1_l1) i(V3_n_w1_l1) i(V4_n_w1_l1) i(Vx_n_w1_l1) v(a1_n_w1_l2) v(c_n_w1_l2) i(V1_n_w1_l2) i(V2_n_w1_l2) i(V3_n_w1_l2) i(V4_n_w1_l2) i(Vx_n_w1_l2) v(a1_n_w1_l4) v(c_n_w1_l4) i(V1_n_w1_l4) i(V2_n_w1_l4) i(V3_n_w1_l4) i(V4_n_w1_l4) i(Vx_n_w1_l4) v(a1_n_w1_l8) v(c_n_w1_l8) i(V1_n_w1_l8) i(V2_n_w1_l8) i(V3_n_w1_l8) i(V4_n_w1_l8) i(Vx_n_w1_l8) v(a1_n_w1_l15) v(c_n_w1_l15) i(V1_n_w1_l15) i(V2_n_w1_l15) i(V3_n_w1_l15) i(V4_n_w1_l15) i(Vx_n_w1_l15) v(a1_n_w4_l0p15) v(c_n_w4_l0p15) i(V1_n_w4_l0p15) i(V2_n_w4_l0p15) i(V3_n_w4_l0p15) i(V4_n_w4_l0p15) i(Vx_n_w4_l0p15) v(a1_n_w4_l0p5) v(c_n_w4_l0p5) i(V1_n_w4_l0p5) i(V2_n_w4_l0p5) i(V3_n_w4_l0p5) i(V4_n_w4_l0p5) i(Vx_n_w4_l0p5) v(a1_n_w4_l1) v(c_n_w4_l1) i(V1_n_w4_l1) i(V2_n_w4_l1) i(V3_n_w4_l1) i(V4_n_w4_l1) i(Vx_n_w4_l1) v(a1_n_w4_l2)
wrdata work/sky130_ff_hot_op_2.txt v(c_n_w4_l2) i(V1_n_w4_l2) i(V2_n_w4_l2) i(V3_n_w4_l2) i(V4_n_w4_l2) i(Vx_n_w4_l2) v(a1_n_w4_l4) v(c_n_w4_l4) i(V1_n_w4_l4) i(V2_n_w4_l4) i(V3_n_w4_l4) i(V4_n_w4_l4) i(Vx_n_w4_l4) v(a1_n_w4_l8) v(c_n_w4_l8) i(V1_n_w4_l8) i(V2_n_w4_l8) i(V3_n_w4_l8) i(V4_n_w4_l8) i(Vx_n_w4_l8) v(a1_n_w4_l15) v(c_n_w4_l15) i(V1_n_w4_l15) i(V2_n_w4_l15) i(V3_n_w4_l15) i(V4_n_w4_l15) i(Vx_n_w4_l15) v(a1_n_w0p42_l0p15_k2) v(c_n_w0p42_l0p15_k2) i(V1_n_w0p42_l0p15_k2) i(V2_n_w0p42_l0p15_k2) i(V3_n_w0p42_l0p15_k2) i(V4_n_w0p42_l0p15_k2) i(Vx_n_w0p42_l0p15_k2) v(a1_n_w0p42_l0p15_k4) v(c_n_w0p42_l0p15_k4) i(V1_n_w0p42_l0p15_k4) i(V2_n_w0p42_l0p15_k4) i(V3_n_w0p42_l0p15_k4) i(V4_n_w0p42_l0p15_k4) i(Vx_n_w0p42_l0p15_k4) v(a1_n_w0p42_l0p15_k8) v(c_n_w0p42_l0p15_k8) i(V1_n_w0p42_l0p15_k8) i(V2_n_w0p42_l0p15_k8) i(V3_n_w0p42_l0p15_k8) i(V4_n_w0p42_l0p15_k8) i(Vx_n_w0p42_l0p15_k8) v(a1_n_w0p42_l0p15_k16) v(c_n_w0p42_l0p15_k16) i(V1_n_w0p42_l0p15_k16) i(V2_n_w0p42_l0p15_k16) i(V3_n_w0p42_l0p15_k16) i(V4_n_w0p42_l0p15_k16) i(Vx_n_w0p42_l0p15_k16) v(a1_n_w0p42_l0p15_k32) v(c_n_w0p42_l0p15_k32) i(V1_n_w0p42_l0p15_k32) i(V2_n_w0p42_l0p15_k32) i(V3_n_w0p42_l0p15_k32)
wrdata work/sky130_ff_hot_op_3.txt i(V4_n_w0p42_l0p15_k32) i(Vx_n_w0p42_l0p15_k32) v(a1_n_drawn) v(c_n_drawn) i(V1_n_drawn) i(V2_n_drawn) i(V3_n_drawn) i(V4_n_drawn) i(Vx_n_drawn) v(a1_p_w0p42_l0p15) v(c_p_w0p42_l0p15) i(V1_p_w0p42_l0p15) i(V2_p_w0p42_l0p15) i(V3_p_w0p42_l0p15) i(V4_p_w0p42_l0p15) i(Vx_p_w0p42_l0p15) v(a1_p_w0p42_l0p5) v(c_p_w0p42_l0p5) i(V1_p_w0p42_l0p5) i(V2_p_w0p42_l0p5) i(V3_p_w0p42_l0p5) i(V4_p_w0p42_l0p5) i(Vx_p_w0p42_l0p5) v(a1_p_w0p42_l1) v(c_p_w0p42_l1) i(V1_p_w0p42_l1) i(V2_p_w0p42_l1) i(V3_p_w0p42_l1) i(V4_p_w0p42_l1) i(Vx_p_w0p42_l1) v(a1_p_w0p42_l2) v(c_p_w0p42_l2) i(V1_p_w0p42_l2) i(V2_p_w0p42_l2) i(V3_p_w0p42_l2) i(V4_p_w0p42_l2) i(Vx_p_w0p42_l2) v(a1_p_w0p42_l4) v(c_p_w0p42_l4) i(V1_p_w0p42_l4) i(V2_p_w0p42_l4) i(V3_p_w0p42_l4) i(V4_p_w0p42_l4) i(Vx_p_w0p42_l4) v(a1_p_w0p42_l8) v(c_p_w0p42_l8) i(V1_p_w0p42_l8) i(V2_p_w0p42_l8) i(V3_p_w0p42_l8) i(V4_p_w0p42_l8) i(Vx_p_w0p42_l8) v(a1_p_w0p42_l15) v(c_p_w0p42_l15) i(V1_p_w0p42_l15) i(V2_p_w0p42_l15) i(V3_p_w0p42_l15) i(V4_p_w0p42_l15) i(Vx_p_w0p42_l15) v(a1_p_w1_l0p15) v(c_p_w1_l0p15)
wrdata work/sky130_ff_hot_op_4.txt i(V1_p_w1_l0p15) i(V2_p_w1_l0p15) i(V3_p_w1_l0p15) i(V4_p_w1_l0p15) i(Vx_p_w1_l0p15) v(a1_p_w1_l0p5) v(c_p_w1_l0p5) i(V1_p_w1_l0p5) i(V2_p_w1_l0p5) i(V3_p_w1_l0p5) i(V4_p_w1_l0p5) i(Vx_p_w1_l0p5) v(a1_p_w1_l1) v(c_p_w1_l1) i(V1_p_w1_l1) i(V2_p_w1_l1) i(V3_p_w1_l1) i(V4_p_w1_l1) i(Vx_p_w1_l1) v(a1_p_w1_l2) v(c_p_w1_l2) i(V1_p_w1_l2) i(V2_p_w1_l2) i(V3_p_w1_l2) i(V4_p_w1_l2) i(Vx_p_w1_l2) v(a1_p_w1_l4) v(c_p_w1_l4) i(V1_p_w1_l4) i(V2_p_w1_l4) i(V3_p_w1_l4) i(V4_p_w1_l4) i(Vx_p_w1_l4) v(a1_p_w1_l8) v(c_p_w1_l8) i(V1_p_w1_l8) i(V2_p_w1_l8) i(V3_p_w1_l8) i(V4_p_w1_l8) i(Vx_p_w1_l8) v(a1_p_w1_l15) v(c_p_w1_l15) i(V1_p_w1_l15) i(V2_p_w1_l15) i(V3_p_w1_l15) i(V4_p_w1_l15) i(Vx_p_w1_l15) v(a1_p_w4_l0p15) v(c_p_w4_l0p15) i(V1_p_w4_l0p15) i(V2_p_w4_l0p15) i(V3_p_w4_l0p15) i(V4_p_w4_l0p15) i(Vx_p_w4_l0p15) v(a1_p_w4_l0p5) v(c_p_w4_l0p5) i(V1_p_w4_l0p5) i(V2_p_w4_l0p5) i(V3_p_w4_l0p5) i(V4_p_w4_l0p5)
wrdata work/sky130_ff_hot_op_5.txt i(Vx_p_w4_l0p5) v(a1_p_w4_l1) v(c_p_w4_l1) i(V1_p_w4_l1) i(V2_p_w4_l1) i(V3_p_w4_l1) i(V4_p_w4_l1) i(Vx_p_w4_l1) v(a1_p_w4_l2) v(c_p_w4_l2) i(V1_p_w4_l2) i(V2_p_w4_l2) i(V3_p_w4_l2) i(V4_p_w4_l2) i(Vx_p_w4_l2) v(a1_p_w4_l4) v(c_p_w4_l4) i(V1_p_w4_l4) i(V2_p_w4_l4) i(V3_p_w4_l4) i(V4_p_w4_l4) i(Vx_p_w4_l4) v(a1_p_w4_l8) v(c_p_w4_l8) i(V1_p_w4_l8) i(V2_p_w4_l8) i(V3_p_w4_l8) i(V4_p_w4_l8) i(Vx_p_w4_l8) v(a1_p_w4_l15) v(c_p_w4_l15) i(V1_p_w4_l15) i(V2_p_w4_l15) i(V3_p_w4_l15) i(V4_p_w4_l15) i(Vx_p_w4_l15) v(a1_p_w0p42_l0p15_k2) v(c_p_w0p42_l0p15_k2) i(V1_p_w0p42_l0p15_k2) i(V2_p_w0p42_l0p15_k2) i(V3_p_w0p42_l0p15_k2) i(V4_p_w0p42_l0p15_k2) i(Vx_p_w0p42_l0p15_k2) v(a1_p_w0p42_l0p15_k4) v(c_p_w0p42_l0p15_k4) i(V1_p_w0p42_l0p15_k4) i(V2_p_w0p42_l0p15_k4) i(V3_p_w0p42_l0p15_k4) i(V4_p_w0p42_l0p15_k4) i(Vx_p_w0p42_l0p15_k4) v(a1_p_w0p42_l0p15_k8) v(c_p_w0p42_l0p15_k8) i(V1_p_w0p42_l0p15_k8) i(V2_p_w0p42_l0p15_k8) i(V3_p_w0p42_l0p15_k8) i(V4_p_w0p42_l0p15_k8) i(Vx_p_w0p42_l0p15_k8) v(a1_p_w0p42_l0p15_k16) v(c_p_w0p42_l0p15_k16) i(V1_p_w0p42_l0p15_k16)
wrdata work/sky130_ff_hot_op_6.txt i(V2_p_w0p42_l0p15_k16) i(V3_p_w0p42_l0p15_k16) i(V4_p_w0p42_l0p15_k16) i(Vx_p_w0p42_l0p15_k16) v(a1_p_w0p42_l0p15_k32) v(c_p_w0p42_l0p15_k32) i(V1_p_w0p42_l0p15_k32) i(V2_p_w0p42_l0p15_k32) i(V3_p_w0p42_l0p15_k32) i(V4_p_w0p42_l0p15_k32) i(Vx_p_w0p42_l0p15_k32) v(a1_p_drawn) v(c_p_drawn) i(V1_p_drawn) i(V2_p_drawn) i(V3_p_drawn) i(V4_p_drawn) i(Vx_p_drawn)
.endc
.end
