* sg13g2 bound, Monte Carlo pairs at 100 nA, tt, 1.2 V, 27 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
.subckt pair_n_w0p3_l0p13_k32 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p3_l0p13_k32
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs1_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs2_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs3_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs4_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs5_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs6_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs7_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs8_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs9_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs10_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs11_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs12_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs13_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs14_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs15_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs16_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs17_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs18_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs19_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs20_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs21_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs22_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs23_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs24_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs25_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs26_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs27_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs28_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs29_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs30_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs31_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs32_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs33_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs34_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs35_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs36_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs37_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs38_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
Xs39_n_w0p3_l0p13_k32 vdd pair_n_w0p3_l0p13_k32
.subckt pair_n_w0p5_l0p13_k2 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p5_l0p13_k2
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs1_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs2_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs3_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs4_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs5_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs6_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs7_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs8_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs9_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs10_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs11_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs12_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs13_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs14_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs15_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs16_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs17_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs18_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs19_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs20_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs21_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs22_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs23_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs24_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs25_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs26_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs27_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs28_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs29_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs30_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs31_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs32_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs33_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs34_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs35_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs36_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs37_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs38_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
Xs39_n_w0p5_l0p13_k2 vdd pair_n_w0p5_l0p13_k2
.subckt pair_n_w0p5_l0p13_k4 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p5_l0p13_k4
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs1_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs2_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs3_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs4_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs5_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs6_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs7_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs8_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs9_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs10_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs11_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs12_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs13_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs14_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs15_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs16_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs17_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs18_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs19_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs20_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs21_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs22_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs23_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs24_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs25_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs26_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs27_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs28_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs29_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs30_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs31_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs32_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs33_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs34_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs35_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs36_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs37_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs38_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
Xs39_n_w0p5_l0p13_k4 vdd pair_n_w0p5_l0p13_k4
.subckt pair_n_w0p5_l0p13_k8 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p5_l0p13_k8
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs1_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs2_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs3_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs4_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs5_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs6_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs7_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs8_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs9_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs10_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs11_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs12_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs13_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs14_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs15_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs16_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs17_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs18_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs19_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs20_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs21_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs22_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs23_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs24_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs25_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs26_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs27_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs28_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs29_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs30_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs31_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs32_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs33_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs34_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs35_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs36_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs37_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs38_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
Xs39_n_w0p5_l0p13_k8 vdd pair_n_w0p5_l0p13_k8
.subckt pair_n_w0p5_l0p13_k16 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p5_l0p13_k16
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs1_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs2_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs3_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs4_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs5_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs6_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs7_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs8_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs9_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs10_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs11_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs12_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs13_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs14_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs15_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs16_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs17_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs18_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs19_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs20_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs21_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs22_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs23_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs24_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs25_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs26_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs27_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs28_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs29_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs30_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs31_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs32_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs33_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs34_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs35_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs36_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs37_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs38_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
Xs39_n_w0p5_l0p13_k16 vdd pair_n_w0p5_l0p13_k16
.subckt pair_n_w0p5_l0p13_k32 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p5_l0p13_k32
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs1_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs2_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs3_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs4_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs5_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs6_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs7_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs8_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs9_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs10_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs11_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs12_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs13_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs14_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs15_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs16_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs17_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs18_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs19_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs20_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs21_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs22_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs23_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs24_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs25_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs26_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs27_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs28_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs29_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs30_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs31_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs32_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs33_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs34_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs35_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs36_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs37_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs38_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
Xs39_n_w0p5_l0p13_k32 vdd pair_n_w0p5_l0p13_k32
.subckt pair_n_w1_l0p13_k2 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p13_k2
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs1_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs2_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs3_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs4_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs5_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs6_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs7_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs8_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs9_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs10_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs11_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs12_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs13_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs14_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs15_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs16_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs17_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs18_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs19_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs20_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs21_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs22_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs23_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs24_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs25_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs26_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs27_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs28_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs29_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs30_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs31_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs32_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs33_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs34_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs35_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs36_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs37_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs38_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
Xs39_n_w1_l0p13_k2 vdd pair_n_w1_l0p13_k2
.subckt pair_n_w1_l0p13_k4 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p13_k4
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs1_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs2_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs3_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs4_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs5_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs6_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs7_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs8_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs9_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs10_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs11_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs12_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs13_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs14_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs15_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs16_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs17_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs18_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs19_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs20_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs21_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs22_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs23_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs24_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs25_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs26_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs27_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs28_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs29_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs30_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs31_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs32_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs33_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs34_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs35_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs36_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs37_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs38_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
Xs39_n_w1_l0p13_k4 vdd pair_n_w1_l0p13_k4
.subckt pair_n_w1_l0p13_k8 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p13_k8
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs1_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs2_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs3_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs4_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs5_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs6_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs7_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs8_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs9_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs10_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs11_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs12_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs13_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs14_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs15_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs16_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs17_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs18_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs19_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs20_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs21_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs22_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs23_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs24_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs25_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs26_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs27_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs28_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs29_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs30_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs31_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs32_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs33_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs34_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs35_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs36_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs37_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs38_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
Xs39_n_w1_l0p13_k8 vdd pair_n_w1_l0p13_k8
.subckt pair_n_w1_l0p13_k16 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p13_k16
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs1_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs2_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs3_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs4_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs5_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs6_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs7_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs8_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs9_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs10_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs11_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs12_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs13_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs14_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs15_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs16_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs17_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs18_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs19_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs20_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs21_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs22_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs23_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs24_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs25_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs26_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs27_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs28_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs29_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs30_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs31_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs32_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs33_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs34_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs35_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs36_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs37_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs38_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
Xs39_n_w1_l0p13_k16 vdd pair_n_w1_l0p13_k16
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=27
alter vdd dc=1.2
op
wrdata work/mc_sg13g2_tt_n1_0.txt i(v.xs0_n_w0p3_l0p13_k32.vm) i(v.xs1_n_w0p3_l0p13_k32.vm) i(v.xs2_n_w0p3_l0p13_k32.vm) i(v.xs3_n_w0p3_l0p13_k32.vm) i(v.xs4_n_w0p3_l0p13_k32.vm) i(v.xs5_n_w0p3_l0p13_k32.vm) i(v.xs6_n_w0p3_l0p13_k32.vm) i(v.xs7_n_w0p3_l0p13_k32.vm) i(v.xs8_n_w0p3_l0p13_k32.vm) i(v.xs9_n_w0p3_l0p13_k32.vm) i(v.xs10_n_w0p3_l0p13_k32.vm) i(v.xs11_n_w0p3_l0p13_k32.vm) i(v.xs12_n_w0p3_l0p13_k32.vm) i(v.xs13_n_w0p3_l0p13_k32.vm) i(v.xs14_n_w0p3_l0p13_k32.vm) i(v.xs15_n_w0p3_l0p13_k32.vm) i(v.xs16_n_w0p3_l0p13_k32.vm) i(v.xs17_n_w0p3_l0p13_k32.vm) i(v.xs18_n_w0p3_l0p13_k32.vm) i(v.xs19_n_w0p3_l0p13_k32.vm) i(v.xs20_n_w0p3_l0p13_k32.vm) i(v.xs21_n_w0p3_l0p13_k32.vm) i(v.xs22_n_w0p3_l0p13_k32.vm) i(v.xs23_n_w0p3_l0p13_k32.vm) i(v.xs24_n_w0p3_l0p13_k32.vm) i(v.xs25_n_w0p3_l0p13_k32.vm) i(v.xs26_n_w0p3_l0p13_k32.vm) i(v.xs27_n_w0p3_l0p13_k32.vm) i(v.xs28_n_w0p3_l0p13_k32.vm) i(v.xs29_n_w0p3_l0p13_k32.vm) i(v.xs30_n_w0p3_l0p13_k32.vm) i(v.xs31_n_w0p3_l0p13_k32.vm) i(v.xs32_n_w0p3_l0p13_k32.vm) i(v.xs33_n_w0p3_l0p13_k32.vm) i(v.xs34_n_w0p3_l0p13_k32.vm) i(v.xs35_n_w0p3_l0p13_k32.vm) i(v.xs36_n_w0p3_l0p13_k32.vm) i(v.xs37_n_w0p3_l0p13_k32.vm) i(v.xs38_n_w0p3_l0p13_k32.vm) i(v.xs39_n_w0p3_l0p13_k32.vm) i(v.xs0_n_w0p5_l0p13_k2.vm) i(v.xs1_n_w0p5_l0p13_k2.vm) i(v.xs2_n_w0p5_l0p13_k2.vm) i(v.xs3_n_w0p5_l0p13_k2.vm) i(v.xs4_n_w0p5_l0p13_k2.vm) i(v.xs5_n_w0p5_l0p13_k2.vm) i(v.xs6_n_w0p5_l0p13_k2.vm) i(v.xs7_n_w0p5_l0p13_k2.vm) i(v.xs8_n_w0p5_l0p13_k2.vm) i(v.xs9_n_w0p5_l0p13_k2.vm) i(v.xs10_n_w0p5_l0p13_k2.vm) i(v.xs11_n_w0p5_l0p13_k2.vm) i(v.xs12_n_w0p5_l0p13_k2.vm) i(v.xs13_n_w0p5_l0p13_k2.vm) i(v.xs14_n_w0p5_l0p13_k2.vm) i(v.xs15_n_w0p5_l0p13_k2.vm) i(v.xs16_n_w0p5_l0p13_k2.vm) i(v.xs17_n_w0p5_l0p13_k2.vm) i(v.xs18_n_w0p5_l0p13_k2.vm) i(v.xs19_n_w0p5_l0p13_k2.vm)
wrdata work/mc_sg13g2_tt_n1_1.txt i(v.xs20_n_w0p5_l0p13_k2.vm) i(v.xs21_n_w0p5_l0p13_k2.vm) i(v.xs22_n_w0p5_l0p13_k2.vm) i(v.xs23_n_w0p5_l0p13_k2.vm) i(v.xs24_n_w0p5_l0p13_k2.vm) i(v.xs25_n_w0p5_l0p13_k2.vm) i(v.xs26_n_w0p5_l0p13_k2.vm) i(v.xs27_n_w0p5_l0p13_k2.vm) i(v.xs28_n_w0p5_l0p13_k2.vm) i(v.xs29_n_w0p5_l0p13_k2.vm) i(v.xs30_n_w0p5_l0p13_k2.vm) i(v.xs31_n_w0p5_l0p13_k2.vm) i(v.xs32_n_w0p5_l0p13_k2.vm) i(v.xs33_n_w0p5_l0p13_k2.vm) i(v.xs34_n_w0p5_l0p13_k2.vm) i(v.xs35_n_w0p5_l0p13_k2.vm) i(v.xs36_n_w0p5_l0p13_k2.vm) i(v.xs37_n_w0p5_l0p13_k2.vm) i(v.xs38_n_w0p5_l0p13_k2.vm) i(v.xs39_n_w0p5_l0p13_k2.vm) i(v.xs0_n_w0p5_l0p13_k4.vm) i(v.xs1_n_w0p5_l0p13_k4.vm) i(v.xs2_n_w0p5_l0p13_k4.vm) i(v.xs3_n_w0p5_l0p13_k4.vm) i(v.xs4_n_w0p5_l0p13_k4.vm) i(v.xs5_n_w0p5_l0p13_k4.vm) i(v.xs6_n_w0p5_l0p13_k4.vm) i(v.xs7_n_w0p5_l0p13_k4.vm) i(v.xs8_n_w0p5_l0p13_k4.vm) i(v.xs9_n_w0p5_l0p13_k4.vm) i(v.xs10_n_w0p5_l0p13_k4.vm) i(v.xs11_n_w0p5_l0p13_k4.vm) i(v.xs12_n_w0p5_l0p13_k4.vm) i(v.xs13_n_w0p5_l0p13_k4.vm) i(v.xs14_n_w0p5_l0p13_k4.vm) i(v.xs15_n_w0p5_l0p13_k4.vm) i(v.xs16_n_w0p5_l0p13_k4.vm) i(v.xs17_n_w0p5_l0p13_k4.vm) i(v.xs18_n_w0p5_l0p13_k4.vm) i(v.xs19_n_w0p5_l0p13_k4.vm) i(v.xs20_n_w0p5_l0p13_k4.vm) i(v.xs21_n_w0p5_l0p13_k4.vm) i(v.xs22_n_w0p5_l0p13_k4.vm) i(v.xs23_n_w0p5_l0p13_k4.vm) i(v.xs24_n_w0p5_l0p13_k4.vm) i(v.xs25_n_w0p5_l0p13_k4.vm) i(v.xs26_n_w0p5_l0p13_k4.vm) i(v.xs27_n_w0p5_l0p13_k4.vm) i(v.xs28_n_w0p5_l0p13_k4.vm) i(v.xs29_n_w0p5_l0p13_k4.vm) i(v.xs30_n_w0p5_l0p13_k4.vm) i(v.xs31_n_w0p5_l0p13_k4.vm) i(v.xs32_n_w0p5_l0p13_k4.vm) i(v.xs33_n_w0p5_l0p13_k4.vm) i(v.xs34_n_w0p5_l0p13_k4.vm) i(v.xs35_n_w0p5_l0p13_k4.vm) i(v.xs36_n_w0p5_l0p13_k4.vm) i(v.xs37_n_w0p5_l0p13_k4.vm) i(v.xs38_n_w0p5_l0p13_k4.vm) i(v.xs39_n_w0p5_l0p13_k4.vm)
wrdata work/mc_sg13g2_tt_n1_2.txt i(v.xs0_n_w0p5_l0p13_k8.vm) i(v.xs1_n_w0p5_l0p13_k8.vm) i(v.xs2_n_w0p5_l0p13_k8.vm) i(v.xs3_n_w0p5_l0p13_k8.vm) i(v.xs4_n_w0p5_l0p13_k8.vm) i(v.xs5_n_w0p5_l0p13_k8.vm) i(v.xs6_n_w0p5_l0p13_k8.vm) i(v.xs7_n_w0p5_l0p13_k8.vm) i(v.xs8_n_w0p5_l0p13_k8.vm) i(v.xs9_n_w0p5_l0p13_k8.vm) i(v.xs10_n_w0p5_l0p13_k8.vm) i(v.xs11_n_w0p5_l0p13_k8.vm) i(v.xs12_n_w0p5_l0p13_k8.vm) i(v.xs13_n_w0p5_l0p13_k8.vm) i(v.xs14_n_w0p5_l0p13_k8.vm) i(v.xs15_n_w0p5_l0p13_k8.vm) i(v.xs16_n_w0p5_l0p13_k8.vm) i(v.xs17_n_w0p5_l0p13_k8.vm) i(v.xs18_n_w0p5_l0p13_k8.vm) i(v.xs19_n_w0p5_l0p13_k8.vm) i(v.xs20_n_w0p5_l0p13_k8.vm) i(v.xs21_n_w0p5_l0p13_k8.vm) i(v.xs22_n_w0p5_l0p13_k8.vm) i(v.xs23_n_w0p5_l0p13_k8.vm) i(v.xs24_n_w0p5_l0p13_k8.vm) i(v.xs25_n_w0p5_l0p13_k8.vm) i(v.xs26_n_w0p5_l0p13_k8.vm) i(v.xs27_n_w0p5_l0p13_k8.vm) i(v.xs28_n_w0p5_l0p13_k8.vm) i(v.xs29_n_w0p5_l0p13_k8.vm) i(v.xs30_n_w0p5_l0p13_k8.vm) i(v.xs31_n_w0p5_l0p13_k8.vm) i(v.xs32_n_w0p5_l0p13_k8.vm) i(v.xs33_n_w0p5_l0p13_k8.vm) i(v.xs34_n_w0p5_l0p13_k8.vm) i(v.xs35_n_w0p5_l0p13_k8.vm) i(v.xs36_n_w0p5_l0p13_k8.vm) i(v.xs37_n_w0p5_l0p13_k8.vm) i(v.xs38_n_w0p5_l0p13_k8.vm) i(v.xs39_n_w0p5_l0p13_k8.vm) i(v.xs0_n_w0p5_l0p13_k16.vm) i(v.xs1_n_w0p5_l0p13_k16.vm) i(v.xs2_n_w0p5_l0p13_k16.vm) i(v.xs3_n_w0p5_l0p13_k16.vm) i(v.xs4_n_w0p5_l0p13_k16.vm) i(v.xs5_n_w0p5_l0p13_k16.vm) i(v.xs6_n_w0p5_l0p13_k16.vm) i(v.xs7_n_w0p5_l0p13_k16.vm) i(v.xs8_n_w0p5_l0p13_k16.vm) i(v.xs9_n_w0p5_l0p13_k16.vm) i(v.xs10_n_w0p5_l0p13_k16.vm) i(v.xs11_n_w0p5_l0p13_k16.vm) i(v.xs12_n_w0p5_l0p13_k16.vm) i(v.xs13_n_w0p5_l0p13_k16.vm) i(v.xs14_n_w0p5_l0p13_k16.vm) i(v.xs15_n_w0p5_l0p13_k16.vm) i(v.xs16_n_w0p5_l0p13_k16.vm) i(v.xs17_n_w0p5_l0p13_k16.vm) i(v.xs18_n_w0p5_l0p13_k16.vm) i(v.xs19_n_w0p5_l0p13_k16.vm)
wrdata work/mc_sg13g2_tt_n1_3.txt i(v.xs20_n_w0p5_l0p13_k16.vm) i(v.xs21_n_w0p5_l0p13_k16.vm) i(v.xs22_n_w0p5_l0p13_k16.vm) i(v.xs23_n_w0p5_l0p13_k16.vm) i(v.xs24_n_w0p5_l0p13_k16.vm) i(v.xs25_n_w0p5_l0p13_k16.vm) i(v.xs26_n_w0p5_l0p13_k16.vm) i(v.xs27_n_w0p5_l0p13_k16.vm) i(v.xs28_n_w0p5_l0p13_k16.vm) i(v.xs29_n_w0p5_l0p13_k16.vm) i(v.xs30_n_w0p5_l0p13_k16.vm) i(v.xs31_n_w0p5_l0p13_k16.vm) i(v.xs32_n_w0p5_l0p13_k16.vm) i(v.xs33_n_w0p5_l0p13_k16.vm) i(v.xs34_n_w0p5_l0p13_k16.vm) i(v.xs35_n_w0p5_l0p13_k16.vm) i(v.xs36_n_w0p5_l0p13_k16.vm) i(v.xs37_n_w0p5_l0p13_k16.vm) i(v.xs38_n_w0p5_l0p13_k16.vm) i(v.xs39_n_w0p5_l0p13_k16.vm) i(v.xs0_n_w0p5_l0p13_k32.vm) i(v.xs1_n_w0p5_l0p13_k32.vm) i(v.xs2_n_w0p5_l0p13_k32.vm) i(v.xs3_n_w0p5_l0p13_k32.vm) i(v.xs4_n_w0p5_l0p13_k32.vm) i(v.xs5_n_w0p5_l0p13_k32.vm) i(v.xs6_n_w0p5_l0p13_k32.vm) i(v.xs7_n_w0p5_l0p13_k32.vm) i(v.xs8_n_w0p5_l0p13_k32.vm) i(v.xs9_n_w0p5_l0p13_k32.vm) i(v.xs10_n_w0p5_l0p13_k32.vm) i(v.xs11_n_w0p5_l0p13_k32.vm) i(v.xs12_n_w0p5_l0p13_k32.vm) i(v.xs13_n_w0p5_l0p13_k32.vm) i(v.xs14_n_w0p5_l0p13_k32.vm) i(v.xs15_n_w0p5_l0p13_k32.vm) i(v.xs16_n_w0p5_l0p13_k32.vm) i(v.xs17_n_w0p5_l0p13_k32.vm) i(v.xs18_n_w0p5_l0p13_k32.vm) i(v.xs19_n_w0p5_l0p13_k32.vm) i(v.xs20_n_w0p5_l0p13_k32.vm) i(v.xs21_n_w0p5_l0p13_k32.vm) i(v.xs22_n_w0p5_l0p13_k32.vm) i(v.xs23_n_w0p5_l0p13_k32.vm) i(v.xs24_n_w0p5_l0p13_k32.vm) i(v.xs25_n_w0p5_l0p13_k32.vm) i(v.xs26_n_w0p5_l0p13_k32.vm) i(v.xs27_n_w0p5_l0p13_k32.vm) i(v.xs28_n_w0p5_l0p13_k32.vm) i(v.xs29_n_w0p5_l0p13_k32.vm) i(v.xs30_n_w0p5_l0p13_k32.vm) i(v.xs31_n_w0p5_l0p13_k32.vm) i(v.xs32_n_w0p5_l0p13_k32.vm) i(v.xs33_n_w0p5_l0p13_k32.vm) i(v.xs34_n_w0p5_l0p13_k32.vm) i(v.xs35_n_w0p5_l0p13_k32.vm) i(v.xs36_n_w0p5_l0p13_k32.vm) i(v.xs37_n_w0p5_l0p13_k32.vm) i(v.xs38_n_w0p5_l0p13_k32.vm) i(v.xs39_n_w0p5_l0p13_k32.vm)
wrdata work/mc_sg13g2_tt_n1_4.txt i(v.xs0_n_w1_l0p13_k2.vm) i(v.xs1_n_w1_l0p13_k2.vm) i(v.xs2_n_w1_l0p13_k2.vm) i(v.xs3_n_w1_l0p13_k2.vm) i(v.xs4_n_w1_l0p13_k2.vm) i(v.xs5_n_w1_l0p13_k2.vm) i(v.xs6_n_w1_l0p13_k2.vm) i(v.xs7_n_w1_l0p13_k2.vm) i(v.xs8_n_w1_l0p13_k2.vm) i(v.xs9_n_w1_l0p13_k2.vm) i(v.xs10_n_w1_l0p13_k2.vm) i(v.xs11_n_w1_l0p13_k2.vm) i(v.xs12_n_w1_l0p13_k2.vm) i(v.xs13_n_w1_l0p13_k2.vm) i(v.xs14_n_w1_l0p13_k2.vm) i(v.xs15_n_w1_l0p13_k2.vm) i(v.xs16_n_w1_l0p13_k2.vm) i(v.xs17_n_w1_l0p13_k2.vm) i(v.xs18_n_w1_l0p13_k2.vm) i(v.xs19_n_w1_l0p13_k2.vm) i(v.xs20_n_w1_l0p13_k2.vm) i(v.xs21_n_w1_l0p13_k2.vm) i(v.xs22_n_w1_l0p13_k2.vm) i(v.xs23_n_w1_l0p13_k2.vm) i(v.xs24_n_w1_l0p13_k2.vm) i(v.xs25_n_w1_l0p13_k2.vm) i(v.xs26_n_w1_l0p13_k2.vm) i(v.xs27_n_w1_l0p13_k2.vm) i(v.xs28_n_w1_l0p13_k2.vm) i(v.xs29_n_w1_l0p13_k2.vm) i(v.xs30_n_w1_l0p13_k2.vm) i(v.xs31_n_w1_l0p13_k2.vm) i(v.xs32_n_w1_l0p13_k2.vm) i(v.xs33_n_w1_l0p13_k2.vm) i(v.xs34_n_w1_l0p13_k2.vm) i(v.xs35_n_w1_l0p13_k2.vm) i(v.xs36_n_w1_l0p13_k2.vm) i(v.xs37_n_w1_l0p13_k2.vm) i(v.xs38_n_w1_l0p13_k2.vm) i(v.xs39_n_w1_l0p13_k2.vm) i(v.xs0_n_w1_l0p13_k4.vm) i(v.xs1_n_w1_l0p13_k4.vm) i(v.xs2_n_w1_l0p13_k4.vm) i(v.xs3_n_w1_l0p13_k4.vm) i(v.xs4_n_w1_l0p13_k4.vm) i(v.xs5_n_w1_l0p13_k4.vm) i(v.xs6_n_w1_l0p13_k4.vm) i(v.xs7_n_w1_l0p13_k4.vm) i(v.xs8_n_w1_l0p13_k4.vm) i(v.xs9_n_w1_l0p13_k4.vm) i(v.xs10_n_w1_l0p13_k4.vm) i(v.xs11_n_w1_l0p13_k4.vm) i(v.xs12_n_w1_l0p13_k4.vm) i(v.xs13_n_w1_l0p13_k4.vm) i(v.xs14_n_w1_l0p13_k4.vm) i(v.xs15_n_w1_l0p13_k4.vm) i(v.xs16_n_w1_l0p13_k4.vm) i(v.xs17_n_w1_l0p13_k4.vm) i(v.xs18_n_w1_l0p13_k4.vm) i(v.xs19_n_w1_l0p13_k4.vm)
wrdata work/mc_sg13g2_tt_n1_5.txt i(v.xs20_n_w1_l0p13_k4.vm) i(v.xs21_n_w1_l0p13_k4.vm) i(v.xs22_n_w1_l0p13_k4.vm) i(v.xs23_n_w1_l0p13_k4.vm) i(v.xs24_n_w1_l0p13_k4.vm) i(v.xs25_n_w1_l0p13_k4.vm) i(v.xs26_n_w1_l0p13_k4.vm) i(v.xs27_n_w1_l0p13_k4.vm) i(v.xs28_n_w1_l0p13_k4.vm) i(v.xs29_n_w1_l0p13_k4.vm) i(v.xs30_n_w1_l0p13_k4.vm) i(v.xs31_n_w1_l0p13_k4.vm) i(v.xs32_n_w1_l0p13_k4.vm) i(v.xs33_n_w1_l0p13_k4.vm) i(v.xs34_n_w1_l0p13_k4.vm) i(v.xs35_n_w1_l0p13_k4.vm) i(v.xs36_n_w1_l0p13_k4.vm) i(v.xs37_n_w1_l0p13_k4.vm) i(v.xs38_n_w1_l0p13_k4.vm) i(v.xs39_n_w1_l0p13_k4.vm) i(v.xs0_n_w1_l0p13_k8.vm) i(v.xs1_n_w1_l0p13_k8.vm) i(v.xs2_n_w1_l0p13_k8.vm) i(v.xs3_n_w1_l0p13_k8.vm) i(v.xs4_n_w1_l0p13_k8.vm) i(v.xs5_n_w1_l0p13_k8.vm) i(v.xs6_n_w1_l0p13_k8.vm) i(v.xs7_n_w1_l0p13_k8.vm) i(v.xs8_n_w1_l0p13_k8.vm) i(v.xs9_n_w1_l0p13_k8.vm) i(v.xs10_n_w1_l0p13_k8.vm) i(v.xs11_n_w1_l0p13_k8.vm) i(v.xs12_n_w1_l0p13_k8.vm) i(v.xs13_n_w1_l0p13_k8.vm) i(v.xs14_n_w1_l0p13_k8.vm) i(v.xs15_n_w1_l0p13_k8.vm) i(v.xs16_n_w1_l0p13_k8.vm) i(v.xs17_n_w1_l0p13_k8.vm) i(v.xs18_n_w1_l0p13_k8.vm) i(v.xs19_n_w1_l0p13_k8.vm) i(v.xs20_n_w1_l0p13_k8.vm) i(v.xs21_n_w1_l0p13_k8.vm) i(v.xs22_n_w1_l0p13_k8.vm) i(v.xs23_n_w1_l0p13_k8.vm) i(v.xs24_n_w1_l0p13_k8.vm) i(v.xs25_n_w1_l0p13_k8.vm) i(v.xs26_n_w1_l0p13_k8.vm) i(v.xs27_n_w1_l0p13_k8.vm) i(v.xs28_n_w1_l0p13_k8.vm) i(v.xs29_n_w1_l0p13_k8.vm) i(v.xs30_n_w1_l0p13_k8.vm) i(v.xs31_n_w1_l0p13_k8.vm) i(v.xs32_n_w1_l0p13_k8.vm) i(v.xs33_n_w1_l0p13_k8.vm) i(v.xs34_n_w1_l0p13_k8.vm) i(v.xs35_n_w1_l0p13_k8.vm) i(v.xs36_n_w1_l0p13_k8.vm) i(v.xs37_n_w1_l0p13_k8.vm) i(v.xs38_n_w1_l0p13_k8.vm) i(v.xs39_n_w1_l0p13_k8.vm)
wrdata work/mc_sg13g2_tt_n1_6.txt i(v.xs0_n_w1_l0p13_k16.vm) i(v.xs1_n_w1_l0p13_k16.vm) i(v.xs2_n_w1_l0p13_k16.vm) i(v.xs3_n_w1_l0p13_k16.vm) i(v.xs4_n_w1_l0p13_k16.vm) i(v.xs5_n_w1_l0p13_k16.vm) i(v.xs6_n_w1_l0p13_k16.vm) i(v.xs7_n_w1_l0p13_k16.vm) i(v.xs8_n_w1_l0p13_k16.vm) i(v.xs9_n_w1_l0p13_k16.vm) i(v.xs10_n_w1_l0p13_k16.vm) i(v.xs11_n_w1_l0p13_k16.vm) i(v.xs12_n_w1_l0p13_k16.vm) i(v.xs13_n_w1_l0p13_k16.vm) i(v.xs14_n_w1_l0p13_k16.vm) i(v.xs15_n_w1_l0p13_k16.vm) i(v.xs16_n_w1_l0p13_k16.vm) i(v.xs17_n_w1_l0p13_k16.vm) i(v.xs18_n_w1_l0p13_k16.vm) i(v.xs19_n_w1_l0p13_k16.vm) i(v.xs20_n_w1_l0p13_k16.vm) i(v.xs21_n_w1_l0p13_k16.vm) i(v.xs22_n_w1_l0p13_k16.vm) i(v.xs23_n_w1_l0p13_k16.vm) i(v.xs24_n_w1_l0p13_k16.vm) i(v.xs25_n_w1_l0p13_k16.vm) i(v.xs26_n_w1_l0p13_k16.vm) i(v.xs27_n_w1_l0p13_k16.vm) i(v.xs28_n_w1_l0p13_k16.vm) i(v.xs29_n_w1_l0p13_k16.vm) i(v.xs30_n_w1_l0p13_k16.vm) i(v.xs31_n_w1_l0p13_k16.vm) i(v.xs32_n_w1_l0p13_k16.vm) i(v.xs33_n_w1_l0p13_k16.vm) i(v.xs34_n_w1_l0p13_k16.vm) i(v.xs35_n_w1_l0p13_k16.vm) i(v.xs36_n_w1_l0p13_k16.vm) i(v.xs37_n_w1_l0p13_k16.vm) i(v.xs38_n_w1_l0p13_k16.vm) i(v.xs39_n_w1_l0p13_k16.vm)
.endc
.end
