* sg13g2 bound, Monte Carlo pairs at 100 nA, ss_cold, 1.08 V, -40 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
Im_n_w1_l0p13_k32_0 vdd ma_n_w1_l0p13_k32_0 1e-07
Xm_n_w1_l0p13_k32_0 ma_n_w1_l0p13_k32_0 mo_n_w1_l0p13_k32_0 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_0 me_n_w1_l0p13_k32_0 0 ma_n_w1_l0p13_k32_0 0 1
Vm_n_w1_l0p13_k32_0 me_n_w1_l0p13_k32_0 mo_n_w1_l0p13_k32_0 0
Im_n_w1_l0p13_k32_1 vdd ma_n_w1_l0p13_k32_1 1e-07
Xm_n_w1_l0p13_k32_1 ma_n_w1_l0p13_k32_1 mo_n_w1_l0p13_k32_1 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_1 me_n_w1_l0p13_k32_1 0 ma_n_w1_l0p13_k32_1 0 1
Vm_n_w1_l0p13_k32_1 me_n_w1_l0p13_k32_1 mo_n_w1_l0p13_k32_1 0
Im_n_w1_l0p13_k32_2 vdd ma_n_w1_l0p13_k32_2 1e-07
Xm_n_w1_l0p13_k32_2 ma_n_w1_l0p13_k32_2 mo_n_w1_l0p13_k32_2 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_2 me_n_w1_l0p13_k32_2 0 ma_n_w1_l0p13_k32_2 0 1
Vm_n_w1_l0p13_k32_2 me_n_w1_l0p13_k32_2 mo_n_w1_l0p13_k32_2 0
Im_n_w1_l0p13_k32_3 vdd ma_n_w1_l0p13_k32_3 1e-07
Xm_n_w1_l0p13_k32_3 ma_n_w1_l0p13_k32_3 mo_n_w1_l0p13_k32_3 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_3 me_n_w1_l0p13_k32_3 0 ma_n_w1_l0p13_k32_3 0 1
Vm_n_w1_l0p13_k32_3 me_n_w1_l0p13_k32_3 mo_n_w1_l0p13_k32_3 0
Im_n_w1_l0p13_k32_4 vdd ma_n_w1_l0p13_k32_4 1e-07
Xm_n_w1_l0p13_k32_4 ma_n_w1_l0p13_k32_4 mo_n_w1_l0p13_k32_4 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_4 me_n_w1_l0p13_k32_4 0 ma_n_w1_l0p13_k32_4 0 1
Vm_n_w1_l0p13_k32_4 me_n_w1_l0p13_k32_4 mo_n_w1_l0p13_k32_4 0
Im_n_w1_l0p13_k32_5 vdd ma_n_w1_l0p13_k32_5 1e-07
Xm_n_w1_l0p13_k32_5 ma_n_w1_l0p13_k32_5 mo_n_w1_l0p13_k32_5 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_5 me_n_w1_l0p13_k32_5 0 ma_n_w1_l0p13_k32_5 0 1
Vm_n_w1_l0p13_k32_5 me_n_w1_l0p13_k32_5 mo_n_w1_l0p13_k32_5 0
Im_n_w1_l0p13_k32_6 vdd ma_n_w1_l0p13_k32_6 1e-07
Xm_n_w1_l0p13_k32_6 ma_n_w1_l0p13_k32_6 mo_n_w1_l0p13_k32_6 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_6 me_n_w1_l0p13_k32_6 0 ma_n_w1_l0p13_k32_6 0 1
Vm_n_w1_l0p13_k32_6 me_n_w1_l0p13_k32_6 mo_n_w1_l0p13_k32_6 0
Im_n_w1_l0p13_k32_7 vdd ma_n_w1_l0p13_k32_7 1e-07
Xm_n_w1_l0p13_k32_7 ma_n_w1_l0p13_k32_7 mo_n_w1_l0p13_k32_7 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_7 me_n_w1_l0p13_k32_7 0 ma_n_w1_l0p13_k32_7 0 1
Vm_n_w1_l0p13_k32_7 me_n_w1_l0p13_k32_7 mo_n_w1_l0p13_k32_7 0
Im_n_w1_l0p13_k32_8 vdd ma_n_w1_l0p13_k32_8 1e-07
Xm_n_w1_l0p13_k32_8 ma_n_w1_l0p13_k32_8 mo_n_w1_l0p13_k32_8 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_8 me_n_w1_l0p13_k32_8 0 ma_n_w1_l0p13_k32_8 0 1
Vm_n_w1_l0p13_k32_8 me_n_w1_l0p13_k32_8 mo_n_w1_l0p13_k32_8 0
Im_n_w1_l0p13_k32_9 vdd ma_n_w1_l0p13_k32_9 1e-07
Xm_n_w1_l0p13_k32_9 ma_n_w1_l0p13_k32_9 mo_n_w1_l0p13_k32_9 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_9 me_n_w1_l0p13_k32_9 0 ma_n_w1_l0p13_k32_9 0 1
Vm_n_w1_l0p13_k32_9 me_n_w1_l0p13_k32_9 mo_n_w1_l0p13_k32_9 0
Im_n_w1_l0p13_k32_10 vdd ma_n_w1_l0p13_k32_10 1e-07
Xm_n_w1_l0p13_k32_10 ma_n_w1_l0p13_k32_10 mo_n_w1_l0p13_k32_10 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_10 me_n_w1_l0p13_k32_10 0 ma_n_w1_l0p13_k32_10 0 1
Vm_n_w1_l0p13_k32_10 me_n_w1_l0p13_k32_10 mo_n_w1_l0p13_k32_10 0
Im_n_w1_l0p13_k32_11 vdd ma_n_w1_l0p13_k32_11 1e-07
Xm_n_w1_l0p13_k32_11 ma_n_w1_l0p13_k32_11 mo_n_w1_l0p13_k32_11 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_11 me_n_w1_l0p13_k32_11 0 ma_n_w1_l0p13_k32_11 0 1
Vm_n_w1_l0p13_k32_11 me_n_w1_l0p13_k32_11 mo_n_w1_l0p13_k32_11 0
Im_n_w1_l0p13_k32_12 vdd ma_n_w1_l0p13_k32_12 1e-07
Xm_n_w1_l0p13_k32_12 ma_n_w1_l0p13_k32_12 mo_n_w1_l0p13_k32_12 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_12 me_n_w1_l0p13_k32_12 0 ma_n_w1_l0p13_k32_12 0 1
Vm_n_w1_l0p13_k32_12 me_n_w1_l0p13_k32_12 mo_n_w1_l0p13_k32_12 0
Im_n_w1_l0p13_k32_13 vdd ma_n_w1_l0p13_k32_13 1e-07
Xm_n_w1_l0p13_k32_13 ma_n_w1_l0p13_k32_13 mo_n_w1_l0p13_k32_13 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_13 me_n_w1_l0p13_k32_13 0 ma_n_w1_l0p13_k32_13 0 1
Vm_n_w1_l0p13_k32_13 me_n_w1_l0p13_k32_13 mo_n_w1_l0p13_k32_13 0
Im_n_w1_l0p13_k32_14 vdd ma_n_w1_l0p13_k32_14 1e-07
Xm_n_w1_l0p13_k32_14 ma_n_w1_l0p13_k32_14 mo_n_w1_l0p13_k32_14 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_14 me_n_w1_l0p13_k32_14 0 ma_n_w1_l0p13_k32_14 0 1
Vm_n_w1_l0p13_k32_14 me_n_w1_l0p13_k32_14 mo_n_w1_l0p13_k32_14 0
Im_n_w1_l0p13_k32_15 vdd ma_n_w1_l0p13_k32_15 1e-07
Xm_n_w1_l0p13_k32_15 ma_n_w1_l0p13_k32_15 mo_n_w1_l0p13_k32_15 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_15 me_n_w1_l0p13_k32_15 0 ma_n_w1_l0p13_k32_15 0 1
Vm_n_w1_l0p13_k32_15 me_n_w1_l0p13_k32_15 mo_n_w1_l0p13_k32_15 0
Im_n_w1_l0p13_k32_16 vdd ma_n_w1_l0p13_k32_16 1e-07
Xm_n_w1_l0p13_k32_16 ma_n_w1_l0p13_k32_16 mo_n_w1_l0p13_k32_16 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_16 me_n_w1_l0p13_k32_16 0 ma_n_w1_l0p13_k32_16 0 1
Vm_n_w1_l0p13_k32_16 me_n_w1_l0p13_k32_16 mo_n_w1_l0p13_k32_16 0
Im_n_w1_l0p13_k32_17 vdd ma_n_w1_l0p13_k32_17 1e-07
Xm_n_w1_l0p13_k32_17 ma_n_w1_l0p13_k32_17 mo_n_w1_l0p13_k32_17 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_17 me_n_w1_l0p13_k32_17 0 ma_n_w1_l0p13_k32_17 0 1
Vm_n_w1_l0p13_k32_17 me_n_w1_l0p13_k32_17 mo_n_w1_l0p13_k32_17 0
Im_n_w1_l0p13_k32_18 vdd ma_n_w1_l0p13_k32_18 1e-07
Xm_n_w1_l0p13_k32_18 ma_n_w1_l0p13_k32_18 mo_n_w1_l0p13_k32_18 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_18 me_n_w1_l0p13_k32_18 0 ma_n_w1_l0p13_k32_18 0 1
Vm_n_w1_l0p13_k32_18 me_n_w1_l0p13_k32_18 mo_n_w1_l0p13_k32_18 0
Im_n_w1_l0p13_k32_19 vdd ma_n_w1_l0p13_k32_19 1e-07
Xm_n_w1_l0p13_k32_19 ma_n_w1_l0p13_k32_19 mo_n_w1_l0p13_k32_19 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_19 me_n_w1_l0p13_k32_19 0 ma_n_w1_l0p13_k32_19 0 1
Vm_n_w1_l0p13_k32_19 me_n_w1_l0p13_k32_19 mo_n_w1_l0p13_k32_19 0
Im_n_w1_l0p13_k32_20 vdd ma_n_w1_l0p13_k32_20 1e-07
Xm_n_w1_l0p13_k32_20 ma_n_w1_l0p13_k32_20 mo_n_w1_l0p13_k32_20 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_20 me_n_w1_l0p13_k32_20 0 ma_n_w1_l0p13_k32_20 0 1
Vm_n_w1_l0p13_k32_20 me_n_w1_l0p13_k32_20 mo_n_w1_l0p13_k32_20 0
Im_n_w1_l0p13_k32_21 vdd ma_n_w1_l0p13_k32_21 1e-07
Xm_n_w1_l0p13_k32_21 ma_n_w1_l0p13_k32_21 mo_n_w1_l0p13_k32_21 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_21 me_n_w1_l0p13_k32_21 0 ma_n_w1_l0p13_k32_21 0 1
Vm_n_w1_l0p13_k32_21 me_n_w1_l0p13_k32_21 mo_n_w1_l0p13_k32_21 0
Im_n_w1_l0p13_k32_22 vdd ma_n_w1_l0p13_k32_22 1e-07
Xm_n_w1_l0p13_k32_22 ma_n_w1_l0p13_k32_22 mo_n_w1_l0p13_k32_22 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_22 me_n_w1_l0p13_k32_22 0 ma_n_w1_l0p13_k32_22 0 1
Vm_n_w1_l0p13_k32_22 me_n_w1_l0p13_k32_22 mo_n_w1_l0p13_k32_22 0
Im_n_w1_l0p13_k32_23 vdd ma_n_w1_l0p13_k32_23 1e-07
Xm_n_w1_l0p13_k32_23 ma_n_w1_l0p13_k32_23 mo_n_w1_l0p13_k32_23 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_23 me_n_w1_l0p13_k32_23 0 ma_n_w1_l0p13_k32_23 0 1
Vm_n_w1_l0p13_k32_23 me_n_w1_l0p13_k32_23 mo_n_w1_l0p13_k32_23 0
Im_n_w1_l0p13_k32_24 vdd ma_n_w1_l0p13_k32_24 1e-07
Xm_n_w1_l0p13_k32_24 ma_n_w1_l0p13_k32_24 mo_n_w1_l0p13_k32_24 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_24 me_n_w1_l0p13_k32_24 0 ma_n_w1_l0p13_k32_24 0 1
Vm_n_w1_l0p13_k32_24 me_n_w1_l0p13_k32_24 mo_n_w1_l0p13_k32_24 0
Im_n_w1_l0p13_k32_25 vdd ma_n_w1_l0p13_k32_25 1e-07
Xm_n_w1_l0p13_k32_25 ma_n_w1_l0p13_k32_25 mo_n_w1_l0p13_k32_25 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_25 me_n_w1_l0p13_k32_25 0 ma_n_w1_l0p13_k32_25 0 1
Vm_n_w1_l0p13_k32_25 me_n_w1_l0p13_k32_25 mo_n_w1_l0p13_k32_25 0
Im_n_w1_l0p13_k32_26 vdd ma_n_w1_l0p13_k32_26 1e-07
Xm_n_w1_l0p13_k32_26 ma_n_w1_l0p13_k32_26 mo_n_w1_l0p13_k32_26 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_26 me_n_w1_l0p13_k32_26 0 ma_n_w1_l0p13_k32_26 0 1
Vm_n_w1_l0p13_k32_26 me_n_w1_l0p13_k32_26 mo_n_w1_l0p13_k32_26 0
Im_n_w1_l0p13_k32_27 vdd ma_n_w1_l0p13_k32_27 1e-07
Xm_n_w1_l0p13_k32_27 ma_n_w1_l0p13_k32_27 mo_n_w1_l0p13_k32_27 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_27 me_n_w1_l0p13_k32_27 0 ma_n_w1_l0p13_k32_27 0 1
Vm_n_w1_l0p13_k32_27 me_n_w1_l0p13_k32_27 mo_n_w1_l0p13_k32_27 0
Im_n_w1_l0p13_k32_28 vdd ma_n_w1_l0p13_k32_28 1e-07
Xm_n_w1_l0p13_k32_28 ma_n_w1_l0p13_k32_28 mo_n_w1_l0p13_k32_28 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_28 me_n_w1_l0p13_k32_28 0 ma_n_w1_l0p13_k32_28 0 1
Vm_n_w1_l0p13_k32_28 me_n_w1_l0p13_k32_28 mo_n_w1_l0p13_k32_28 0
Im_n_w1_l0p13_k32_29 vdd ma_n_w1_l0p13_k32_29 1e-07
Xm_n_w1_l0p13_k32_29 ma_n_w1_l0p13_k32_29 mo_n_w1_l0p13_k32_29 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_29 me_n_w1_l0p13_k32_29 0 ma_n_w1_l0p13_k32_29 0 1
Vm_n_w1_l0p13_k32_29 me_n_w1_l0p13_k32_29 mo_n_w1_l0p13_k32_29 0
Im_n_w1_l0p13_k32_30 vdd ma_n_w1_l0p13_k32_30 1e-07
Xm_n_w1_l0p13_k32_30 ma_n_w1_l0p13_k32_30 mo_n_w1_l0p13_k32_30 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_30 me_n_w1_l0p13_k32_30 0 ma_n_w1_l0p13_k32_30 0 1
Vm_n_w1_l0p13_k32_30 me_n_w1_l0p13_k32_30 mo_n_w1_l0p13_k32_30 0
Im_n_w1_l0p13_k32_31 vdd ma_n_w1_l0p13_k32_31 1e-07
Xm_n_w1_l0p13_k32_31 ma_n_w1_l0p13_k32_31 mo_n_w1_l0p13_k32_31 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_31 me_n_w1_l0p13_k32_31 0 ma_n_w1_l0p13_k32_31 0 1
Vm_n_w1_l0p13_k32_31 me_n_w1_l0p13_k32_31 mo_n_w1_l0p13_k32_31 0
Im_n_w1_l0p13_k32_32 vdd ma_n_w1_l0p13_k32_32 1e-07
Xm_n_w1_l0p13_k32_32 ma_n_w1_l0p13_k32_32 mo_n_w1_l0p13_k32_32 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_32 me_n_w1_l0p13_k32_32 0 ma_n_w1_l0p13_k32_32 0 1
Vm_n_w1_l0p13_k32_32 me_n_w1_l0p13_k32_32 mo_n_w1_l0p13_k32_32 0
Im_n_w1_l0p13_k32_33 vdd ma_n_w1_l0p13_k32_33 1e-07
Xm_n_w1_l0p13_k32_33 ma_n_w1_l0p13_k32_33 mo_n_w1_l0p13_k32_33 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_33 me_n_w1_l0p13_k32_33 0 ma_n_w1_l0p13_k32_33 0 1
Vm_n_w1_l0p13_k32_33 me_n_w1_l0p13_k32_33 mo_n_w1_l0p13_k32_33 0
Im_n_w1_l0p13_k32_34 vdd ma_n_w1_l0p13_k32_34 1e-07
Xm_n_w1_l0p13_k32_34 ma_n_w1_l0p13_k32_34 mo_n_w1_l0p13_k32_34 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_34 me_n_w1_l0p13_k32_34 0 ma_n_w1_l0p13_k32_34 0 1
Vm_n_w1_l0p13_k32_34 me_n_w1_l0p13_k32_34 mo_n_w1_l0p13_k32_34 0
Im_n_w1_l0p13_k32_35 vdd ma_n_w1_l0p13_k32_35 1e-07
Xm_n_w1_l0p13_k32_35 ma_n_w1_l0p13_k32_35 mo_n_w1_l0p13_k32_35 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_35 me_n_w1_l0p13_k32_35 0 ma_n_w1_l0p13_k32_35 0 1
Vm_n_w1_l0p13_k32_35 me_n_w1_l0p13_k32_35 mo_n_w1_l0p13_k32_35 0
Im_n_w1_l0p13_k32_36 vdd ma_n_w1_l0p13_k32_36 1e-07
Xm_n_w1_l0p13_k32_36 ma_n_w1_l0p13_k32_36 mo_n_w1_l0p13_k32_36 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_36 me_n_w1_l0p13_k32_36 0 ma_n_w1_l0p13_k32_36 0 1
Vm_n_w1_l0p13_k32_36 me_n_w1_l0p13_k32_36 mo_n_w1_l0p13_k32_36 0
Im_n_w1_l0p13_k32_37 vdd ma_n_w1_l0p13_k32_37 1e-07
Xm_n_w1_l0p13_k32_37 ma_n_w1_l0p13_k32_37 mo_n_w1_l0p13_k32_37 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_37 me_n_w1_l0p13_k32_37 0 ma_n_w1_l0p13_k32_37 0 1
Vm_n_w1_l0p13_k32_37 me_n_w1_l0p13_k32_37 mo_n_w1_l0p13_k32_37 0
Im_n_w1_l0p13_k32_38 vdd ma_n_w1_l0p13_k32_38 1e-07
Xm_n_w1_l0p13_k32_38 ma_n_w1_l0p13_k32_38 mo_n_w1_l0p13_k32_38 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_38 me_n_w1_l0p13_k32_38 0 ma_n_w1_l0p13_k32_38 0 1
Vm_n_w1_l0p13_k32_38 me_n_w1_l0p13_k32_38 mo_n_w1_l0p13_k32_38 0
Im_n_w1_l0p13_k32_39 vdd ma_n_w1_l0p13_k32_39 1e-07
Xm_n_w1_l0p13_k32_39 ma_n_w1_l0p13_k32_39 mo_n_w1_l0p13_k32_39 vdd 0 m1_n_w1_l0p13_k32
Em_n_w1_l0p13_k32_39 me_n_w1_l0p13_k32_39 0 ma_n_w1_l0p13_k32_39 0 1
Vm_n_w1_l0p13_k32_39 me_n_w1_l0p13_k32_39 mo_n_w1_l0p13_k32_39 0
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=-40
alter vdd dc=1.08
op
wrdata work/mc_sg13g2_ss_cold_n2_0.txt i(Vm_n_w1_l0p13_k32_0) i(Vm_n_w1_l0p13_k32_1) i(Vm_n_w1_l0p13_k32_2) i(Vm_n_w1_l0p13_k32_3) i(Vm_n_w1_l0p13_k32_4) i(Vm_n_w1_l0p13_k32_5) i(Vm_n_w1_l0p13_k32_6) i(Vm_n_w1_l0p13_k32_7) i(Vm_n_w1_l0p13_k32_8) i(Vm_n_w1_l0p13_k32_9) i(Vm_n_w1_l0p13_k32_10) i(Vm_n_w1_l0p13_k32_11) i(Vm_n_w1_l0p13_k32_12) i(Vm_n_w1_l0p13_k32_13) i(Vm_n_w1_l0p13_k32_14) i(Vm_n_w1_l0p13_k32_15) i(Vm_n_w1_l0p13_k32_16) i(Vm_n_w1_l0p13_k32_17) i(Vm_n_w1_l0p13_k32_18) i(Vm_n_w1_l0p13_k32_19) i(Vm_n_w1_l0p13_k32_20) i(Vm_n_w1_l0p13_k32_21) i(Vm_n_w1_l0p13_k32_22) i(Vm_n_w1_l0p13_k32_23) i(Vm_n_w1_l0p13_k32_24) i(Vm_n_w1_l0p13_k32_25) i(Vm_n_w1_l0p13_k32_26) i(Vm_n_w1_l0p13_k32_27) i(Vm_n_w1_l0p13_k32_28) i(Vm_n_w1_l0p13_k32_29) i(Vm_n_w1_l0p13_k32_30) i(Vm_n_w1_l0p13_k32_31) i(Vm_n_w1_l0p13_k32_32) i(Vm_n_w1_l0p13_k32_33) i(Vm_n_w1_l0p13_k32_34) i(Vm_n_w1_l0p13_k32_35) i(Vm_n_w1_l0p13_k32_36) i(Vm_n_w1_l0p13_k32_37) i(Vm_n_w1_l0p13_k32_38) i(Vm_n_w1_l0p13_k32_39)
.endc
.end
