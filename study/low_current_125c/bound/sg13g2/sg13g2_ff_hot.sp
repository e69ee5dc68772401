* sg13g2 bound, corner ff_hot, 1.32 V, 125 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include benches_off.spice
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=125
alter vdd dc=1.32
alter vhalf dc=0.66
op
wrdata work/sg13g2_ff_hot_op_0.txt v(a1_n_w0p15_l0p13) v(c_n_w0p15_l0p13) i(V1_n_w0p15_l0p13) i(V2_n_w0p15_l0p13) i(V3_n_w0p15_l0p13) i(V4_n_w0p15_l0p13) i(Vx_n_w0p15_l0p13) v(a1_n_w0p15_l0p5) v(c_n_w0p15_l0p5) i(V1_n_w0p15_l0p5) i(V2_n_w0p15_l0p5) i(V3_n_w0p15_l0p5) i(V4_n_w0p15_l0p5) i(Vx_n_w0p15_l0p5) v(a1_n_w0p15_l1) v(c_n_w0p15_l1) i(V1_n_w0p15_l1) i(V2_n_w0p15_l1) i(V3_n_w0p15_l1) i(V4_n_w0p15_l1) i(Vx_n_w0p15_l1) v(a1_n_w0p15_l2) v(c_n_w0p15_l2) i(V1_n_w0p15_l2) i(V2_n_w0p15_l2) i(V3_n_w0p15_l2) i(V4_n_w0p15_l2) i(Vx_n_w0p15_l2) v(a1_n_w0p15_l5) v(c_n_w0p15_l5) i(V1_n_w0p15_l5) i(V2_n_w0p15_l5) i(V3_n_w0p15_l5) i(V4_n_w0p15_l5) i(Vx_n_w0p15_l5) v(a1_n_w0p15_l10) v(c_n_w0p15_l10) i(V1_n_w0p15_l10) i(V2_n_w0p15_l10) i(V3_n_w0p15_l10) i(V4_n_w0p15_l10) i(Vx_n_w0p15_l10) v(a1_n_w0p15_l20) v(c_n_w0p15_l20) i(V1_n_w0p15_l20) i(V2_n_w0p15_l20) i(V3_n_w0p15_l20) i(V4_n_w0p15_l20) i(Vx_n_w0p15_l20) v(a1_n_w0p3_l0p13) v(c_n_w0p3_l0p13) i(V1_n_w0p3_l0p13) i(V2_n_w0p3_l0p13) i(V3_n_w0p3_l0p13) i(V4_n_w0p3_l0p13) i(Vx_n_w0p3_l0p13) v(a1_n_w0p3_l0p5) v(c_n_w0p3_l0p5) i(V1_n_w0p3_l0p5) i(V2_n_w0p3_l0p5)
wrdata work/sg13g2_ff_hot_op_1.txt i(V3_n_w0p3_l0p5) i(V4_n_w0p3_l0p5) i(Vx_n_w0p3_l0p5) v(a1_n_w0p3_l1) v(c_n_w0p3_l1) i(V1_n_w0p3_l1) i(V2_n_w0p3_l1) i(V3_n_w0p3_l1) i(V4_n_w0p3_l1) i(Vx_n_w0p3_l1) v(a1_n_w0p3_l2) v(c_n_w0p3_l2) i(V1_n_w0p3_l2) i(V2_n_w0p3_l2) i(V3_n_w0p3_l2) i(V4_n_w0p3_l2) i(Vx_n_w0p3_l2) v(a1_n_w0p3_l5) v(c_n_w0p3_l5) i(V1_n_w0p3_l5) i(V2_n_w0p3_l5) i(V3_n_w0p3_l5) i(V4_n_w0p3_l5) i(Vx_n_w0p3_l5) v(a1_n_w0p3_l10) v(c_n_w0p3_l10) i(V1_n_w0p3_l10) i(V2_n_w0p3_l10) i(V3_n_w0p3_l10) i(V4_n_w0p3_l10) i(Vx_n_w0p3_l10) v(a1_n_w0p3_l20) v(c_n_w0p3_l20) i(V1_n_w0p3_l20) i(V2_n_w0p3_l20) i(V3_n_w0p3_l20) i(V4_n_w0p3_l20) i(Vx_n_w0p3_l20) v(a1_n_w0p5_l0p13) v(c_n_w0p5_l0p13) i(V1_n_w0p5_l0p13) i(V2_n_w0p5_l0p13) i(V3_n_w0p5_l0p13) i(V4_n_w0p5_l0p13) i(Vx_n_w0p5_l0p13) v(a1_n_w0p5_l0p5) v(c_n_w0p5_l0p5) i(V1_n_w0p5_l0p5) i(V2_n_w0p5_l0p5) i(V3_n_w0p5_l0p5) i(V4_n_w0p5_l0p5) i(Vx_n_w0p5_l0p5) v(a1_n_w0p5_l1) v(c_n_w0p5_l1) i(V1_n_w0p5_l1) i(V2_n_w0p5_l1) i(V3_n_w0p5_l1) i(V4_n_w0p5_l1) i(Vx_n_w0p5_l1) v(a1_n_w0p5_l2)
wrdata work/sg13g2_ff_hot_op_2.txt v(c_n_w0p5_l2) i(V1_n_w0p5_l2) i(V2_n_w0p5_l2) i(V3_n_w0p5_l2) i(V4_n_w0p5_l2) i(Vx_n_w0p5_l2) v(a1_n_w0p5_l5) v(c_n_w0p5_l5) i(V1_n_w0p5_l5) i(V2_n_w0p5_l5) i(V3_n_w0p5_l5) i(V4_n_w0p5_l5) i(Vx_n_w0p5_l5) v(a1_n_w0p5_l10) v(c_n_w0p5_l10) i(V1_n_w0p5_l10) i(V2_n_w0p5_l10) i(V3_n_w0p5_l10) i(V4_n_w0p5_l10) i(Vx_n_w0p5_l10) v(a1_n_w0p5_l20) v(c_n_w0p5_l20) i(V1_n_w0p5_l20) i(V2_n_w0p5_l20) i(V3_n_w0p5_l20) i(V4_n_w0p5_l20) i(Vx_n_w0p5_l20) v(a1_n_w1_l0p13) v(c_n_w1_l0p13) i(V1_n_w1_l0p13) i(V2_n_w1_l0p13) i(V3_n_w1_l0p13) i(V4_n_w1_l0p13) i(Vx_n_w1_l0p13) v(a1_n_w1_l0p5) v(c_n_w1_l0p5) i(V1_n_w1_l0p5) i(V2_n_w1_l0p5) i(V3_n_w1_l0p5) i(V4_n_w1_l0p5) i(Vx_n_w1_l0p5) v(a1_n_w1_l1) v(c_n_w1_l1) i(V1_n_w1_l1) i(V2_n_w1_l1) i(V3_n_w1_l1) i(V4_n_w1_l1) i(Vx_n_w1_l1) v(a1_n_w1_l2) v(c_n_w1_l2) i(V1_n_w1_l2) i(V2_n_w1_l2) i(V3_n_w1_l2) i(V4_n_w1_l2) i(Vx_n_w1_l2) v(a1_n_w1_l5) v(c_n_w1_l5) i(V1_n_w1_l5) i(V2_n_w1_l5) i(V3_n_w1_l5)
wrdata work/sg13g2_ff_hot_op_3.txt i(V4_n_w1_l5) i(Vx_n_w1_l5) v(a1_n_w1_l10) v(c_n_w1_l10) i(V1_n_w1_l10) i(V2_n_w1_l10) i(V3_n_w1_l10) i(V4_n_w1_l10) i(Vx_n_w1_l10) v(a1_n_w1_l20) v(c_n_w1_l20) i(V1_n_w1_l20) i(V2_n_w1_l20) i(V3_n_w1_l20) i(V4_n_w1_l20) i(Vx_n_w1_l20) v(a1_n_w2_l0p13) v(c_n_w2_l0p13) i(V1_n_w2_l0p13) i(V2_n_w2_l0p13) i(V3_n_w2_l0p13) i(V4_n_w2_l0p13) i(Vx_n_w2_l0p13) v(a1_n_w2_l0p5) v(c_n_w2_l0p5) i(V1_n_w2_l0p5) i(V2_n_w2_l0p5) i(V3_n_w2_l0p5) i(V4_n_w2_l0p5) i(Vx_n_w2_l0p5) v(a1_n_w2_l1) v(c_n_w2_l1) i(V1_n_w2_l1) i(V2_n_w2_l1) i(V3_n_w2_l1) i(V4_n_w2_l1) i(Vx_n_w2_l1) v(a1_n_w2_l2) v(c_n_w2_l2) i(V1_n_w2_l2) i(V2_n_w2_l2) i(V3_n_w2_l2) i(V4_n_w2_l2) i(Vx_n_w2_l2) v(a1_n_w2_l5) v(c_n_w2_l5) i(V1_n_w2_l5) i(V2_n_w2_l5) i(V3_n_w2_l5) i(V4_n_w2_l5) i(Vx_n_w2_l5) v(a1_n_w2_l10) v(c_n_w2_l10) i(V1_n_w2_l10) i(V2_n_w2_l10) i(V3_n_w2_l10) i(V4_n_w2_l10) i(Vx_n_w2_l10) v(a1_n_w2_l20) v(c_n_w2_l20)
wrdata work/sg13g2_ff_hot_op_4.txt i(V1_n_w2_l20) i(V2_n_w2_l20) i(V3_n_w2_l20) i(V4_n_w2_l20) i(Vx_n_w2_l20) v(a1_n_w4_l0p13) v(c_n_w4_l0p13) i(V1_n_w4_l0p13) i(V2_n_w4_l0p13) i(V3_n_w4_l0p13) i(V4_n_w4_l0p13) i(Vx_n_w4_l0p13) v(a1_n_w4_l0p5) v(c_n_w4_l0p5) i(V1_n_w4_l0p5) i(V2_n_w4_l0p5) i(V3_n_w4_l0p5) i(V4_n_w4_l0p5) i(Vx_n_w4_l0p5) v(a1_n_w4_l1) v(c_n_w4_l1) i(V1_n_w4_l1) i(V2_n_w4_l1) i(V3_n_w4_l1) i(V4_n_w4_l1) i(Vx_n_w4_l1) v(a1_n_w4_l2) v(c_n_w4_l2) i(V1_n_w4_l2) i(V2_n_w4_l2) i(V3_n_w4_l2) i(V4_n_w4_l2) i(Vx_n_w4_l2) v(a1_n_w4_l5) v(c_n_w4_l5) i(V1_n_w4_l5) i(V2_n_w4_l5) i(V3_n_w4_l5) i(V4_n_w4_l5) i(Vx_n_w4_l5) v(a1_n_w4_l10) v(c_n_w4_l10) i(V1_n_w4_l10) i(V2_n_w4_l10) i(V3_n_w4_l10) i(V4_n_w4_l10) i(Vx_n_w4_l10) v(a1_n_w4_l20) v(c_n_w4_l20) i(V1_n_w4_l20) i(V2_n_w4_l20) i(V3_n_w4_l20) i(V4_n_w4_l20) i(Vx_n_w4_l20) v(a1_n_w0p15_l0p13_k2) v(c_n_w0p15_l0p13_k2) i(V1_n_w0p15_l0p13_k2) i(V2_n_w0p15_l0p13_k2) i(V3_n_w0p15_l0p13_k2) i(V4_n_w0p15_l0p13_k2)
wrdata work/sg13g2_ff_hot_op_5.txt i(Vx_n_w0p15_l0p13_k2) v(a1_n_w0p15_l0p13_k4) v(c_n_w0p15_l0p13_k4) i(V1_n_w0p15_l0p13_k4) i(V2_n_w0p15_l0p13_k4) i(V3_n_w0p15_l0p13_k4) i(V4_n_w0p15_l0p13_k4) i(Vx_n_w0p15_l0p13_k4) v(a1_n_w0p15_l0p13_k8) v(c_n_w0p15_l0p13_k8) i(V1_n_w0p15_l0p13_k8) i(V2_n_w0p15_l0p13_k8) i(V3_n_w0p15_l0p13_k8) i(V4_n_w0p15_l0p13_k8) i(Vx_n_w0p15_l0p13_k8) v(a1_n_w0p15_l0p13_k16) v(c_n_w0p15_l0p13_k16) i(V1_n_w0p15_l0p13_k16) i(V2_n_w0p15_l0p13_k16) i(V3_n_w0p15_l0p13_k16) i(V4_n_w0p15_l0p13_k16) i(Vx_n_w0p15_l0p13_k16) v(a1_n_w0p15_l0p13_k32) v(c_n_w0p15_l0p13_k32) i(V1_n_w0p15_l0p13_k32) i(V2_n_w0p15_l0p13_k32) i(V3_n_w0p15_l0p13_k32) i(V4_n_w0p15_l0p13_k32) i(Vx_n_w0p15_l0p13_k32) v(a1_n_w0p3_l0p13_k2) v(c_n_w0p3_l0p13_k2) i(V1_n_w0p3_l0p13_k2) i(V2_n_w0p3_l0p13_k2) i(V3_n_w0p3_l0p13_k2) i(V4_n_w0p3_l0p13_k2) i(Vx_n_w0p3_l0p13_k2) v(a1_n_w0p3_l0p13_k4) v(c_n_w0p3_l0p13_k4) i(V1_n_w0p3_l0p13_k4) i(V2_n_w0p3_l0p13_k4) i(V3_n_w0p3_l0p13_k4) i(V4_n_w0p3_l0p13_k4) i(Vx_n_w0p3_l0p13_k4) v(a1_n_w0p3_l0p13_k8) v(c_n_w0p3_l0p13_k8) i(V1_n_w0p3_l0p13_k8) i(V2_n_w0p3_l0p13_k8) i(V3_n_w0p3_l0p13_k8) i(V4_n_w0p3_l0p13_k8) i(Vx_n_w0p3_l0p13_k8) v(a1_n_w0p3_l0p13_k16) v(c_n_w0p3_l0p13_k16) i(V1_n_w0p3_l0p13_k16) i(V2_n_w0p3_l0p13_k16) i(V3_n_w0p3_l0p13_k16) i(V4_n_w0p3_l0p13_k16) i(Vx_n_w0p3_l0p13_k16) v(a1_n_w0p3_l0p13_k32) v(c_n_w0p3_l0p13_k32) i(V1_n_w0p3_l0p13_k32)
wrdata work/sg13g2_ff_hot_op_6.txt i(V2_n_w0p3_l0p13_k32) i(V3_n_w0p3_l0p13_k32) i(V4_n_w0p3_l0p13_k32) i(Vx_n_w0p3_l0p13_k32) v(a1_n_w0p5_l0p13_k2) v(c_n_w0p5_l0p13_k2) i(V1_n_w0p5_l0p13_k2) i(V2_n_w0p5_l0p13_k2) i(V3_n_w0p5_l0p13_k2) i(V4_n_w0p5_l0p13_k2) i(Vx_n_w0p5_l0p13_k2) v(a1_n_w0p5_l0p13_k4) v(c_n_w0p5_l0p13_k4) i(V1_n_w0p5_l0p13_k4) i(V2_n_w0p5_l0p13_k4) i(V3_n_w0p5_l0p13_k4) i(V4_n_w0p5_l0p13_k4) i(Vx_n_w0p5_l0p13_k4) v(a1_n_w0p5_l0p13_k8) v(c_n_w0p5_l0p13_k8) i(V1_n_w0p5_l0p13_k8) i(V2_n_w0p5_l0p13_k8) i(V3_n_w0p5_l0p13_k8) i(V4_n_w0p5_l0p13_k8) i(Vx_n_w0p5_l0p13_k8) v(a1_n_w0p5_l0p13_k16) v(c_n_w0p5_l0p13_k16) i(V1_n_w0p5_l0p13_k16) i(V2_n_w0p5_l0p13_k16) i(V3_n_w0p5_l0p13_k16) i(V4_n_w0p5_l0p13_k16) i(Vx_n_w0p5_l0p13_k16) v(a1_n_w0p5_l0p13_k32) v(c_n_w0p5_l0p13_k32) i(V1_n_w0p5_l0p13_k32) i(V2_n_w0p5_l0p13_k32) i(V3_n_w0p5_l0p13_k32) i(V4_n_w0p5_l0p13_k32) i(Vx_n_w0p5_l0p13_k32) v(a1_n_w1_l0p13_k2) v(c_n_w1_l0p13_k2) i(V1_n_w1_l0p13_k2) i(V2_n_w1_l0p13_k2) i(V3_n_w1_l0p13_k2) i(V4_n_w1_l0p13_k2) i(Vx_n_w1_l0p13_k2) v(a1_n_w1_l0p13_k4) v(c_n_w1_l0p13_k4) i(V1_n_w1_l0p13_k4) i(V2_n_w1_l0p13_k4) i(V3_n_w1_l0p13_k4) i(V4_n_w1_l0p13_k4) i(Vx_n_w1_l0p13_k4) v(a1_n_w1_l0p13_k8) v(c_n_w1_l0p13_k8) i(V1_n_w1_l0p13_k8) i(V2_n_w1_l0p13_k8) i(V3_n_w1_l0p13_k8) i(V4_n_w1_l0p13_k8) i(Vx_n_w1_l0p13_k8)
wrdata work/sg13g2_ff_hot_op_7.txt v(a1_n_w1_l0p13_k16) v(c_n_w1_l0p13_k16) i(V1_n_w1_l0p13_k16) i(V2_n_w1_l0p13_k16) i(V3_n_w1_l0p13_k16) i(V4_n_w1_l0p13_k16) i(Vx_n_w1_l0p13_k16) v(a1_n_w1_l0p13_k32) v(c_n_w1_l0p13_k32) i(V1_n_w1_l0p13_k32) i(V2_n_w1_l0p13_k32) i(V3_n_w1_l0p13_k32) i(V4_n_w1_l0p13_k32) i(Vx_n_w1_l0p13_k32) v(a1_n_w2_l0p13_k2) v(c_n_w2_l0p13_k2) i(V1_n_w2_l0p13_k2) i(V2_n_w2_l0p13_k2) i(V3_n_w2_l0p13_k2) i(V4_n_w2_l0p13_k2) i(Vx_n_w2_l0p13_k2) v(a1_n_w2_l0p13_k4) v(c_n_w2_l0p13_k4) i(V1_n_w2_l0p13_k4) i(V2_n_w2_l0p13_k4) i(V3_n_w2_l0p13_k4) i(V4_n_w2_l0p13_k4) i(Vx_n_w2_l0p13_k4) v(a1_n_w2_l0p13_k8) v(c_n_w2_l0p13_k8) i(V1_n_w2_l0p13_k8) i(V2_n_w2_l0p13_k8) i(V3_n_w2_l0p13_k8) i(V4_n_w2_l0p13_k8) i(Vx_n_w2_l0p13_k8) v(a1_n_w2_l0p13_k16) v(c_n_w2_l0p13_k16) i(V1_n_w2_l0p13_k16) i(V2_n_w2_l0p13_k16) i(V3_n_w2_l0p13_k16) i(V4_n_w2_l0p13_k16) i(Vx_n_w2_l0p13_k16) v(a1_n_w2_l0p13_k32) v(c_n_w2_l0p13_k32) i(V1_n_w2_l0p13_k32) i(V2_n_w2_l0p13_k32) i(V3_n_w2_l0p13_k32) i(V4_n_w2_l0p13_k32) i(Vx_n_w2_l0p13_k32) v(a1_n_w4_l0p13_k2) v(c_n_w4_l0p13_k2) i(V1_n_w4_l0p13_k2) i(V2_n_w4_l0p13_k2) i(V3_n_w4_l0p13_k2) i(V4_n_w4_l0p13_k2) i(Vx_n_w4_l0p13_k2) v(a1_n_w4_l0p13_k4) v(c_n_w4_l0p13_k4) i(V1_n_w4_l0p13_k4) i(V2_n_w4_l0p13_k4)
wrdata work/sg13g2_ff_hot_op_8.txt i(V3_n_w4_l0p13_k4) i(V4_n_w4_l0p13_k4) i(Vx_n_w4_l0p13_k4) v(a1_n_w4_l0p13_k8) v(c_n_w4_l0p13_k8) i(V1_n_w4_l0p13_k8) i(V2_n_w4_l0p13_k8) i(V3_n_w4_l0p13_k8) i(V4_n_w4_l0p13_k8) i(Vx_n_w4_l0p13_k8) v(a1_n_w4_l0p13_k16) v(c_n_w4_l0p13_k16) i(V1_n_w4_l0p13_k16) i(V2_n_w4_l0p13_k16) i(V3_n_w4_l0p13_k16) i(V4_n_w4_l0p13_k16) i(Vx_n_w4_l0p13_k16) v(a1_n_w4_l0p13_k32) v(c_n_w4_l0p13_k32) i(V1_n_w4_l0p13_k32) i(V2_n_w4_l0p13_k32) i(V3_n_w4_l0p13_k32) i(V4_n_w4_l0p13_k32) i(Vx_n_w4_l0p13_k32) v(a1_n_drawn) v(c_n_drawn) i(V1_n_drawn) i(V2_n_drawn) i(V3_n_drawn) i(V4_n_drawn) i(Vx_n_drawn) v(a1_p_w0p15_l0p13) v(c_p_w0p15_l0p13) i(V1_p_w0p15_l0p13) i(V2_p_w0p15_l0p13) i(V3_p_w0p15_l0p13) i(V4_p_w0p15_l0p13) i(Vx_p_w0p15_l0p13) v(a1_p_w0p15_l0p5) v(c_p_w0p15_l0p5) i(V1_p_w0p15_l0p5) i(V2_p_w0p15_l0p5) i(V3_p_w0p15_l0p5) i(V4_p_w0p15_l0p5) i(Vx_p_w0p15_l0p5) v(a1_p_w0p15_l1) v(c_p_w0p15_l1) i(V1_p_w0p15_l1) i(V2_p_w0p15_l1) i(V3_p_w0p15_l1) i(V4_p_w0p15_l1) i(Vx_p_w0p15_l1) v(a1_p_w0p15_l2) v(c_p_w0p15_l2) i(V1_p_w0p15_l2) i(V2_p_w0p15_l2) i(V3_p_w0p15_l2) i(V4_p_w0p15_l2) i(Vx_p_w0p15_l2) v(a1_p_w0p15_l4)
wrdata work/sg13g2_ff_hot_op_9.txt v(c_p_w0p15_l4) i(V1_p_w0p15_l4) i(V2_p_w0p15_l4) i(V3_p_w0p15_l4) i(V4_p_w0p15_l4) i(Vx_p_w0p15_l4) v(a1_p_w0p15_l8) v(c_p_w0p15_l8) i(V1_p_w0p15_l8) i(V2_p_w0p15_l8) i(V3_p_w0p15_l8) i(V4_p_w0p15_l8) i(Vx_p_w0p15_l8) v(a1_p_w0p15_l15) v(c_p_w0p15_l15) i(V1_p_w0p15_l15) i(V2_p_w0p15_l15) i(V3_p_w0p15_l15) i(V4_p_w0p15_l15) i(Vx_p_w0p15_l15) v(a1_p_w0p3_l0p13) v(c_p_w0p3_l0p13) i(V1_p_w0p3_l0p13) i(V2_p_w0p3_l0p13) i(V3_p_w0p3_l0p13) i(V4_p_w0p3_l0p13) i(Vx_p_w0p3_l0p13) v(a1_p_w0p3_l0p5) v(c_p_w0p3_l0p5) i(V1_p_w0p3_l0p5) i(V2_p_w0p3_l0p5) i(V3_p_w0p3_l0p5) i(V4_p_w0p3_l0p5) i(Vx_p_w0p3_l0p5) v(a1_p_w0p3_l1) v(c_p_w0p3_l1) i(V1_p_w0p3_l1) i(V2_p_w0p3_l1) i(V3_p_w0p3_l1) i(V4_p_w0p3_l1) i(Vx_p_w0p3_l1) v(a1_p_w0p3_l2) v(c_p_w0p3_l2) i(V1_p_w0p3_l2) i(V2_p_w0p3_l2) i(V3_p_w0p3_l2) i(V4_p_w0p3_l2) i(Vx_p_w0p3_l2) v(a1_p_w0p3_l4) v(c_p_w0p3_l4) i(V1_p_w0p3_l4) i(V2_p_w0p3_l4) i(V3_p_w0p3_l4) i(V4_p_w0p3_l4) i(Vx_p_w0p3_l4) v(a1_p_w0p3_l8) v(c_p_w0p3_l8) i(V1_p_w0p3_l8) i(V2_p_w0p3_l8) i(V3_p_w0p3_l8)
wrdata work/sg13g2_ff_hot_op_10.txt i(V4_p_w0p3_l8) i(Vx_p_w0p3_l8) v(a1_p_w0p3_l15) v(c_p_w0p3_l15) i(V1_p_w0p3_l15) i(V2_p_w0p3_l15) i(V3_p_w0p3_l15) i(V4_p_w0p3_l15) i(Vx_p_w0p3_l15) v(a1_p_w0p5_l0p13) v(c_p_w0p5_l0p13) i(V1_p_w0p5_l0p13) i(V2_p_w0p5_l0p13) i(V3_p_w0p5_l0p13) i(V4_p_w0p5_l0p13) i(Vx_p_w0p5_l0p13) v(a1_p_w0p5_l0p5) v(c_p_w0p5_l0p5) i(V1_p_w0p5_l0p5) i(V2_p_w0p5_l0p5) i(V3_p_w0p5_l0p5) i(V4_p_w0p5_l0p5) i(Vx_p_w0p5_l0p5) v(a1_p_w0p5_l1) v(c_p_w0p5_l1) i(V1_p_w0p5_l1) i(V2_p_w0p5_l1) i(V3_p_w0p5_l1) i(V4_p_w0p5_l1) i(Vx_p_w0p5_l1) v(a1_p_w0p5_l2) v(c_p_w0p5_l2) i(V1_p_w0p5_l2) i(V2_p_w0p5_l2) i(V3_p_w0p5_l2) i(V4_p_w0p5_l2) i(Vx_p_w0p5_l2) v(a1_p_w0p5_l4) v(c_p_w0p5_l4) i(V1_p_w0p5_l4) i(V2_p_w0p5_l4) i(V3_p_w0p5_l4) i(V4_p_w0p5_l4) i(Vx_p_w0p5_l4) v(a1_p_w0p5_l8) v(c_p_w0p5_l8) i(V1_p_w0p5_l8) i(V2_p_w0p5_l8) i(V3_p_w0p5_l8) i(V4_p_w0p5_l8) i(Vx_p_w0p5_l8) v(a1_p_w0p5_l15) v(c_p_w0p5_l15) i(V1_p_w0p5_l15) i(V2_p_w0p5_l15) i(V3_p_w0p5_l15) i(V4_p_w0p5_l15) i(Vx_p_w0p5_l15) v(a1_p_w1_l0p13) v(c_p_w1_l0p13)
wrdata work/sg13g2_ff_hot_op_11.txt i(V1_p_w1_l0p13) i(V2_p_w1_l0p13) i(V3_p_w1_l0p13) i(V4_p_w1_l0p13) i(Vx_p_w1_l0p13) v(a1_p_w1_l0p5) v(c_p_w1_l0p5) i(V1_p_w1_l0p5) i(V2_p_w1_l0p5) i(V3_p_w1_l0p5) i(V4_p_w1_l0p5) i(Vx_p_w1_l0p5) v(a1_p_w1_l1) v(c_p_w1_l1) i(V1_p_w1_l1) i(V2_p_w1_l1) i(V3_p_w1_l1) i(V4_p_w1_l1) i(Vx_p_w1_l1) v(a1_p_w1_l2) v(c_p_w1_l2) i(V1_p_w1_l2) i(V2_p_w1_l2) i(V3_p_w1_l2) i(V4_p_w1_l2) i(Vx_p_w1_l2) v(a1_p_w1_l4) v(c_p_w1_l4) i(V1_p_w1_l4) i(V2_p_w1_l4) i(V3_p_w1_l4) i(V4_p_w1_l4) i(Vx_p_w1_l4) v(a1_p_w1_l8) v(c_p_w1_l8) i(V1_p_w1_l8) i(V2_p_w1_l8) i(V3_p_w1_l8) i(V4_p_w1_l8) i(Vx_p_w1_l8) v(a1_p_w1_l15) v(c_p_w1_l15) i(V1_p_w1_l15) i(V2_p_w1_l15) i(V3_p_w1_l15) i(V4_p_w1_l15) i(Vx_p_w1_l15) v(a1_p_w2_l0p13) v(c_p_w2_l0p13) i(V1_p_w2_l0p13) i(V2_p_w2_l0p13) i(V3_p_w2_l0p13) i(V4_p_w2_l0p13) i(Vx_p_w2_l0p13) v(a1_p_w2_l0p5) v(c_p_w2_l0p5) i(V1_p_w2_l0p5) i(V2_p_w2_l0p5) i(V3_p_w2_l0p5) i(V4_p_w2_l0p5)
wrdata work/sg13g2_ff_hot_op_12.txt i(Vx_p_w2_l0p5) v(a1_p_w2_l1) v(c_p_w2_l1) i(V1_p_w2_l1) i(V2_p_w2_l1) i(V3_p_w2_l1) i(V4_p_w2_l1) i(Vx_p_w2_l1) v(a1_p_w2_l2) v(c_p_w2_l2) i(V1_p_w2_l2) i(V2_p_w2_l2) i(V3_p_w2_l2) i(V4_p_w2_l2) i(Vx_p_w2_l2) v(a1_p_w2_l4) v(c_p_w2_l4) i(V1_p_w2_l4) i(V2_p_w2_l4) i(V3_p_w2_l4) i(V4_p_w2_l4) i(Vx_p_w2_l4) v(a1_p_w2_l8) v(c_p_w2_l8) i(V1_p_w2_l8) i(V2_p_w2_l8) i(V3_p_w2_l8) i(V4_p_w2_l8) i(Vx_p_w2_l8) v(a1_p_w2_l15) v(c_p_w2_l15) i(V1_p_w2_l15) i(V2_p_w2_l15) i(V3_p_w2_l15) i(V4_p_w2_l15) i(Vx_p_w2_l15) v(a1_p_w4_l0p13) v(c_p_w4_l0p13) i(V1_p_w4_l0p13) i(V2_p_w4_l0p13) i(V3_p_w4_l0p13) i(V4_p_w4_l0p13) i(Vx_p_w4_l0p13) v(a1_p_w4_l0p5) v(c_p_w4_l0p5) i(V1_p_w4_l0p5) i(V2_p_w4_l0p5) i(V3_p_w4_l0p5) i(V4_p_w4_l0p5) i(Vx_p_w4_l0p5) v(a1_p_w4_l1) v(c_p_w4_l1) i(V1_p_w4_l1) i(V2_p_w4_l1) i(V3_p_w4_l1) i(V4_p_w4_l1) i(Vx_p_w4_l1) v(a1_p_w4_l2) v(c_p_w4_l2) i(V1_p_w4_l2)
wrdata work/sg13g2_ff_hot_op_13.txt i(V2_p_w4_l2) i(V3_p_w4_l2) i(V4_p_w4_l2) i(Vx_p_w4_l2) v(a1_p_w4_l4) v(c_p_w4_l4) i(V1_p_w4_l4) i(V2_p_w4_l4) i(V3_p_w4_l4) i(V4_p_w4_l4) i(Vx_p_w4_l4) v(a1_p_w4_l8) v(c_p_w4_l8) i(V1_p_w4_l8) i(V2_p_w4_l8) i(V3_p_w4_l8) i(V4_p_w4_l8) i(Vx_p_w4_l8) v(a1_p_w4_l15) v(c_p_w4_l15) i(V1_p_w4_l15) i(V2_p_w4_l15) i(V3_p_w4_l15) i(V4_p_w4_l15) i(Vx_p_w4_l15) v(a1_p_w0p15_l0p13_k2) v(c_p_w0p15_l0p13_k2) i(V1_p_w0p15_l0p13_k2) i(V2_p_w0p15_l0p13_k2) i(V3_p_w0p15_l0p13_k2) i(V4_p_w0p15_l0p13_k2) i(Vx_p_w0p15_l0p13_k2) v(a1_p_w0p15_l0p13_k4) v(c_p_w0p15_l0p13_k4) i(V1_p_w0p15_l0p13_k4) i(V2_p_w0p15_l0p13_k4) i(V3_p_w0p15_l0p13_k4) i(V4_p_w0p15_l0p13_k4) i(Vx_p_w0p15_l0p13_k4) v(a1_p_w0p15_l0p13_k8) v(c_p_w0p15_l0p13_k8) i(V1_p_w0p15_l0p13_k8) i(V2_p_w0p15_l0p13_k8) i(V3_p_w0p15_l0p13_k8) i(V4_p_w0p15_l0p13_k8) i(Vx_p_w0p15_l0p13_k8) v(a1_p_w0p15_l0p13_k16) v(c_p_w0p15_l0p13_k16) i(V1_p_w0p15_l0p13_k16) i(V2_p_w0p15_l0p13_k16) i(V3_p_w0p15_l0p13_k16) i(V4_p_w0p15_l0p13_k16) i(Vx_p_w0p15_l0p13_k16) v(a1_p_w0p15_l0p13_k32) v(c_p_w0p15_l0p13_k32) i(V1_p_w0p15_l0p13_k32) i(V2_p_w0p15_l0p13_k32) i(V3_p_w0p15_l0p13_k32) i(V4_p_w0p15_l0p13_k32) i(Vx_p_w0p15_l0p13_k32)
wrdata work/sg13g2_ff_hot_op_14.txt v(a1_p_w0p5_l0p13_k2) v(c_p_w0p5_l0p13_k2) i(V1_p_w0p5_l0p13_k2) i(V2_p_w0p5_l0p13_k2) i(V3_p_w0p5_l0p13_k2) i(V4_p_w0p5_l0p13_k2) i(Vx_p_w0p5_l0p13_k2) v(a1_p_w0p5_l0p13_k4) v(c_p_w0p5_l0p13_k4) i(V1_p_w0p5_l0p13_k4) i(V2_p_w0p5_l0p13_k4) i(V3_p_w0p5_l0p13_k4) i(V4_p_w0p5_l0p13_k4) i(Vx_p_w0p5_l0p13_k4) v(a1_p_w0p5_l0p13_k8) v(c_p_w0p5_l0p13_k8) i(V1_p_w0p5_l0p13_k8) i(V2_p_w0p5_l0p13_k8) i(V3_p_w0p5_l0p13_k8) i(V4_p_w0p5_l0p13_k8) i(Vx_p_w0p5_l0p13_k8) v(a1_p_w0p5_l0p13_k16) v(c_p_w0p5_l0p13_k16) i(V1_p_w0p5_l0p13_k16) i(V2_p_w0p5_l0p13_k16) i(V3_p_w0p5_l0p13_k16) i(V4_p_w0p5_l0p13_k16) i(Vx_p_w0p5_l0p13_k16) v(a1_p_w0p5_l0p13_k32) v(c_p_w0p5_l0p13_k32) i(V1_p_w0p5_l0p13_k32) i(V2_p_w0p5_l0p13_k32) i(V3_p_w0p5_l0p13_k32) i(V4_p_w0p5_l0p13_k32) i(Vx_p_w0p5_l0p13_k32) v(a1_p_w1_l0p13_k2) v(c_p_w1_l0p13_k2) i(V1_p_w1_l0p13_k2) i(V2_p_w1_l0p13_k2) i(V3_p_w1_l0p13_k2) i(V4_p_w1_l0p13_k2) i(Vx_p_w1_l0p13_k2) v(a1_p_w1_l0p13_k4) v(c_p_w1_l0p13_k4) i(V1_p_w1_l0p13_k4) i(V2_p_w1_l0p13_k4) i(V3_p_w1_l0p13_k4) i(V4_p_w1_l0p13_k4) i(Vx_p_w1_l0p13_k4) v(a1_p_w1_l0p13_k8) v(c_p_w1_l0p13_k8) i(V1_p_w1_l0p13_k8) i(V2_p_w1_l0p13_k8) i(V3_p_w1_l0p13_k8) i(V4_p_w1_l0p13_k8) i(Vx_p_w1_l0p13_k8) v(a1_p_w1_l0p13_k16) v(c_p_w1_l0p13_k16) i(V1_p_w1_l0p13_k16) i(V2_p_w1_l0p13_k16)
wrdata work/sg13g2_ff_hot_op_15.txt i(V3_p_w1_l0p13_k16) i(V4_p_w1_l0p13_k16) i(Vx_p_w1_l0p13_k16) v(a1_p_w1_l0p13_k32) v(c_p_w1_l0p13_k32) i(V1_p_w1_l0p13_k32) i(V2_p_w1_l0p13_k32) i(V3_p_w1_l0p13_k32) i(V4_p_w1_l0p13_k32) i(Vx_p_w1_l0p13_k32) v(a1_p_drawn) v(c_p_drawn) i(V1_p_drawn) i(V2_p_drawn) i(V3_p_drawn) i(V4_p_drawn) i(Vx_p_drawn)
.endc
.end
