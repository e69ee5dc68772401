* sky130 bound, Monte Carlo pairs at 100 nA, tt, 1.8 V, 27 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
Im_n_w0p42_l0p15_k8_0 vdd ma_n_w0p42_l0p15_k8_0 1e-07
Xm_n_w0p42_l0p15_k8_0 ma_n_w0p42_l0p15_k8_0 mo_n_w0p42_l0p15_k8_0 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_0 me_n_w0p42_l0p15_k8_0 0 ma_n_w0p42_l0p15_k8_0 0 1
Vm_n_w0p42_l0p15_k8_0 me_n_w0p42_l0p15_k8_0 mo_n_w0p42_l0p15_k8_0 0
Im_n_w0p42_l0p15_k8_1 vdd ma_n_w0p42_l0p15_k8_1 1e-07
Xm_n_w0p42_l0p15_k8_1 ma_n_w0p42_l0p15_k8_1 mo_n_w0p42_l0p15_k8_1 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_1 me_n_w0p42_l0p15_k8_1 0 ma_n_w0p42_l0p15_k8_1 0 1
Vm_n_w0p42_l0p15_k8_1 me_n_w0p42_l0p15_k8_1 mo_n_w0p42_l0p15_k8_1 0
Im_n_w0p42_l0p15_k8_2 vdd ma_n_w0p42_l0p15_k8_2 1e-07
Xm_n_w0p42_l0p15_k8_2 ma_n_w0p42_l0p15_k8_2 mo_n_w0p42_l0p15_k8_2 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_2 me_n_w0p42_l0p15_k8_2 0 ma_n_w0p42_l0p15_k8_2 0 1
Vm_n_w0p42_l0p15_k8_2 me_n_w0p42_l0p15_k8_2 mo_n_w0p42_l0p15_k8_2 0
Im_n_w0p42_l0p15_k8_3 vdd ma_n_w0p42_l0p15_k8_3 1e-07
Xm_n_w0p42_l0p15_k8_3 ma_n_w0p42_l0p15_k8_3 mo_n_w0p42_l0p15_k8_3 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_3 me_n_w0p42_l0p15_k8_3 0 ma_n_w0p42_l0p15_k8_3 0 1
Vm_n_w0p42_l0p15_k8_3 me_n_w0p42_l0p15_k8_3 mo_n_w0p42_l0p15_k8_3 0
Im_n_w0p42_l0p15_k8_4 vdd ma_n_w0p42_l0p15_k8_4 1e-07
Xm_n_w0p42_l0p15_k8_4 ma_n_w0p42_l0p15_k8_4 mo_n_w0p42_l0p15_k8_4 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_4 me_n_w0p42_l0p15_k8_4 0 ma_n_w0p42_l0p15_k8_4 0 1
Vm_n_w0p42_l0p15_k8_4 me_n_w0p42_l0p15_k8_4 mo_n_w0p42_l0p15_k8_4 0
Im_n_w0p42_l0p15_k8_5 vdd ma_n_w0p42_l0p15_k8_5 1e-07
Xm_n_w0p42_l0p15_k8_5 ma_n_w0p42_l0p15_k8_5 mo_n_w0p42_l0p15_k8_5 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_5 me_n_w0p42_l0p15_k8_5 0 ma_n_w0p42_l0p15_k8_5 0 1
Vm_n_w0p42_l0p15_k8_5 me_n_w0p42_l0p15_k8_5 mo_n_w0p42_l0p15_k8_5 0
Im_n_w0p42_l0p15_k8_6 vdd ma_n_w0p42_l0p15_k8_6 1e-07
Xm_n_w0p42_l0p15_k8_6 ma_n_w0p42_l0p15_k8_6 mo_n_w0p42_l0p15_k8_6 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_6 me_n_w0p42_l0p15_k8_6 0 ma_n_w0p42_l0p15_k8_6 0 1
Vm_n_w0p42_l0p15_k8_6 me_n_w0p42_l0p15_k8_6 mo_n_w0p42_l0p15_k8_6 0
Im_n_w0p42_l0p15_k8_7 vdd ma_n_w0p42_l0p15_k8_7 1e-07
Xm_n_w0p42_l0p15_k8_7 ma_n_w0p42_l0p15_k8_7 mo_n_w0p42_l0p15_k8_7 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_7 me_n_w0p42_l0p15_k8_7 0 ma_n_w0p42_l0p15_k8_7 0 1
Vm_n_w0p42_l0p15_k8_7 me_n_w0p42_l0p15_k8_7 mo_n_w0p42_l0p15_k8_7 0
Im_n_w0p42_l0p15_k8_8 vdd ma_n_w0p42_l0p15_k8_8 1e-07
Xm_n_w0p42_l0p15_k8_8 ma_n_w0p42_l0p15_k8_8 mo_n_w0p42_l0p15_k8_8 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_8 me_n_w0p42_l0p15_k8_8 0 ma_n_w0p42_l0p15_k8_8 0 1
Vm_n_w0p42_l0p15_k8_8 me_n_w0p42_l0p15_k8_8 mo_n_w0p42_l0p15_k8_8 0
Im_n_w0p42_l0p15_k8_9 vdd ma_n_w0p42_l0p15_k8_9 1e-07
Xm_n_w0p42_l0p15_k8_9 ma_n_w0p42_l0p15_k8_9 mo_n_w0p42_l0p15_k8_9 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_9 me_n_w0p42_l0p15_k8_9 0 ma_n_w0p42_l0p15_k8_9 0 1
Vm_n_w0p42_l0p15_k8_9 me_n_w0p42_l0p15_k8_9 mo_n_w0p42_l0p15_k8_9 0
Im_n_w0p42_l0p15_k8_10 vdd ma_n_w0p42_l0p15_k8_10 1e-07
Xm_n_w0p42_l0p15_k8_10 ma_n_w0p42_l0p15_k8_10 mo_n_w0p42_l0p15_k8_10 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_10 me_n_w0p42_l0p15_k8_10 0 ma_n_w0p42_l0p15_k8_10 0 1
Vm_n_w0p42_l0p15_k8_10 me_n_w0p42_l0p15_k8_10 mo_n_w0p42_l0p15_k8_10 0
Im_n_w0p42_l0p15_k8_11 vdd ma_n_w0p42_l0p15_k8_11 1e-07
Xm_n_w0p42_l0p15_k8_11 ma_n_w0p42_l0p15_k8_11 mo_n_w0p42_l0p15_k8_11 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_11 me_n_w0p42_l0p15_k8_11 0 ma_n_w0p42_l0p15_k8_11 0 1
Vm_n_w0p42_l0p15_k8_11 me_n_w0p42_l0p15_k8_11 mo_n_w0p42_l0p15_k8_11 0
Im_n_w0p42_l0p15_k8_12 vdd ma_n_w0p42_l0p15_k8_12 1e-07
Xm_n_w0p42_l0p15_k8_12 ma_n_w0p42_l0p15_k8_12 mo_n_w0p42_l0p15_k8_12 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_12 me_n_w0p42_l0p15_k8_12 0 ma_n_w0p42_l0p15_k8_12 0 1
Vm_n_w0p42_l0p15_k8_12 me_n_w0p42_l0p15_k8_12 mo_n_w0p42_l0p15_k8_12 0
Im_n_w0p42_l0p15_k8_13 vdd ma_n_w0p42_l0p15_k8_13 1e-07
Xm_n_w0p42_l0p15_k8_13 ma_n_w0p42_l0p15_k8_13 mo_n_w0p42_l0p15_k8_13 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_13 me_n_w0p42_l0p15_k8_13 0 ma_n_w0p42_l0p15_k8_13 0 1
Vm_n_w0p42_l0p15_k8_13 me_n_w0p42_l0p15_k8_13 mo_n_w0p42_l0p15_k8_13 0
Im_n_w0p42_l0p15_k8_14 vdd ma_n_w0p42_l0p15_k8_14 1e-07
Xm_n_w0p42_l0p15_k8_14 ma_n_w0p42_l0p15_k8_14 mo_n_w0p42_l0p15_k8_14 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_14 me_n_w0p42_l0p15_k8_14 0 ma_n_w0p42_l0p15_k8_14 0 1
Vm_n_w0p42_l0p15_k8_14 me_n_w0p42_l0p15_k8_14 mo_n_w0p42_l0p15_k8_14 0
Im_n_w0p42_l0p15_k8_15 vdd ma_n_w0p42_l0p15_k8_15 1e-07
Xm_n_w0p42_l0p15_k8_15 ma_n_w0p42_l0p15_k8_15 mo_n_w0p42_l0p15_k8_15 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_15 me_n_w0p42_l0p15_k8_15 0 ma_n_w0p42_l0p15_k8_15 0 1
Vm_n_w0p42_l0p15_k8_15 me_n_w0p42_l0p15_k8_15 mo_n_w0p42_l0p15_k8_15 0
Im_n_w0p42_l0p15_k8_16 vdd ma_n_w0p42_l0p15_k8_16 1e-07
Xm_n_w0p42_l0p15_k8_16 ma_n_w0p42_l0p15_k8_16 mo_n_w0p42_l0p15_k8_16 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_16 me_n_w0p42_l0p15_k8_16 0 ma_n_w0p42_l0p15_k8_16 0 1
Vm_n_w0p42_l0p15_k8_16 me_n_w0p42_l0p15_k8_16 mo_n_w0p42_l0p15_k8_16 0
Im_n_w0p42_l0p15_k8_17 vdd ma_n_w0p42_l0p15_k8_17 1e-07
Xm_n_w0p42_l0p15_k8_17 ma_n_w0p42_l0p15_k8_17 mo_n_w0p42_l0p15_k8_17 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_17 me_n_w0p42_l0p15_k8_17 0 ma_n_w0p42_l0p15_k8_17 0 1
Vm_n_w0p42_l0p15_k8_17 me_n_w0p42_l0p15_k8_17 mo_n_w0p42_l0p15_k8_17 0
Im_n_w0p42_l0p15_k8_18 vdd ma_n_w0p42_l0p15_k8_18 1e-07
Xm_n_w0p42_l0p15_k8_18 ma_n_w0p42_l0p15_k8_18 mo_n_w0p42_l0p15_k8_18 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_18 me_n_w0p42_l0p15_k8_18 0 ma_n_w0p42_l0p15_k8_18 0 1
Vm_n_w0p42_l0p15_k8_18 me_n_w0p42_l0p15_k8_18 mo_n_w0p42_l0p15_k8_18 0
Im_n_w0p42_l0p15_k8_19 vdd ma_n_w0p42_l0p15_k8_19 1e-07
Xm_n_w0p42_l0p15_k8_19 ma_n_w0p42_l0p15_k8_19 mo_n_w0p42_l0p15_k8_19 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_19 me_n_w0p42_l0p15_k8_19 0 ma_n_w0p42_l0p15_k8_19 0 1
Vm_n_w0p42_l0p15_k8_19 me_n_w0p42_l0p15_k8_19 mo_n_w0p42_l0p15_k8_19 0
Im_n_w0p42_l0p15_k8_20 vdd ma_n_w0p42_l0p15_k8_20 1e-07
Xm_n_w0p42_l0p15_k8_20 ma_n_w0p42_l0p15_k8_20 mo_n_w0p42_l0p15_k8_20 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_20 me_n_w0p42_l0p15_k8_20 0 ma_n_w0p42_l0p15_k8_20 0 1
Vm_n_w0p42_l0p15_k8_20 me_n_w0p42_l0p15_k8_20 mo_n_w0p42_l0p15_k8_20 0
Im_n_w0p42_l0p15_k8_21 vdd ma_n_w0p42_l0p15_k8_21 1e-07
Xm_n_w0p42_l0p15_k8_21 ma_n_w0p42_l0p15_k8_21 mo_n_w0p42_l0p15_k8_21 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_21 me_n_w0p42_l0p15_k8_21 0 ma_n_w0p42_l0p15_k8_21 0 1
Vm_n_w0p42_l0p15_k8_21 me_n_w0p42_l0p15_k8_21 mo_n_w0p42_l0p15_k8_21 0
Im_n_w0p42_l0p15_k8_22 vdd ma_n_w0p42_l0p15_k8_22 1e-07
Xm_n_w0p42_l0p15_k8_22 ma_n_w0p42_l0p15_k8_22 mo_n_w0p42_l0p15_k8_22 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_22 me_n_w0p42_l0p15_k8_22 0 ma_n_w0p42_l0p15_k8_22 0 1
Vm_n_w0p42_l0p15_k8_22 me_n_w0p42_l0p15_k8_22 mo_n_w0p42_l0p15_k8_22 0
Im_n_w0p42_l0p15_k8_23 vdd ma_n_w0p42_l0p15_k8_23 1e-07
Xm_n_w0p42_l0p15_k8_23 ma_n_w0p42_l0p15_k8_23 mo_n_w0p42_l0p15_k8_23 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_23 me_n_w0p42_l0p15_k8_23 0 ma_n_w0p42_l0p15_k8_23 0 1
Vm_n_w0p42_l0p15_k8_23 me_n_w0p42_l0p15_k8_23 mo_n_w0p42_l0p15_k8_23 0
Im_n_w0p42_l0p15_k8_24 vdd ma_n_w0p42_l0p15_k8_24 1e-07
Xm_n_w0p42_l0p15_k8_24 ma_n_w0p42_l0p15_k8_24 mo_n_w0p42_l0p15_k8_24 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_24 me_n_w0p42_l0p15_k8_24 0 ma_n_w0p42_l0p15_k8_24 0 1
Vm_n_w0p42_l0p15_k8_24 me_n_w0p42_l0p15_k8_24 mo_n_w0p42_l0p15_k8_24 0
Im_n_w0p42_l0p15_k8_25 vdd ma_n_w0p42_l0p15_k8_25 1e-07
Xm_n_w0p42_l0p15_k8_25 ma_n_w0p42_l0p15_k8_25 mo_n_w0p42_l0p15_k8_25 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_25 me_n_w0p42_l0p15_k8_25 0 ma_n_w0p42_l0p15_k8_25 0 1
Vm_n_w0p42_l0p15_k8_25 me_n_w0p42_l0p15_k8_25 mo_n_w0p42_l0p15_k8_25 0
Im_n_w0p42_l0p15_k8_26 vdd ma_n_w0p42_l0p15_k8_26 1e-07
Xm_n_w0p42_l0p15_k8_26 ma_n_w0p42_l0p15_k8_26 mo_n_w0p42_l0p15_k8_26 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_26 me_n_w0p42_l0p15_k8_26 0 ma_n_w0p42_l0p15_k8_26 0 1
Vm_n_w0p42_l0p15_k8_26 me_n_w0p42_l0p15_k8_26 mo_n_w0p42_l0p15_k8_26 0
Im_n_w0p42_l0p15_k8_27 vdd ma_n_w0p42_l0p15_k8_27 1e-07
Xm_n_w0p42_l0p15_k8_27 ma_n_w0p42_l0p15_k8_27 mo_n_w0p42_l0p15_k8_27 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_27 me_n_w0p42_l0p15_k8_27 0 ma_n_w0p42_l0p15_k8_27 0 1
Vm_n_w0p42_l0p15_k8_27 me_n_w0p42_l0p15_k8_27 mo_n_w0p42_l0p15_k8_27 0
Im_n_w0p42_l0p15_k8_28 vdd ma_n_w0p42_l0p15_k8_28 1e-07
Xm_n_w0p42_l0p15_k8_28 ma_n_w0p42_l0p15_k8_28 mo_n_w0p42_l0p15_k8_28 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_28 me_n_w0p42_l0p15_k8_28 0 ma_n_w0p42_l0p15_k8_28 0 1
Vm_n_w0p42_l0p15_k8_28 me_n_w0p42_l0p15_k8_28 mo_n_w0p42_l0p15_k8_28 0
Im_n_w0p42_l0p15_k8_29 vdd ma_n_w0p42_l0p15_k8_29 1e-07
Xm_n_w0p42_l0p15_k8_29 ma_n_w0p42_l0p15_k8_29 mo_n_w0p42_l0p15_k8_29 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_29 me_n_w0p42_l0p15_k8_29 0 ma_n_w0p42_l0p15_k8_29 0 1
Vm_n_w0p42_l0p15_k8_29 me_n_w0p42_l0p15_k8_29 mo_n_w0p42_l0p15_k8_29 0
Im_n_w0p42_l0p15_k8_30 vdd ma_n_w0p42_l0p15_k8_30 1e-07
Xm_n_w0p42_l0p15_k8_30 ma_n_w0p42_l0p15_k8_30 mo_n_w0p42_l0p15_k8_30 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_30 me_n_w0p42_l0p15_k8_30 0 ma_n_w0p42_l0p15_k8_30 0 1
Vm_n_w0p42_l0p15_k8_30 me_n_w0p42_l0p15_k8_30 mo_n_w0p42_l0p15_k8_30 0
Im_n_w0p42_l0p15_k8_31 vdd ma_n_w0p42_l0p15_k8_31 1e-07
Xm_n_w0p42_l0p15_k8_31 ma_n_w0p42_l0p15_k8_31 mo_n_w0p42_l0p15_k8_31 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_31 me_n_w0p42_l0p15_k8_31 0 ma_n_w0p42_l0p15_k8_31 0 1
Vm_n_w0p42_l0p15_k8_31 me_n_w0p42_l0p15_k8_31 mo_n_w0p42_l0p15_k8_31 0
Im_n_w0p42_l0p15_k8_32 vdd ma_n_w0p42_l0p15_k8_32 1e-07
Xm_n_w0p42_l0p15_k8_32 ma_n_w0p42_l0p15_k8_32 mo_n_w0p42_l0p15_k8_32 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_32 me_n_w0p42_l0p15_k8_32 0 ma_n_w0p42_l0p15_k8_32 0 1
Vm_n_w0p42_l0p15_k8_32 me_n_w0p42_l0p15_k8_32 mo_n_w0p42_l0p15_k8_32 0
Im_n_w0p42_l0p15_k8_33 vdd ma_n_w0p42_l0p15_k8_33 1e-07
Xm_n_w0p42_l0p15_k8_33 ma_n_w0p42_l0p15_k8_33 mo_n_w0p42_l0p15_k8_33 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_33 me_n_w0p42_l0p15_k8_33 0 ma_n_w0p42_l0p15_k8_33 0 1
Vm_n_w0p42_l0p15_k8_33 me_n_w0p42_l0p15_k8_33 mo_n_w0p42_l0p15_k8_33 0
Im_n_w0p42_l0p15_k8_34 vdd ma_n_w0p42_l0p15_k8_34 1e-07
Xm_n_w0p42_l0p15_k8_34 ma_n_w0p42_l0p15_k8_34 mo_n_w0p42_l0p15_k8_34 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_34 me_n_w0p42_l0p15_k8_34 0 ma_n_w0p42_l0p15_k8_34 0 1
Vm_n_w0p42_l0p15_k8_34 me_n_w0p42_l0p15_k8_34 mo_n_w0p42_l0p15_k8_34 0
Im_n_w0p42_l0p15_k8_35 vdd ma_n_w0p42_l0p15_k8_35 1e-07
Xm_n_w0p42_l0p15_k8_35 ma_n_w0p42_l0p15_k8_35 mo_n_w0p42_l0p15_k8_35 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_35 me_n_w0p42_l0p15_k8_35 0 ma_n_w0p42_l0p15_k8_35 0 1
Vm_n_w0p42_l0p15_k8_35 me_n_w0p42_l0p15_k8_35 mo_n_w0p42_l0p15_k8_35 0
Im_n_w0p42_l0p15_k8_36 vdd ma_n_w0p42_l0p15_k8_36 1e-07
Xm_n_w0p42_l0p15_k8_36 ma_n_w0p42_l0p15_k8_36 mo_n_w0p42_l0p15_k8_36 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_36 me_n_w0p42_l0p15_k8_36 0 ma_n_w0p42_l0p15_k8_36 0 1
Vm_n_w0p42_l0p15_k8_36 me_n_w0p42_l0p15_k8_36 mo_n_w0p42_l0p15_k8_36 0
Im_n_w0p42_l0p15_k8_37 vdd ma_n_w0p42_l0p15_k8_37 1e-07
Xm_n_w0p42_l0p15_k8_37 ma_n_w0p42_l0p15_k8_37 mo_n_w0p42_l0p15_k8_37 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_37 me_n_w0p42_l0p15_k8_37 0 ma_n_w0p42_l0p15_k8_37 0 1
Vm_n_w0p42_l0p15_k8_37 me_n_w0p42_l0p15_k8_37 mo_n_w0p42_l0p15_k8_37 0
Im_n_w0p42_l0p15_k8_38 vdd ma_n_w0p42_l0p15_k8_38 1e-07
Xm_n_w0p42_l0p15_k8_38 ma_n_w0p42_l0p15_k8_38 mo_n_w0p42_l0p15_k8_38 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_38 me_n_w0p42_l0p15_k8_38 0 ma_n_w0p42_l0p15_k8_38 0 1
Vm_n_w0p42_l0p15_k8_38 me_n_w0p42_l0p15_k8_38 mo_n_w0p42_l0p15_k8_38 0
Im_n_w0p42_l0p15_k8_39 vdd ma_n_w0p42_l0p15_k8_39 1e-07
Xm_n_w0p42_l0p15_k8_39 ma_n_w0p42_l0p15_k8_39 mo_n_w0p42_l0p15_k8_39 vdd 0 m1_n_w0p42_l0p15_k8
Em_n_w0p42_l0p15_k8_39 me_n_w0p42_l0p15_k8_39 0 ma_n_w0p42_l0p15_k8_39 0 1
Vm_n_w0p42_l0p15_k8_39 me_n_w0p42_l0p15_k8_39 mo_n_w0p42_l0p15_k8_39 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=27
alter vdd dc=1.8
op
wrdata work/mc_sky130_tt_n2_0.txt i(Vm_n_w0p42_l0p15_k8_0) i(Vm_n_w0p42_l0p15_k8_1) i(Vm_n_w0p42_l0p15_k8_2) i(Vm_n_w0p42_l0p15_k8_3) i(Vm_n_w0p42_l0p15_k8_4) i(Vm_n_w0p42_l0p15_k8_5) i(Vm_n_w0p42_l0p15_k8_6) i(Vm_n_w0p42_l0p15_k8_7) i(Vm_n_w0p42_l0p15_k8_8) i(Vm_n_w0p42_l0p15_k8_9) i(Vm_n_w0p42_l0p15_k8_10) i(Vm_n_w0p42_l0p15_k8_11) i(Vm_n_w0p42_l0p15_k8_12) i(Vm_n_w0p42_l0p15_k8_13) i(Vm_n_w0p42_l0p15_k8_14) i(Vm_n_w0p42_l0p15_k8_15) i(Vm_n_w0p42_l0p15_k8_16) i(Vm_n_w0p42_l0p15_k8_17) i(Vm_n_w0p42_l0p15_k8_18) i(Vm_n_w0p42_l0p15_k8_19) i(Vm_n_w0p42_l0p15_k8_20) i(Vm_n_w0p42_l0p15_k8_21) i(Vm_n_w0p42_l0p15_k8_22) i(Vm_n_w0p42_l0p15_k8_23) i(Vm_n_w0p42_l0p15_k8_24) i(Vm_n_w0p42_l0p15_k8_25) i(Vm_n_w0p42_l0p15_k8_26) i(Vm_n_w0p42_l0p15_k8_27) i(Vm_n_w0p42_l0p15_k8_28) i(Vm_n_w0p42_l0p15_k8_29) i(Vm_n_w0p42_l0p15_k8_30) i(Vm_n_w0p42_l0p15_k8_31) i(Vm_n_w0p42_l0p15_k8_32) i(Vm_n_w0p42_l0p15_k8_33) i(Vm_n_w0p42_l0p15_k8_34) i(Vm_n_w0p42_l0p15_k8_35) i(Vm_n_w0p42_l0p15_k8_36) i(Vm_n_w0p42_l0p15_k8_37) i(Vm_n_w0p42_l0p15_k8_38) i(Vm_n_w0p42_l0p15_k8_39)
.endc
.end
