* written by write_decks.py; edit that script, not this file
.include units.spice
Vdd vdd 0 1
Vsw swn 0 0
Bswp swp 0 V=v(vdd)-v(swn)
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu

If_n_w0p15_l0p13 vdd f_n_w0p15_l0p13 2.41e-06
Xf_n_w0p15_l0p13 f_n_w0p15_l0p13 k_n_w0p15_l0p13 vdd 0 m1_n_w0p15_l0p13
Vk_n_w0p15_l0p13 swn k_n_w0p15_l0p13 0
If_n_w0p15_l0p5 vdd f_n_w0p15_l0p5 2.41e-06
Xf_n_w0p15_l0p5 f_n_w0p15_l0p5 k_n_w0p15_l0p5 vdd 0 m1_n_w0p15_l0p5
Vk_n_w0p15_l0p5 swn k_n_w0p15_l0p5 0
If_n_w0p15_l1 vdd f_n_w0p15_l1 2.41e-06
Xf_n_w0p15_l1 f_n_w0p15_l1 k_n_w0p15_l1 vdd 0 m1_n_w0p15_l1
Vk_n_w0p15_l1 swn k_n_w0p15_l1 0
If_n_w0p15_l2 vdd f_n_w0p15_l2 2.41e-06
Xf_n_w0p15_l2 f_n_w0p15_l2 k_n_w0p15_l2 vdd 0 m1_n_w0p15_l2
Vk_n_w0p15_l2 swn k_n_w0p15_l2 0
If_n_w0p15_l5 vdd f_n_w0p15_l5 2.41e-06
Xf_n_w0p15_l5 f_n_w0p15_l5 k_n_w0p15_l5 vdd 0 m1_n_w0p15_l5
Vk_n_w0p15_l5 swn k_n_w0p15_l5 0
If_n_w0p15_l10 vdd f_n_w0p15_l10 2.41e-06
Xf_n_w0p15_l10 f_n_w0p15_l10 k_n_w0p15_l10 vdd 0 m1_n_w0p15_l10
Vk_n_w0p15_l10 swn k_n_w0p15_l10 0
If_n_w0p15_l20 vdd f_n_w0p15_l20 2.41e-06
Xf_n_w0p15_l20 f_n_w0p15_l20 k_n_w0p15_l20 vdd 0 m1_n_w0p15_l20
Vk_n_w0p15_l20 swn k_n_w0p15_l20 0
If_n_w0p3_l0p13 vdd f_n_w0p3_l0p13 2.41e-06
Xf_n_w0p3_l0p13 f_n_w0p3_l0p13 k_n_w0p3_l0p13 vdd 0 m1_n_w0p3_l0p13
Vk_n_w0p3_l0p13 swn k_n_w0p3_l0p13 0
If_n_w0p3_l0p5 vdd f_n_w0p3_l0p5 2.41e-06
Xf_n_w0p3_l0p5 f_n_w0p3_l0p5 k_n_w0p3_l0p5 vdd 0 m1_n_w0p3_l0p5
Vk_n_w0p3_l0p5 swn k_n_w0p3_l0p5 0
If_n_w0p3_l1 vdd f_n_w0p3_l1 2.41e-06
Xf_n_w0p3_l1 f_n_w0p3_l1 k_n_w0p3_l1 vdd 0 m1_n_w0p3_l1
Vk_n_w0p3_l1 swn k_n_w0p3_l1 0
If_n_w0p3_l2 vdd f_n_w0p3_l2 2.41e-06
Xf_n_w0p3_l2 f_n_w0p3_l2 k_n_w0p3_l2 vdd 0 m1_n_w0p3_l2
Vk_n_w0p3_l2 swn k_n_w0p3_l2 0
If_n_w0p3_l5 vdd f_n_w0p3_l5 2.41e-06
Xf_n_w0p3_l5 f_n_w0p3_l5 k_n_w0p3_l5 vdd 0 m1_n_w0p3_l5
Vk_n_w0p3_l5 swn k_n_w0p3_l5 0
If_n_w0p3_l10 vdd f_n_w0p3_l10 2.41e-06
Xf_n_w0p3_l10 f_n_w0p3_l10 k_n_w0p3_l10 vdd 0 m1_n_w0p3_l10
Vk_n_w0p3_l10 swn k_n_w0p3_l10 0
If_n_w0p3_l20 vdd f_n_w0p3_l20 2.41e-06
Xf_n_w0p3_l20 f_n_w0p3_l20 k_n_w0p3_l20 vdd 0 m1_n_w0p3_l20
Vk_n_w0p3_l20 swn k_n_w0p3_l20 0
If_n_w0p5_l0p13 vdd f_n_w0p5_l0p13 2.41e-06
Xf_n_w0p5_l0p13 f_n_w0p5_l0p13 k_n_w0p5_l0p13 vdd 0 m1_n_w0p5_l0p13
Vk_n_w0p5_l0p13 swn k_n_w0p5_l0p13 0
If_n_w0p5_l0p5 vdd f_n_w0p5_l0p5 2.41e-06
Xf_n_w0p5_l0p5 f_n_w0p5_l0p5 k_n_w0p5_l0p5 vdd 0 m1_n_w0p5_l0p5
Vk_n_w0p5_l0p5 swn k_n_w0p5_l0p5 0
If_n_w0p5_l1 vdd f_n_w0p5_l1 2.41e-06
Xf_n_w0p5_l1 f_n_w0p5_l1 k_n_w0p5_l1 vdd 0 m1_n_w0p5_l1
Vk_n_w0p5_l1 swn k_n_w0p5_l1 0
If_n_w0p5_l2 vdd f_n_w0p5_l2 2.41e-06
Xf_n_w0p5_l2 f_n_w0p5_l2 k_n_w0p5_l2 vdd 0 m1_n_w0p5_l2
Vk_n_w0p5_l2 swn k_n_w0p5_l2 0
If_n_w0p5_l5 vdd f_n_w0p5_l5 2.41e-06
Xf_n_w0p5_l5 f_n_w0p5_l5 k_n_w0p5_l5 vdd 0 m1_n_w0p5_l5
Vk_n_w0p5_l5 swn k_n_w0p5_l5 0
If_n_w0p5_l10 vdd f_n_w0p5_l10 2.41e-06
Xf_n_w0p5_l10 f_n_w0p5_l10 k_n_w0p5_l10 vdd 0 m1_n_w0p5_l10
Vk_n_w0p5_l10 swn k_n_w0p5_l10 0
If_n_w0p5_l20 vdd f_n_w0p5_l20 2.41e-06
Xf_n_w0p5_l20 f_n_w0p5_l20 k_n_w0p5_l20 vdd 0 m1_n_w0p5_l20
Vk_n_w0p5_l20 swn k_n_w0p5_l20 0
If_n_w1_l0p13 vdd f_n_w1_l0p13 2.41e-06
Xf_n_w1_l0p13 f_n_w1_l0p13 k_n_w1_l0p13 vdd 0 m1_n_w1_l0p13
Vk_n_w1_l0p13 swn k_n_w1_l0p13 0
If_n_w1_l0p5 vdd f_n_w1_l0p5 2.41e-06
Xf_n_w1_l0p5 f_n_w1_l0p5 k_n_w1_l0p5 vdd 0 m1_n_w1_l0p5
Vk_n_w1_l0p5 swn k_n_w1_l0p5 0
If_n_w1_l1 vdd f_n_w1_l1 2.41e-06
Xf_n_w1_l1 f_n_w1_l1 k_n_w1_l1 vdd 0 m1_n_w1_l1
Vk_n_w1_l1 swn k_n_w1_l1 0
If_n_w1_l2 vdd f_n_w1_l2 2.41e-06
Xf_n_w1_l2 f_n_w1_l2 k_n_w1_l2 vdd 0 m1_n_w1_l2
Vk_n_w1_l2 swn k_n_w1_l2 0
If_n_w1_l5 vdd f_n_w1_l5 2.41e-06
Xf_n_w1_l5 f_n_w1_l5 k_n_w1_l5 vdd 0 m1_n_w1_l5
Vk_n_w1_l5 swn k_n_w1_l5 0
If_n_w1_l10 vdd f_n_w1_l10 2.41e-06
Xf_n_w1_l10 f_n_w1_l10 k_n_w1_l10 vdd 0 m1_n_w1_l10
Vk_n_w1_l10 swn k_n_w1_l10 0
If_n_w1_l20 vdd f_n_w1_l20 2.41e-06
Xf_n_w1_l20 f_n_w1_l20 k_n_w1_l20 vdd 0 m1_n_w1_l20
Vk_n_w1_l20 swn k_n_w1_l20 0
If_n_w2_l0p13 vdd f_n_w2_l0p13 2.41e-06
Xf_n_w2_l0p13 f_n_w2_l0p13 k_n_w2_l0p13 vdd 0 m1_n_w2_l0p13
Vk_n_w2_l0p13 swn k_n_w2_l0p13 0
If_n_w2_l0p5 vdd f_n_w2_l0p5 2.41e-06
Xf_n_w2_l0p5 f_n_w2_l0p5 k_n_w2_l0p5 vdd 0 m1_n_w2_l0p5
Vk_n_w2_l0p5 swn k_n_w2_l0p5 0
If_n_w2_l1 vdd f_n_w2_l1 2.41e-06
Xf_n_w2_l1 f_n_w2_l1 k_n_w2_l1 vdd 0 m1_n_w2_l1
Vk_n_w2_l1 swn k_n_w2_l1 0
If_n_w2_l2 vdd f_n_w2_l2 2.41e-06
Xf_n_w2_l2 f_n_w2_l2 k_n_w2_l2 vdd 0 m1_n_w2_l2
Vk_n_w2_l2 swn k_n_w2_l2 0
If_n_w2_l5 vdd f_n_w2_l5 2.41e-06
Xf_n_w2_l5 f_n_w2_l5 k_n_w2_l5 vdd 0 m1_n_w2_l5
Vk_n_w2_l5 swn k_n_w2_l5 0
If_n_w2_l10 vdd f_n_w2_l10 2.41e-06
Xf_n_w2_l10 f_n_w2_l10 k_n_w2_l10 vdd 0 m1_n_w2_l10
Vk_n_w2_l10 swn k_n_w2_l10 0
If_n_w2_l20 vdd f_n_w2_l20 2.41e-06
Xf_n_w2_l20 f_n_w2_l20 k_n_w2_l20 vdd 0 m1_n_w2_l20
Vk_n_w2_l20 swn k_n_w2_l20 0
If_n_w4_l0p13 vdd f_n_w4_l0p13 2.41e-06
Xf_n_w4_l0p13 f_n_w4_l0p13 k_n_w4_l0p13 vdd 0 m1_n_w4_l0p13
Vk_n_w4_l0p13 swn k_n_w4_l0p13 0
If_n_w4_l0p5 vdd f_n_w4_l0p5 2.41e-06
Xf_n_w4_l0p5 f_n_w4_l0p5 k_n_w4_l0p5 vdd 0 m1_n_w4_l0p5
Vk_n_w4_l0p5 swn k_n_w4_l0p5 0
If_n_w4_l1 vdd f_n_w4_l1 2.41e-06
Xf_n_w4_l1 f_n_w4_l1 k_n_w4_l1 vdd 0 m1_n_w4_l1
Vk_n_w4_l1 swn k_n_w4_l1 0
If_n_w4_l2 vdd f_n_w4_l2 2.41e-06
Xf_n_w4_l2 f_n_w4_l2 k_n_w4_l2 vdd 0 m1_n_w4_l2
Vk_n_w4_l2 swn k_n_w4_l2 0
If_n_w4_l5 vdd f_n_w4_l5 2.41e-06
Xf_n_w4_l5 f_n_w4_l5 k_n_w4_l5 vdd 0 m1_n_w4_l5
Vk_n_w4_l5 swn k_n_w4_l5 0
If_n_w4_l10 vdd f_n_w4_l10 2.41e-06
Xf_n_w4_l10 f_n_w4_l10 k_n_w4_l10 vdd 0 m1_n_w4_l10
Vk_n_w4_l10 swn k_n_w4_l10 0
If_n_w4_l20 vdd f_n_w4_l20 2.41e-06
Xf_n_w4_l20 f_n_w4_l20 k_n_w4_l20 vdd 0 m1_n_w4_l20
Vk_n_w4_l20 swn k_n_w4_l20 0
If_n_w0p15_l0p13_k2 vdd f_n_w0p15_l0p13_k2 2.41e-06
Xf_n_w0p15_l0p13_k2 f_n_w0p15_l0p13_k2 k_n_w0p15_l0p13_k2 vdd 0 m1_n_w0p15_l0p13_k2
Vk_n_w0p15_l0p13_k2 swn k_n_w0p15_l0p13_k2 0
If_n_w0p15_l0p13_k4 vdd f_n_w0p15_l0p13_k4 2.41e-06
Xf_n_w0p15_l0p13_k4 f_n_w0p15_l0p13_k4 k_n_w0p15_l0p13_k4 vdd 0 m1_n_w0p15_l0p13_k4
Vk_n_w0p15_l0p13_k4 swn k_n_w0p15_l0p13_k4 0
If_n_w0p15_l0p13_k8 vdd f_n_w0p15_l0p13_k8 2.41e-06
Xf_n_w0p15_l0p13_k8 f_n_w0p15_l0p13_k8 k_n_w0p15_l0p13_k8 vdd 0 m1_n_w0p15_l0p13_k8
Vk_n_w0p15_l0p13_k8 swn k_n_w0p15_l0p13_k8 0
If_n_w0p15_l0p13_k16 vdd f_n_w0p15_l0p13_k16 2.41e-06
Xf_n_w0p15_l0p13_k16 f_n_w0p15_l0p13_k16 k_n_w0p15_l0p13_k16 vdd 0 m1_n_w0p15_l0p13_k16
Vk_n_w0p15_l0p13_k16 swn k_n_w0p15_l0p13_k16 0
If_n_w0p15_l0p13_k32 vdd f_n_w0p15_l0p13_k32 2.41e-06
Xf_n_w0p15_l0p13_k32 f_n_w0p15_l0p13_k32 k_n_w0p15_l0p13_k32 vdd 0 m1_n_w0p15_l0p13_k32
Vk_n_w0p15_l0p13_k32 swn k_n_w0p15_l0p13_k32 0
If_n_w0p3_l0p13_k2 vdd f_n_w0p3_l0p13_k2 2.41e-06
Xf_n_w0p3_l0p13_k2 f_n_w0p3_l0p13_k2 k_n_w0p3_l0p13_k2 vdd 0 m1_n_w0p3_l0p13_k2
Vk_n_w0p3_l0p13_k2 swn k_n_w0p3_l0p13_k2 0
If_n_w0p3_l0p13_k4 vdd f_n_w0p3_l0p13_k4 2.41e-06
Xf_n_w0p3_l0p13_k4 f_n_w0p3_l0p13_k4 k_n_w0p3_l0p13_k4 vdd 0 m1_n_w0p3_l0p13_k4
Vk_n_w0p3_l0p13_k4 swn k_n_w0p3_l0p13_k4 0
If_n_w0p3_l0p13_k8 vdd f_n_w0p3_l0p13_k8 2.41e-06
Xf_n_w0p3_l0p13_k8 f_n_w0p3_l0p13_k8 k_n_w0p3_l0p13_k8 vdd 0 m1_n_w0p3_l0p13_k8
Vk_n_w0p3_l0p13_k8 swn k_n_w0p3_l0p13_k8 0
If_n_w0p3_l0p13_k16 vdd f_n_w0p3_l0p13_k16 2.41e-06
Xf_n_w0p3_l0p13_k16 f_n_w0p3_l0p13_k16 k_n_w0p3_l0p13_k16 vdd 0 m1_n_w0p3_l0p13_k16
Vk_n_w0p3_l0p13_k16 swn k_n_w0p3_l0p13_k16 0
If_n_w0p3_l0p13_k32 vdd f_n_w0p3_l0p13_k32 2.41e-06
Xf_n_w0p3_l0p13_k32 f_n_w0p3_l0p13_k32 k_n_w0p3_l0p13_k32 vdd 0 m1_n_w0p3_l0p13_k32
Vk_n_w0p3_l0p13_k32 swn k_n_w0p3_l0p13_k32 0
If_n_w0p5_l0p13_k2 vdd f_n_w0p5_l0p13_k2 2.41e-06
Xf_n_w0p5_l0p13_k2 f_n_w0p5_l0p13_k2 k_n_w0p5_l0p13_k2 vdd 0 m1_n_w0p5_l0p13_k2
Vk_n_w0p5_l0p13_k2 swn k_n_w0p5_l0p13_k2 0
If_n_w0p5_l0p13_k4 vdd f_n_w0p5_l0p13_k4 2.41e-06
Xf_n_w0p5_l0p13_k4 f_n_w0p5_l0p13_k4 k_n_w0p5_l0p13_k4 vdd 0 m1_n_w0p5_l0p13_k4
Vk_n_w0p5_l0p13_k4 swn k_n_w0p5_l0p13_k4 0
If_n_w0p5_l0p13_k8 vdd f_n_w0p5_l0p13_k8 2.41e-06
Xf_n_w0p5_l0p13_k8 f_n_w0p5_l0p13_k8 k_n_w0p5_l0p13_k8 vdd 0 m1_n_w0p5_l0p13_k8
Vk_n_w0p5_l0p13_k8 swn k_n_w0p5_l0p13_k8 0
If_n_w0p5_l0p13_k16 vdd f_n_w0p5_l0p13_k16 2.41e-06
Xf_n_w0p5_l0p13_k16 f_n_w0p5_l0p13_k16 k_n_w0p5_l0p13_k16 vdd 0 m1_n_w0p5_l0p13_k16
Vk_n_w0p5_l0p13_k16 swn k_n_w0p5_l0p13_k16 0
If_n_w0p5_l0p13_k32 vdd f_n_w0p5_l0p13_k32 2.41e-06
Xf_n_w0p5_l0p13_k32 f_n_w0p5_l0p13_k32 k_n_w0p5_l0p13_k32 vdd 0 m1_n_w0p5_l0p13_k32
Vk_n_w0p5_l0p13_k32 swn k_n_w0p5_l0p13_k32 0
If_n_w1_l0p13_k2 vdd f_n_w1_l0p13_k2 2.41e-06
Xf_n_w1_l0p13_k2 f_n_w1_l0p13_k2 k_n_w1_l0p13_k2 vdd 0 m1_n_w1_l0p13_k2
Vk_n_w1_l0p13_k2 swn k_n_w1_l0p13_k2 0
If_n_w1_l0p13_k4 vdd f_n_w1_l0p13_k4 2.41e-06
Xf_n_w1_l0p13_k4 f_n_w1_l0p13_k4 k_n_w1_l0p13_k4 vdd 0 m1_n_w1_l0p13_k4
Vk_n_w1_l0p13_k4 swn k_n_w1_l0p13_k4 0
If_n_w1_l0p13_k8 vdd f_n_w1_l0p13_k8 2.41e-06
Xf_n_w1_l0p13_k8 f_n_w1_l0p13_k8 k_n_w1_l0p13_k8 vdd 0 m1_n_w1_l0p13_k8
Vk_n_w1_l0p13_k8 swn k_n_w1_l0p13_k8 0
If_n_w1_l0p13_k16 vdd f_n_w1_l0p13_k16 2.41e-06
Xf_n_w1_l0p13_k16 f_n_w1_l0p13_k16 k_n_w1_l0p13_k16 vdd 0 m1_n_w1_l0p13_k16
Vk_n_w1_l0p13_k16 swn k_n_w1_l0p13_k16 0
If_n_w1_l0p13_k32 vdd f_n_w1_l0p13_k32 2.41e-06
Xf_n_w1_l0p13_k32 f_n_w1_l0p13_k32 k_n_w1_l0p13_k32 vdd 0 m1_n_w1_l0p13_k32
Vk_n_w1_l0p13_k32 swn k_n_w1_l0p13_k32 0
If_n_w2_l0p13_k2 vdd f_n_w2_l0p13_k2 2.41e-06
Xf_n_w2_l0p13_k2 f_n_w2_l0p13_k2 k_n_w2_l0p13_k2 vdd 0 m1_n_w2_l0p13_k2
Vk_n_w2_l0p13_k2 swn k_n_w2_l0p13_k2 0
If_n_w2_l0p13_k4 vdd f_n_w2_l0p13_k4 2.41e-06
Xf_n_w2_l0p13_k4 f_n_w2_l0p13_k4 k_n_w2_l0p13_k4 vdd 0 m1_n_w2_l0p13_k4
Vk_n_w2_l0p13_k4 swn k_n_w2_l0p13_k4 0
If_n_w2_l0p13_k8 vdd f_n_w2_l0p13_k8 2.41e-06
Xf_n_w2_l0p13_k8 f_n_w2_l0p13_k8 k_n_w2_l0p13_k8 vdd 0 m1_n_w2_l0p13_k8
Vk_n_w2_l0p13_k8 swn k_n_w2_l0p13_k8 0
If_n_w2_l0p13_k16 vdd f_n_w2_l0p13_k16 2.41e-06
Xf_n_w2_l0p13_k16 f_n_w2_l0p13_k16 k_n_w2_l0p13_k16 vdd 0 m1_n_w2_l0p13_k16
Vk_n_w2_l0p13_k16 swn k_n_w2_l0p13_k16 0
If_n_w2_l0p13_k32 vdd f_n_w2_l0p13_k32 2.41e-06
Xf_n_w2_l0p13_k32 f_n_w2_l0p13_k32 k_n_w2_l0p13_k32 vdd 0 m1_n_w2_l0p13_k32
Vk_n_w2_l0p13_k32 swn k_n_w2_l0p13_k32 0
If_n_w4_l0p13_k2 vdd f_n_w4_l0p13_k2 2.41e-06
Xf_n_w4_l0p13_k2 f_n_w4_l0p13_k2 k_n_w4_l0p13_k2 vdd 0 m1_n_w4_l0p13_k2
Vk_n_w4_l0p13_k2 swn k_n_w4_l0p13_k2 0
If_n_w4_l0p13_k4 vdd f_n_w4_l0p13_k4 2.41e-06
Xf_n_w4_l0p13_k4 f_n_w4_l0p13_k4 k_n_w4_l0p13_k4 vdd 0 m1_n_w4_l0p13_k4
Vk_n_w4_l0p13_k4 swn k_n_w4_l0p13_k4 0
If_n_w4_l0p13_k8 vdd f_n_w4_l0p13_k8 2.41e-06
Xf_n_w4_l0p13_k8 f_n_w4_l0p13_k8 k_n_w4_l0p13_k8 vdd 0 m1_n_w4_l0p13_k8
Vk_n_w4_l0p13_k8 swn k_n_w4_l0p13_k8 0
If_n_w4_l0p13_k16 vdd f_n_w4_l0p13_k16 2.41e-06
Xf_n_w4_l0p13_k16 f_n_w4_l0p13_k16 k_n_w4_l0p13_k16 vdd 0 m1_n_w4_l0p13_k16
Vk_n_w4_l0p13_k16 swn k_n_w4_l0p13_k16 0
If_n_w4_l0p13_k32 vdd f_n_w4_l0p13_k32 2.41e-06
Xf_n_w4_l0p13_k32 f_n_w4_l0p13_k32 k_n_w4_l0p13_k32 vdd 0 m1_n_w4_l0p13_k32
Vk_n_w4_l0p13_k32 swn k_n_w4_l0p13_k32 0
If_n_drawn vdd f_n_drawn 2.41e-06
Xf_n_drawn f_n_drawn k_n_drawn vdd 0 m1_n_drawn
Vk_n_drawn swn k_n_drawn 0
If_p_w0p15_l0p13 f_p_w0p15_l0p13 0 2.41e-06
Xf_p_w0p15_l0p13 f_p_w0p15_l0p13 k_p_w0p15_l0p13 vdd 0 m1_p_w0p15_l0p13
Vk_p_w0p15_l0p13 k_p_w0p15_l0p13 swp 0
If_p_w0p15_l0p5 f_p_w0p15_l0p5 0 2.41e-06
Xf_p_w0p15_l0p5 f_p_w0p15_l0p5 k_p_w0p15_l0p5 vdd 0 m1_p_w0p15_l0p5
Vk_p_w0p15_l0p5 k_p_w0p15_l0p5 swp 0
If_p_w0p15_l1 f_p_w0p15_l1 0 2.41e-06
Xf_p_w0p15_l1 f_p_w0p15_l1 k_p_w0p15_l1 vdd 0 m1_p_w0p15_l1
Vk_p_w0p15_l1 k_p_w0p15_l1 swp 0
If_p_w0p15_l2 f_p_w0p15_l2 0 2.41e-06
Xf_p_w0p15_l2 f_p_w0p15_l2 k_p_w0p15_l2 vdd 0 m1_p_w0p15_l2
Vk_p_w0p15_l2 k_p_w0p15_l2 swp 0
If_p_w0p15_l4 f_p_w0p15_l4 0 2.41e-06
Xf_p_w0p15_l4 f_p_w0p15_l4 k_p_w0p15_l4 vdd 0 m1_p_w0p15_l4
Vk_p_w0p15_l4 k_p_w0p15_l4 swp 0
If_p_w0p15_l8 f_p_w0p15_l8 0 2.41e-06
Xf_p_w0p15_l8 f_p_w0p15_l8 k_p_w0p15_l8 vdd 0 m1_p_w0p15_l8
Vk_p_w0p15_l8 k_p_w0p15_l8 swp 0
If_p_w0p15_l15 f_p_w0p15_l15 0 2.41e-06
Xf_p_w0p15_l15 f_p_w0p15_l15 k_p_w0p15_l15 vdd 0 m1_p_w0p15_l15
Vk_p_w0p15_l15 k_p_w0p15_l15 swp 0
If_p_w0p3_l0p13 f_p_w0p3_l0p13 0 2.41e-06
Xf_p_w0p3_l0p13 f_p_w0p3_l0p13 k_p_w0p3_l0p13 vdd 0 m1_p_w0p3_l0p13
Vk_p_w0p3_l0p13 k_p_w0p3_l0p13 swp 0
If_p_w0p3_l0p5 f_p_w0p3_l0p5 0 2.41e-06
Xf_p_w0p3_l0p5 f_p_w0p3_l0p5 k_p_w0p3_l0p5 vdd 0 m1_p_w0p3_l0p5
Vk_p_w0p3_l0p5 k_p_w0p3_l0p5 swp 0
If_p_w0p3_l1 f_p_w0p3_l1 0 2.41e-06
Xf_p_w0p3_l1 f_p_w0p3_l1 k_p_w0p3_l1 vdd 0 m1_p_w0p3_l1
Vk_p_w0p3_l1 k_p_w0p3_l1 swp 0
If_p_w0p3_l2 f_p_w0p3_l2 0 2.41e-06
Xf_p_w0p3_l2 f_p_w0p3_l2 k_p_w0p3_l2 vdd 0 m1_p_w0p3_l2
Vk_p_w0p3_l2 k_p_w0p3_l2 swp 0
If_p_w0p3_l4 f_p_w0p3_l4 0 2.41e-06
Xf_p_w0p3_l4 f_p_w0p3_l4 k_p_w0p3_l4 vdd 0 m1_p_w0p3_l4
Vk_p_w0p3_l4 k_p_w0p3_l4 swp 0
If_p_w0p3_l8 f_p_w0p3_l8 0 2.41e-06
Xf_p_w0p3_l8 f_p_w0p3_l8 k_p_w0p3_l8 vdd 0 m1_p_w0p3_l8
Vk_p_w0p3_l8 k_p_w0p3_l8 swp 0
If_p_w0p3_l15 f_p_w0p3_l15 0 2.41e-06
Xf_p_w0p3_l15 f_p_w0p3_l15 k_p_w0p3_l15 vdd 0 m1_p_w0p3_l15
Vk_p_w0p3_l15 k_p_w0p3_l15 swp 0
If_p_w0p5_l0p13 f_p_w0p5_l0p13 0 2.41e-06
Xf_p_w0p5_l0p13 f_p_w0p5_l0p13 k_p_w0p5_l0p13 vdd 0 m1_p_w0p5_l0p13
Vk_p_w0p5_l0p13 k_p_w0p5_l0p13 swp 0
If_p_w0p5_l0p5 f_p_w0p5_l0p5 0 2.41e-06
Xf_p_w0p5_l0p5 f_p_w0p5_l0p5 k_p_w0p5_l0p5 vdd 0 m1_p_w0p5_l0p5
Vk_p_w0p5_l0p5 k_p_w0p5_l0p5 swp 0
If_p_w0p5_l1 f_p_w0p5_l1 0 2.41e-06
Xf_p_w0p5_l1 f_p_w0p5_l1 k_p_w0p5_l1 vdd 0 m1_p_w0p5_l1
Vk_p_w0p5_l1 k_p_w0p5_l1 swp 0
If_p_w0p5_l2 f_p_w0p5_l2 0 2.41e-06
Xf_p_w0p5_l2 f_p_w0p5_l2 k_p_w0p5_l2 vdd 0 m1_p_w0p5_l2
Vk_p_w0p5_l2 k_p_w0p5_l2 swp 0
If_p_w0p5_l4 f_p_w0p5_l4 0 2.41e-06
Xf_p_w0p5_l4 f_p_w0p5_l4 k_p_w0p5_l4 vdd 0 m1_p_w0p5_l4
Vk_p_w0p5_l4 k_p_w0p5_l4 swp 0
If_p_w0p5_l8 f_p_w0p5_l8 0 2.41e-06
Xf_p_w0p5_l8 f_p_w0p5_l8 k_p_w0p5_l8 vdd 0 m1_p_w0p5_l8
Vk_p_w0p5_l8 k_p_w0p5_l8 swp 0
If_p_w0p5_l15 f_p_w0p5_l15 0 2.41e-06
Xf_p_w0p5_l15 f_p_w0p5_l15 k_p_w0p5_l15 vdd 0 m1_p_w0p5_l15
Vk_p_w0p5_l15 k_p_w0p5_l15 swp 0
If_p_w1_l0p13 f_p_w1_l0p13 0 2.41e-06
Xf_p_w1_l0p13 f_p_w1_l0p13 k_p_w1_l0p13 vdd 0 m1_p_w1_l0p13
Vk_p_w1_l0p13 k_p_w1_l0p13 swp 0
If_p_w1_l0p5 f_p_w1_l0p5 0 2.41e-06
Xf_p_w1_l0p5 f_p_w1_l0p5 k_p_w1_l0p5 vdd 0 m1_p_w1_l0p5
Vk_p_w1_l0p5 k_p_w1_l0p5 swp 0
If_p_w1_l1 f_p_w1_l1 0 2.41e-06
Xf_p_w1_l1 f_p_w1_l1 k_p_w1_l1 vdd 0 m1_p_w1_l1
Vk_p_w1_l1 k_p_w1_l1 swp 0
If_p_w1_l2 f_p_w1_l2 0 2.41e-06
Xf_p_w1_l2 f_p_w1_l2 k_p_w1_l2 vdd 0 m1_p_w1_l2
Vk_p_w1_l2 k_p_w1_l2 swp 0
If_p_w1_l4 f_p_w1_l4 0 2.41e-06
Xf_p_w1_l4 f_p_w1_l4 k_p_w1_l4 vdd 0 m1_p_w1_l4
Vk_p_w1_l4 k_p_w1_l4 swp 0
If_p_w1_l8 f_p_w1_l8 0 2.41e-06
Xf_p_w1_l8 f_p_w1_l8 k_p_w1_l8 vdd 0 m1_p_w1_l8
Vk_p_w1_l8 k_p_w1_l8 swp 0
If_p_w1_l15 f_p_w1_l15 0 2.41e-06
Xf_p_w1_l15 f_p_w1_l15 k_p_w1_l15 vdd 0 m1_p_w1_l15
Vk_p_w1_l15 k_p_w1_l15 swp 0
If_p_w2_l0p13 f_p_w2_l0p13 0 2.41e-06
Xf_p_w2_l0p13 f_p_w2_l0p13 k_p_w2_l0p13 vdd 0 m1_p_w2_l0p13
Vk_p_w2_l0p13 k_p_w2_l0p13 swp 0
If_p_w2_l0p5 f_p_w2_l0p5 0 2.41e-06
Xf_p_w2_l0p5 f_p_w2_l0p5 k_p_w2_l0p5 vdd 0 m1_p_w2_l0p5
Vk_p_w2_l0p5 k_p_w2_l0p5 swp 0
If_p_w2_l1 f_p_w2_l1 0 2.41e-06
Xf_p_w2_l1 f_p_w2_l1 k_p_w2_l1 vdd 0 m1_p_w2_l1
Vk_p_w2_l1 k_p_w2_l1 swp 0
If_p_w2_l2 f_p_w2_l2 0 2.41e-06
Xf_p_w2_l2 f_p_w2_l2 k_p_w2_l2 vdd 0 m1_p_w2_l2
Vk_p_w2_l2 k_p_w2_l2 swp 0
If_p_w2_l4 f_p_w2_l4 0 2.41e-06
Xf_p_w2_l4 f_p_w2_l4 k_p_w2_l4 vdd 0 m1_p_w2_l4
Vk_p_w2_l4 k_p_w2_l4 swp 0
If_p_w2_l8 f_p_w2_l8 0 2.41e-06
Xf_p_w2_l8 f_p_w2_l8 k_p_w2_l8 vdd 0 m1_p_w2_l8
Vk_p_w2_l8 k_p_w2_l8 swp 0
If_p_w2_l15 f_p_w2_l15 0 2.41e-06
Xf_p_w2_l15 f_p_w2_l15 k_p_w2_l15 vdd 0 m1_p_w2_l15
Vk_p_w2_l15 k_p_w2_l15 swp 0
If_p_w4_l0p13 f_p_w4_l0p13 0 2.41e-06
Xf_p_w4_l0p13 f_p_w4_l0p13 k_p_w4_l0p13 vdd 0 m1_p_w4_l0p13
Vk_p_w4_l0p13 k_p_w4_l0p13 swp 0
If_p_w4_l0p5 f_p_w4_l0p5 0 2.41e-06
Xf_p_w4_l0p5 f_p_w4_l0p5 k_p_w4_l0p5 vdd 0 m1_p_w4_l0p5
Vk_p_w4_l0p5 k_p_w4_l0p5 swp 0
If_p_w4_l1 f_p_w4_l1 0 2.41e-06
Xf_p_w4_l1 f_p_w4_l1 k_p_w4_l1 vdd 0 m1_p_w4_l1
Vk_p_w4_l1 k_p_w4_l1 swp 0
If_p_w4_l2 f_p_w4_l2 0 2.41e-06
Xf_p_w4_l2 f_p_w4_l2 k_p_w4_l2 vdd 0 m1_p_w4_l2
Vk_p_w4_l2 k_p_w4_l2 swp 0
If_p_w4_l4 f_p_w4_l4 0 2.41e-06
Xf_p_w4_l4 f_p_w4_l4 k_p_w4_l4 vdd 0 m1_p_w4_l4
Vk_p_w4_l4 k_p_w4_l4 swp 0
If_p_w4_l8 f_p_w4_l8 0 2.41e-06
Xf_p_w4_l8 f_p_w4_l8 k_p_w4_l8 vdd 0 m1_p_w4_l8
Vk_p_w4_l8 k_p_w4_l8 swp 0
If_p_w4_l15 f_p_w4_l15 0 2.41e-06
Xf_p_w4_l15 f_p_w4_l15 k_p_w4_l15 vdd 0 m1_p_w4_l15
Vk_p_w4_l15 k_p_w4_l15 swp 0
If_p_w0p15_l0p13_k2 f_p_w0p15_l0p13_k2 0 2.41e-06
Xf_p_w0p15_l0p13_k2 f_p_w0p15_l0p13_k2 k_p_w0p15_l0p13_k2 vdd 0 m1_p_w0p15_l0p13_k2
Vk_p_w0p15_l0p13_k2 k_p_w0p15_l0p13_k2 swp 0
If_p_w0p15_l0p13_k4 f_p_w0p15_l0p13_k4 0 2.41e-06
Xf_p_w0p15_l0p13_k4 f_p_w0p15_l0p13_k4 k_p_w0p15_l0p13_k4 vdd 0 m1_p_w0p15_l0p13_k4
Vk_p_w0p15_l0p13_k4 k_p_w0p15_l0p13_k4 swp 0
If_p_w0p15_l0p13_k8 f_p_w0p15_l0p13_k8 0 2.41e-06
Xf_p_w0p15_l0p13_k8 f_p_w0p15_l0p13_k8 k_p_w0p15_l0p13_k8 vdd 0 m1_p_w0p15_l0p13_k8
Vk_p_w0p15_l0p13_k8 k_p_w0p15_l0p13_k8 swp 0
If_p_w0p15_l0p13_k16 f_p_w0p15_l0p13_k16 0 2.41e-06
Xf_p_w0p15_l0p13_k16 f_p_w0p15_l0p13_k16 k_p_w0p15_l0p13_k16 vdd 0 m1_p_w0p15_l0p13_k16
Vk_p_w0p15_l0p13_k16 k_p_w0p15_l0p13_k16 swp 0
If_p_w0p15_l0p13_k32 f_p_w0p15_l0p13_k32 0 2.41e-06
Xf_p_w0p15_l0p13_k32 f_p_w0p15_l0p13_k32 k_p_w0p15_l0p13_k32 vdd 0 m1_p_w0p15_l0p13_k32
Vk_p_w0p15_l0p13_k32 k_p_w0p15_l0p13_k32 swp 0
If_p_w0p5_l0p13_k2 f_p_w0p5_l0p13_k2 0 2.41e-06
Xf_p_w0p5_l0p13_k2 f_p_w0p5_l0p13_k2 k_p_w0p5_l0p13_k2 vdd 0 m1_p_w0p5_l0p13_k2
Vk_p_w0p5_l0p13_k2 k_p_w0p5_l0p13_k2 swp 0
If_p_w0p5_l0p13_k4 f_p_w0p5_l0p13_k4 0 2.41e-06
Xf_p_w0p5_l0p13_k4 f_p_w0p5_l0p13_k4 k_p_w0p5_l0p13_k4 vdd 0 m1_p_w0p5_l0p13_k4
Vk_p_w0p5_l0p13_k4 k_p_w0p5_l0p13_k4 swp 0
If_p_w0p5_l0p13_k8 f_p_w0p5_l0p13_k8 0 2.41e-06
Xf_p_w0p5_l0p13_k8 f_p_w0p5_l0p13_k8 k_p_w0p5_l0p13_k8 vdd 0 m1_p_w0p5_l0p13_k8
Vk_p_w0p5_l0p13_k8 k_p_w0p5_l0p13_k8 swp 0
If_p_w0p5_l0p13_k16 f_p_w0p5_l0p13_k16 0 2.41e-06
Xf_p_w0p5_l0p13_k16 f_p_w0p5_l0p13_k16 k_p_w0p5_l0p13_k16 vdd 0 m1_p_w0p5_l0p13_k16
Vk_p_w0p5_l0p13_k16 k_p_w0p5_l0p13_k16 swp 0
If_p_w0p5_l0p13_k32 f_p_w0p5_l0p13_k32 0 2.41e-06
Xf_p_w0p5_l0p13_k32 f_p_w0p5_l0p13_k32 k_p_w0p5_l0p13_k32 vdd 0 m1_p_w0p5_l0p13_k32
Vk_p_w0p5_l0p13_k32 k_p_w0p5_l0p13_k32 swp 0
If_p_w1_l0p13_k2 f_p_w1_l0p13_k2 0 2.41e-06
Xf_p_w1_l0p13_k2 f_p_w1_l0p13_k2 k_p_w1_l0p13_k2 vdd 0 m1_p_w1_l0p13_k2
Vk_p_w1_l0p13_k2 k_p_w1_l0p13_k2 swp 0
If_p_w1_l0p13_k4 f_p_w1_l0p13_k4 0 2.41e-06
Xf_p_w1_l0p13_k4 f_p_w1_l0p13_k4 k_p_w1_l0p13_k4 vdd 0 m1_p_w1_l0p13_k4
Vk_p_w1_l0p13_k4 k_p_w1_l0p13_k4 swp 0
If_p_w1_l0p13_k8 f_p_w1_l0p13_k8 0 2.41e-06
Xf_p_w1_l0p13_k8 f_p_w1_l0p13_k8 k_p_w1_l0p13_k8 vdd 0 m1_p_w1_l0p13_k8
Vk_p_w1_l0p13_k8 k_p_w1_l0p13_k8 swp 0
If_p_w1_l0p13_k16 f_p_w1_l0p13_k16 0 2.41e-06
Xf_p_w1_l0p13_k16 f_p_w1_l0p13_k16 k_p_w1_l0p13_k16 vdd 0 m1_p_w1_l0p13_k16
Vk_p_w1_l0p13_k16 k_p_w1_l0p13_k16 swp 0
If_p_w1_l0p13_k32 f_p_w1_l0p13_k32 0 2.41e-06
Xf_p_w1_l0p13_k32 f_p_w1_l0p13_k32 k_p_w1_l0p13_k32 vdd 0 m1_p_w1_l0p13_k32
Vk_p_w1_l0p13_k32 k_p_w1_l0p13_k32 swp 0
If_p_drawn f_p_drawn 0 2.41e-06
Xf_p_drawn f_p_drawn k_p_drawn vdd 0 m1_p_drawn
Vk_p_drawn k_p_drawn swp 0
