* sky130 bound, Monte Carlo pairs at 100 nA, tt, 1.8 V, 27 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
.subckt pair_n_w0p42_l0p15 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l0p15
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs1_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs2_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs3_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs4_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs5_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs6_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs7_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs8_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs9_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs10_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs11_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs12_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs13_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs14_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs15_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs16_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs17_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs18_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs19_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs20_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs21_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs22_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs23_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs24_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs25_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs26_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs27_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs28_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs29_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs30_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs31_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs32_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs33_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs34_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs35_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs36_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs37_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs38_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
Xs39_n_w0p42_l0p15 vdd pair_n_w0p42_l0p15
.subckt pair_n_w0p42_l0p5 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l0p5
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs1_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs2_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs3_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs4_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs5_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs6_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs7_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs8_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs9_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs10_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs11_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs12_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs13_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs14_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs15_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs16_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs17_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs18_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs19_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs20_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs21_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs22_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs23_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs24_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs25_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs26_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs27_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs28_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs29_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs30_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs31_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs32_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs33_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs34_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs35_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs36_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs37_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs38_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
Xs39_n_w0p42_l0p5 vdd pair_n_w0p42_l0p5
.subckt pair_n_w0p42_l1 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l1
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs1_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs2_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs3_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs4_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs5_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs6_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs7_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs8_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs9_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs10_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs11_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs12_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs13_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs14_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs15_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs16_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs17_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs18_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs19_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs20_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs21_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs22_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs23_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs24_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs25_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs26_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs27_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs28_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs29_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs30_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs31_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs32_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs33_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs34_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs35_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs36_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs37_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs38_n_w0p42_l1 vdd pair_n_w0p42_l1
Xs39_n_w0p42_l1 vdd pair_n_w0p42_l1
.subckt pair_n_w0p42_l2 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l2
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs1_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs2_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs3_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs4_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs5_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs6_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs7_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs8_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs9_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs10_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs11_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs12_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs13_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs14_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs15_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs16_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs17_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs18_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs19_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs20_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs21_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs22_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs23_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs24_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs25_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs26_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs27_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs28_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs29_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs30_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs31_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs32_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs33_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs34_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs35_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs36_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs37_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs38_n_w0p42_l2 vdd pair_n_w0p42_l2
Xs39_n_w0p42_l2 vdd pair_n_w0p42_l2
.subckt pair_n_w0p42_l4 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l4
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs1_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs2_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs3_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs4_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs5_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs6_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs7_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs8_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs9_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs10_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs11_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs12_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs13_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs14_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs15_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs16_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs17_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs18_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs19_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs20_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs21_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs22_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs23_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs24_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs25_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs26_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs27_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs28_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs29_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs30_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs31_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs32_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs33_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs34_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs35_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs36_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs37_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs38_n_w0p42_l4 vdd pair_n_w0p42_l4
Xs39_n_w0p42_l4 vdd pair_n_w0p42_l4
.subckt pair_n_w0p42_l8 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l8
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs1_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs2_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs3_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs4_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs5_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs6_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs7_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs8_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs9_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs10_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs11_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs12_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs13_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs14_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs15_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs16_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs17_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs18_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs19_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs20_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs21_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs22_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs23_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs24_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs25_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs26_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs27_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs28_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs29_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs30_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs31_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs32_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs33_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs34_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs35_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs36_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs37_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs38_n_w0p42_l8 vdd pair_n_w0p42_l8
Xs39_n_w0p42_l8 vdd pair_n_w0p42_l8
.subckt pair_n_w0p42_l15 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l15
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs1_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs2_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs3_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs4_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs5_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs6_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs7_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs8_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs9_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs10_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs11_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs12_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs13_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs14_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs15_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs16_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs17_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs18_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs19_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs20_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs21_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs22_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs23_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs24_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs25_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs26_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs27_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs28_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs29_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs30_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs31_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs32_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs33_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs34_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs35_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs36_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs37_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs38_n_w0p42_l15 vdd pair_n_w0p42_l15
Xs39_n_w0p42_l15 vdd pair_n_w0p42_l15
.subckt pair_n_w1_l0p15 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p15
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs1_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs2_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs3_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs4_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs5_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs6_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs7_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs8_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs9_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs10_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs11_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs12_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs13_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs14_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs15_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs16_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs17_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs18_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs19_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs20_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs21_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs22_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs23_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs24_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs25_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs26_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs27_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs28_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs29_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs30_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs31_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs32_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs33_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs34_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs35_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs36_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs37_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs38_n_w1_l0p15 vdd pair_n_w1_l0p15
Xs39_n_w1_l0p15 vdd pair_n_w1_l0p15
.subckt pair_n_w1_l0p5 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l0p5
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs1_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs2_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs3_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs4_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs5_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs6_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs7_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs8_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs9_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs10_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs11_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs12_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs13_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs14_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs15_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs16_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs17_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs18_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs19_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs20_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs21_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs22_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs23_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs24_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs25_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs26_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs27_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs28_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs29_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs30_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs31_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs32_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs33_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs34_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs35_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs36_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs37_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs38_n_w1_l0p5 vdd pair_n_w1_l0p5
Xs39_n_w1_l0p5 vdd pair_n_w1_l0p5
.subckt pair_n_w1_l1 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l1
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l1 vdd pair_n_w1_l1
Xs1_n_w1_l1 vdd pair_n_w1_l1
Xs2_n_w1_l1 vdd pair_n_w1_l1
Xs3_n_w1_l1 vdd pair_n_w1_l1
Xs4_n_w1_l1 vdd pair_n_w1_l1
Xs5_n_w1_l1 vdd pair_n_w1_l1
Xs6_n_w1_l1 vdd pair_n_w1_l1
Xs7_n_w1_l1 vdd pair_n_w1_l1
Xs8_n_w1_l1 vdd pair_n_w1_l1
Xs9_n_w1_l1 vdd pair_n_w1_l1
Xs10_n_w1_l1 vdd pair_n_w1_l1
Xs11_n_w1_l1 vdd pair_n_w1_l1
Xs12_n_w1_l1 vdd pair_n_w1_l1
Xs13_n_w1_l1 vdd pair_n_w1_l1
Xs14_n_w1_l1 vdd pair_n_w1_l1
Xs15_n_w1_l1 vdd pair_n_w1_l1
Xs16_n_w1_l1 vdd pair_n_w1_l1
Xs17_n_w1_l1 vdd pair_n_w1_l1
Xs18_n_w1_l1 vdd pair_n_w1_l1
Xs19_n_w1_l1 vdd pair_n_w1_l1
Xs20_n_w1_l1 vdd pair_n_w1_l1
Xs21_n_w1_l1 vdd pair_n_w1_l1
Xs22_n_w1_l1 vdd pair_n_w1_l1
Xs23_n_w1_l1 vdd pair_n_w1_l1
Xs24_n_w1_l1 vdd pair_n_w1_l1
Xs25_n_w1_l1 vdd pair_n_w1_l1
Xs26_n_w1_l1 vdd pair_n_w1_l1
Xs27_n_w1_l1 vdd pair_n_w1_l1
Xs28_n_w1_l1 vdd pair_n_w1_l1
Xs29_n_w1_l1 vdd pair_n_w1_l1
Xs30_n_w1_l1 vdd pair_n_w1_l1
Xs31_n_w1_l1 vdd pair_n_w1_l1
Xs32_n_w1_l1 vdd pair_n_w1_l1
Xs33_n_w1_l1 vdd pair_n_w1_l1
Xs34_n_w1_l1 vdd pair_n_w1_l1
Xs35_n_w1_l1 vdd pair_n_w1_l1
Xs36_n_w1_l1 vdd pair_n_w1_l1
Xs37_n_w1_l1 vdd pair_n_w1_l1
Xs38_n_w1_l1 vdd pair_n_w1_l1
Xs39_n_w1_l1 vdd pair_n_w1_l1
.subckt pair_n_w1_l2 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l2
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l2 vdd pair_n_w1_l2
Xs1_n_w1_l2 vdd pair_n_w1_l2
Xs2_n_w1_l2 vdd pair_n_w1_l2
Xs3_n_w1_l2 vdd pair_n_w1_l2
Xs4_n_w1_l2 vdd pair_n_w1_l2
Xs5_n_w1_l2 vdd pair_n_w1_l2
Xs6_n_w1_l2 vdd pair_n_w1_l2
Xs7_n_w1_l2 vdd pair_n_w1_l2
Xs8_n_w1_l2 vdd pair_n_w1_l2
Xs9_n_w1_l2 vdd pair_n_w1_l2
Xs10_n_w1_l2 vdd pair_n_w1_l2
Xs11_n_w1_l2 vdd pair_n_w1_l2
Xs12_n_w1_l2 vdd pair_n_w1_l2
Xs13_n_w1_l2 vdd pair_n_w1_l2
Xs14_n_w1_l2 vdd pair_n_w1_l2
Xs15_n_w1_l2 vdd pair_n_w1_l2
Xs16_n_w1_l2 vdd pair_n_w1_l2
Xs17_n_w1_l2 vdd pair_n_w1_l2
Xs18_n_w1_l2 vdd pair_n_w1_l2
Xs19_n_w1_l2 vdd pair_n_w1_l2
Xs20_n_w1_l2 vdd pair_n_w1_l2
Xs21_n_w1_l2 vdd pair_n_w1_l2
Xs22_n_w1_l2 vdd pair_n_w1_l2
Xs23_n_w1_l2 vdd pair_n_w1_l2
Xs24_n_w1_l2 vdd pair_n_w1_l2
Xs25_n_w1_l2 vdd pair_n_w1_l2
Xs26_n_w1_l2 vdd pair_n_w1_l2
Xs27_n_w1_l2 vdd pair_n_w1_l2
Xs28_n_w1_l2 vdd pair_n_w1_l2
Xs29_n_w1_l2 vdd pair_n_w1_l2
Xs30_n_w1_l2 vdd pair_n_w1_l2
Xs31_n_w1_l2 vdd pair_n_w1_l2
Xs32_n_w1_l2 vdd pair_n_w1_l2
Xs33_n_w1_l2 vdd pair_n_w1_l2
Xs34_n_w1_l2 vdd pair_n_w1_l2
Xs35_n_w1_l2 vdd pair_n_w1_l2
Xs36_n_w1_l2 vdd pair_n_w1_l2
Xs37_n_w1_l2 vdd pair_n_w1_l2
Xs38_n_w1_l2 vdd pair_n_w1_l2
Xs39_n_w1_l2 vdd pair_n_w1_l2
.subckt pair_n_w1_l4 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l4
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l4 vdd pair_n_w1_l4
Xs1_n_w1_l4 vdd pair_n_w1_l4
Xs2_n_w1_l4 vdd pair_n_w1_l4
Xs3_n_w1_l4 vdd pair_n_w1_l4
Xs4_n_w1_l4 vdd pair_n_w1_l4
Xs5_n_w1_l4 vdd pair_n_w1_l4
Xs6_n_w1_l4 vdd pair_n_w1_l4
Xs7_n_w1_l4 vdd pair_n_w1_l4
Xs8_n_w1_l4 vdd pair_n_w1_l4
Xs9_n_w1_l4 vdd pair_n_w1_l4
Xs10_n_w1_l4 vdd pair_n_w1_l4
Xs11_n_w1_l4 vdd pair_n_w1_l4
Xs12_n_w1_l4 vdd pair_n_w1_l4
Xs13_n_w1_l4 vdd pair_n_w1_l4
Xs14_n_w1_l4 vdd pair_n_w1_l4
Xs15_n_w1_l4 vdd pair_n_w1_l4
Xs16_n_w1_l4 vdd pair_n_w1_l4
Xs17_n_w1_l4 vdd pair_n_w1_l4
Xs18_n_w1_l4 vdd pair_n_w1_l4
Xs19_n_w1_l4 vdd pair_n_w1_l4
Xs20_n_w1_l4 vdd pair_n_w1_l4
Xs21_n_w1_l4 vdd pair_n_w1_l4
Xs22_n_w1_l4 vdd pair_n_w1_l4
Xs23_n_w1_l4 vdd pair_n_w1_l4
Xs24_n_w1_l4 vdd pair_n_w1_l4
Xs25_n_w1_l4 vdd pair_n_w1_l4
Xs26_n_w1_l4 vdd pair_n_w1_l4
Xs27_n_w1_l4 vdd pair_n_w1_l4
Xs28_n_w1_l4 vdd pair_n_w1_l4
Xs29_n_w1_l4 vdd pair_n_w1_l4
Xs30_n_w1_l4 vdd pair_n_w1_l4
Xs31_n_w1_l4 vdd pair_n_w1_l4
Xs32_n_w1_l4 vdd pair_n_w1_l4
Xs33_n_w1_l4 vdd pair_n_w1_l4
Xs34_n_w1_l4 vdd pair_n_w1_l4
Xs35_n_w1_l4 vdd pair_n_w1_l4
Xs36_n_w1_l4 vdd pair_n_w1_l4
Xs37_n_w1_l4 vdd pair_n_w1_l4
Xs38_n_w1_l4 vdd pair_n_w1_l4
Xs39_n_w1_l4 vdd pair_n_w1_l4
.subckt pair_n_w1_l8 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l8
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l8 vdd pair_n_w1_l8
Xs1_n_w1_l8 vdd pair_n_w1_l8
Xs2_n_w1_l8 vdd pair_n_w1_l8
Xs3_n_w1_l8 vdd pair_n_w1_l8
Xs4_n_w1_l8 vdd pair_n_w1_l8
Xs5_n_w1_l8 vdd pair_n_w1_l8
Xs6_n_w1_l8 vdd pair_n_w1_l8
Xs7_n_w1_l8 vdd pair_n_w1_l8
Xs8_n_w1_l8 vdd pair_n_w1_l8
Xs9_n_w1_l8 vdd pair_n_w1_l8
Xs10_n_w1_l8 vdd pair_n_w1_l8
Xs11_n_w1_l8 vdd pair_n_w1_l8
Xs12_n_w1_l8 vdd pair_n_w1_l8
Xs13_n_w1_l8 vdd pair_n_w1_l8
Xs14_n_w1_l8 vdd pair_n_w1_l8
Xs15_n_w1_l8 vdd pair_n_w1_l8
Xs16_n_w1_l8 vdd pair_n_w1_l8
Xs17_n_w1_l8 vdd pair_n_w1_l8
Xs18_n_w1_l8 vdd pair_n_w1_l8
Xs19_n_w1_l8 vdd pair_n_w1_l8
Xs20_n_w1_l8 vdd pair_n_w1_l8
Xs21_n_w1_l8 vdd pair_n_w1_l8
Xs22_n_w1_l8 vdd pair_n_w1_l8
Xs23_n_w1_l8 vdd pair_n_w1_l8
Xs24_n_w1_l8 vdd pair_n_w1_l8
Xs25_n_w1_l8 vdd pair_n_w1_l8
Xs26_n_w1_l8 vdd pair_n_w1_l8
Xs27_n_w1_l8 vdd pair_n_w1_l8
Xs28_n_w1_l8 vdd pair_n_w1_l8
Xs29_n_w1_l8 vdd pair_n_w1_l8
Xs30_n_w1_l8 vdd pair_n_w1_l8
Xs31_n_w1_l8 vdd pair_n_w1_l8
Xs32_n_w1_l8 vdd pair_n_w1_l8
Xs33_n_w1_l8 vdd pair_n_w1_l8
Xs34_n_w1_l8 vdd pair_n_w1_l8
Xs35_n_w1_l8 vdd pair_n_w1_l8
Xs36_n_w1_l8 vdd pair_n_w1_l8
Xs37_n_w1_l8 vdd pair_n_w1_l8
Xs38_n_w1_l8 vdd pair_n_w1_l8
Xs39_n_w1_l8 vdd pair_n_w1_l8
.subckt pair_n_w1_l15 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w1_l15
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w1_l15 vdd pair_n_w1_l15
Xs1_n_w1_l15 vdd pair_n_w1_l15
Xs2_n_w1_l15 vdd pair_n_w1_l15
Xs3_n_w1_l15 vdd pair_n_w1_l15
Xs4_n_w1_l15 vdd pair_n_w1_l15
Xs5_n_w1_l15 vdd pair_n_w1_l15
Xs6_n_w1_l15 vdd pair_n_w1_l15
Xs7_n_w1_l15 vdd pair_n_w1_l15
Xs8_n_w1_l15 vdd pair_n_w1_l15
Xs9_n_w1_l15 vdd pair_n_w1_l15
Xs10_n_w1_l15 vdd pair_n_w1_l15
Xs11_n_w1_l15 vdd pair_n_w1_l15
Xs12_n_w1_l15 vdd pair_n_w1_l15
Xs13_n_w1_l15 vdd pair_n_w1_l15
Xs14_n_w1_l15 vdd pair_n_w1_l15
Xs15_n_w1_l15 vdd pair_n_w1_l15
Xs16_n_w1_l15 vdd pair_n_w1_l15
Xs17_n_w1_l15 vdd pair_n_w1_l15
Xs18_n_w1_l15 vdd pair_n_w1_l15
Xs19_n_w1_l15 vdd pair_n_w1_l15
Xs20_n_w1_l15 vdd pair_n_w1_l15
Xs21_n_w1_l15 vdd pair_n_w1_l15
Xs22_n_w1_l15 vdd pair_n_w1_l15
Xs23_n_w1_l15 vdd pair_n_w1_l15
Xs24_n_w1_l15 vdd pair_n_w1_l15
Xs25_n_w1_l15 vdd pair_n_w1_l15
Xs26_n_w1_l15 vdd pair_n_w1_l15
Xs27_n_w1_l15 vdd pair_n_w1_l15
Xs28_n_w1_l15 vdd pair_n_w1_l15
Xs29_n_w1_l15 vdd pair_n_w1_l15
Xs30_n_w1_l15 vdd pair_n_w1_l15
Xs31_n_w1_l15 vdd pair_n_w1_l15
Xs32_n_w1_l15 vdd pair_n_w1_l15
Xs33_n_w1_l15 vdd pair_n_w1_l15
Xs34_n_w1_l15 vdd pair_n_w1_l15
Xs35_n_w1_l15 vdd pair_n_w1_l15
Xs36_n_w1_l15 vdd pair_n_w1_l15
Xs37_n_w1_l15 vdd pair_n_w1_l15
Xs38_n_w1_l15 vdd pair_n_w1_l15
Xs39_n_w1_l15 vdd pair_n_w1_l15
.subckt pair_n_w4_l0p15 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w4_l0p15
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs1_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs2_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs3_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs4_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs5_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs6_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs7_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs8_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs9_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs10_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs11_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs12_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs13_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs14_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs15_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs16_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs17_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs18_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs19_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs20_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs21_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs22_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs23_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs24_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs25_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs26_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs27_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs28_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs29_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs30_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs31_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs32_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs33_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs34_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs35_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs36_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs37_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs38_n_w4_l0p15 vdd pair_n_w4_l0p15
Xs39_n_w4_l0p15 vdd pair_n_w4_l0p15
.subckt pair_n_w4_l0p5 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w4_l0p5
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs1_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs2_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs3_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs4_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs5_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs6_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs7_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs8_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs9_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs10_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs11_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs12_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs13_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs14_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs15_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs16_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs17_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs18_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs19_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs20_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs21_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs22_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs23_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs24_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs25_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs26_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs27_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs28_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs29_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs30_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs31_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs32_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs33_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs34_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs35_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs36_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs37_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs38_n_w4_l0p5 vdd pair_n_w4_l0p5
Xs39_n_w4_l0p5 vdd pair_n_w4_l0p5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=27
alter vdd dc=1.8
op
wrdata work/mc_sky130_tt_n0_0.txt i(v.xs0_n_w0p42_l0p15.vm) i(v.xs1_n_w0p42_l0p15.vm) i(v.xs2_n_w0p42_l0p15.vm) i(v.xs3_n_w0p42_l0p15.vm) i(v.xs4_n_w0p42_l0p15.vm) i(v.xs5_n_w0p42_l0p15.vm) i(v.xs6_n_w0p42_l0p15.vm) i(v.xs7_n_w0p42_l0p15.vm) i(v.xs8_n_w0p42_l0p15.vm) i(v.xs9_n_w0p42_l0p15.vm) i(v.xs10_n_w0p42_l0p15.vm) i(v.xs11_n_w0p42_l0p15.vm) i(v.xs12_n_w0p42_l0p15.vm) i(v.xs13_n_w0p42_l0p15.vm) i(v.xs14_n_w0p42_l0p15.vm) i(v.xs15_n_w0p42_l0p15.vm) i(v.xs16_n_w0p42_l0p15.vm) i(v.xs17_n_w0p42_l0p15.vm) i(v.xs18_n_w0p42_l0p15.vm) i(v.xs19_n_w0p42_l0p15.vm) i(v.xs20_n_w0p42_l0p15.vm) i(v.xs21_n_w0p42_l0p15.vm) i(v.xs22_n_w0p42_l0p15.vm) i(v.xs23_n_w0p42_l0p15.vm) i(v.xs24_n_w0p42_l0p15.vm) i(v.xs25_n_w0p42_l0p15.vm) i(v.xs26_n_w0p42_l0p15.vm) i(v.xs27_n_w0p42_l0p15.vm) i(v.xs28_n_w0p42_l0p15.vm) i(v.xs29_n_w0p42_l0p15.vm) i(v.xs30_n_w0p42_l0p15.vm) i(v.xs31_n_w0p42_l0p15.vm) i(v.xs32_n_w0p42_l0p15.vm) i(v.xs33_n_w0p42_l0p15.vm) i(v.xs34_n_w0p42_l0p15.vm) i(v.xs35_n_w0p42_l0p15.vm) i(v.xs36_n_w0p42_l0p15.vm) i(v.xs37_n_w0p42_l0p15.vm) i(v.xs38_n_w0p42_l0p15.vm) i(v.xs39_n_w0p42_l0p15.vm) i(v.xs0_n_w0p42_l0p5.vm) i(v.xs1_n_w0p42_l0p5.vm) i(v.xs2_n_w0p42_l0p5.vm) i(v.xs3_n_w0p42_l0p5.vm) i(v.xs4_n_w0p42_l0p5.vm) i(v.xs5_n_w0p42_l0p5.vm) i(v.xs6_n_w0p42_l0p5.vm) i(v.xs7_n_w0p42_l0p5.vm) i(v.xs8_n_w0p42_l0p5.vm) i(v.xs9_n_w0p42_l0p5.vm) i(v.xs10_n_w0p42_l0p5.vm) i(v.xs11_n_w0p42_l0p5.vm) i(v.xs12_n_w0p42_l0p5.vm) i(v.xs13_n_w0p42_l0p5.vm) i(v.xs14_n_w0p42_l0p5.vm) i(v.xs15_n_w0p42_l0p5.vm) i(v.xs16_n_w0p42_l0p5.vm) i(v.xs17_n_w0p42_l0p5.vm) i(v.xs18_n_w0p42_l0p5.vm) i(v.xs19_n_w0p42_l0p5.vm)
wrdata work/mc_sky130_tt_n0_1.txt i(v.xs20_n_w0p42_l0p5.vm) i(v.xs21_n_w0p42_l0p5.vm) i(v.xs22_n_w0p42_l0p5.vm) i(v.xs23_n_w0p42_l0p5.vm) i(v.xs24_n_w0p42_l0p5.vm) i(v.xs25_n_w0p42_l0p5.vm) i(v.xs26_n_w0p42_l0p5.vm) i(v.xs27_n_w0p42_l0p5.vm) i(v.xs28_n_w0p42_l0p5.vm) i(v.xs29_n_w0p42_l0p5.vm) i(v.xs30_n_w0p42_l0p5.vm) i(v.xs31_n_w0p42_l0p5.vm) i(v.xs32_n_w0p42_l0p5.vm) i(v.xs33_n_w0p42_l0p5.vm) i(v.xs34_n_w0p42_l0p5.vm) i(v.xs35_n_w0p42_l0p5.vm) i(v.xs36_n_w0p42_l0p5.vm) i(v.xs37_n_w0p42_l0p5.vm) i(v.xs38_n_w0p42_l0p5.vm) i(v.xs39_n_w0p42_l0p5.vm) i(v.xs0_n_w0p42_l1.vm) i(v.xs1_n_w0p42_l1.vm) i(v.xs2_n_w0p42_l1.vm) i(v.xs3_n_w0p42_l1.vm) i(v.xs4_n_w0p42_l1.vm) i(v.xs5_n_w0p42_l1.vm) i(v.xs6_n_w0p42_l1.vm) i(v.xs7_n_w0p42_l1.vm) i(v.xs8_n_w0p42_l1.vm) i(v.xs9_n_w0p42_l1.vm) i(v.xs10_n_w0p42_l1.vm) i(v.xs11_n_w0p42_l1.vm) i(v.xs12_n_w0p42_l1.vm) i(v.xs13_n_w0p42_l1.vm) i(v.xs14_n_w0p42_l1.vm) i(v.xs15_n_w0p42_l1.vm) i(v.xs16_n_w0p42_l1.vm) i(v.xs17_n_w0p42_l1.vm) i(v.xs18_n_w0p42_l1.vm) i(v.xs19_n_w0p42_l1.vm) i(v.xs20_n_w0p42_l1.vm) i(v.xs21_n_w0p42_l1.vm) i(v.xs22_n_w0p42_l1.vm) i(v.xs23_n_w0p42_l1.vm) i(v.xs24_n_w0p42_l1.vm) i(v.xs25_n_w0p42_l1.vm) i(v.xs26_n_w0p42_l1.vm) i(v.xs27_n_w0p42_l1.vm) i(v.xs28_n_w0p42_l1.vm) i(v.xs29_n_w0p42_l1.vm) i(v.xs30_n_w0p42_l1.vm) i(v.xs31_n_w0p42_l1.vm) i(v.xs32_n_w0p42_l1.vm) i(v.xs33_n_w0p42_l1.vm) i(v.xs34_n_w0p42_l1.vm) i(v.xs35_n_w0p42_l1.vm) i(v.xs36_n_w0p42_l1.vm) i(v.xs37_n_w0p42_l1.vm) i(v.xs38_n_w0p42_l1.vm) i(v.xs39_n_w0p42_l1.vm)
wrdata work/mc_sky130_tt_n0_2.txt i(v.xs0_n_w0p42_l2.vm) i(v.xs1_n_w0p42_l2.vm) i(v.xs2_n_w0p42_l2.vm) i(v.xs3_n_w0p42_l2.vm) i(v.xs4_n_w0p42_l2.vm) i(v.xs5_n_w0p42_l2.vm) i(v.xs6_n_w0p42_l2.vm) i(v.xs7_n_w0p42_l2.vm) i(v.xs8_n_w0p42_l2.vm) i(v.xs9_n_w0p42_l2.vm) i(v.xs10_n_w0p42_l2.vm) i(v.xs11_n_w0p42_l2.vm) i(v.xs12_n_w0p42_l2.vm) i(v.xs13_n_w0p42_l2.vm) i(v.xs14_n_w0p42_l2.vm) i(v.xs15_n_w0p42_l2.vm) i(v.xs16_n_w0p42_l2.vm) i(v.xs17_n_w0p42_l2.vm) i(v.xs18_n_w0p42_l2.vm) i(v.xs19_n_w0p42_l2.vm) i(v.xs20_n_w0p42_l2.vm) i(v.xs21_n_w0p42_l2.vm) i(v.xs22_n_w0p42_l2.vm) i(v.xs23_n_w0p42_l2.vm) i(v.xs24_n_w0p42_l2.vm) i(v.xs25_n_w0p42_l2.vm) i(v.xs26_n_w0p42_l2.vm) i(v.xs27_n_w0p42_l2.vm) i(v.xs28_n_w0p42_l2.vm) i(v.xs29_n_w0p42_l2.vm) i(v.xs30_n_w0p42_l2.vm) i(v.xs31_n_w0p42_l2.vm) i(v.xs32_n_w0p42_l2.vm) i(v.xs33_n_w0p42_l2.vm) i(v.xs34_n_w0p42_l2.vm) i(v.xs35_n_w0p42_l2.vm) i(v.xs36_n_w0p42_l2.vm) i(v.xs37_n_w0p42_l2.vm) i(v.xs38_n_w0p42_l2.vm) i(v.xs39_n_w0p42_l2.vm) i(v.xs0_n_w0p42_l4.vm) i(v.xs1_n_w0p42_l4.vm) i(v.xs2_n_w0p42_l4.vm) i(v.xs3_n_w0p42_l4.vm) i(v.xs4_n_w0p42_l4.vm) i(v.xs5_n_w0p42_l4.vm) i(v.xs6_n_w0p42_l4.vm) i(v.xs7_n_w0p42_l4.vm) i(v.xs8_n_w0p42_l4.vm) i(v.xs9_n_w0p42_l4.vm) i(v.xs10_n_w0p42_l4.vm) i(v.xs11_n_w0p42_l4.vm) i(v.xs12_n_w0p42_l4.vm) i(v.xs13_n_w0p42_l4.vm) i(v.xs14_n_w0p42_l4.vm) i(v.xs15_n_w0p42_l4.vm) i(v.xs16_n_w0p42_l4.vm) i(v.xs17_n_w0p42_l4.vm) i(v.xs18_n_w0p42_l4.vm) i(v.xs19_n_w0p42_l4.vm)
wrdata work/mc_sky130_tt_n0_3.txt i(v.xs20_n_w0p42_l4.vm) i(v.xs21_n_w0p42_l4.vm) i(v.xs22_n_w0p42_l4.vm) i(v.xs23_n_w0p42_l4.vm) i(v.xs24_n_w0p42_l4.vm) i(v.xs25_n_w0p42_l4.vm) i(v.xs26_n_w0p42_l4.vm) i(v.xs27_n_w0p42_l4.vm) i(v.xs28_n_w0p42_l4.vm) i(v.xs29_n_w0p42_l4.vm) i(v.xs30_n_w0p42_l4.vm) i(v.xs31_n_w0p42_l4.vm) i(v.xs32_n_w0p42_l4.vm) i(v.xs33_n_w0p42_l4.vm) i(v.xs34_n_w0p42_l4.vm) i(v.xs35_n_w0p42_l4.vm) i(v.xs36_n_w0p42_l4.vm) i(v.xs37_n_w0p42_l4.vm) i(v.xs38_n_w0p42_l4.vm) i(v.xs39_n_w0p42_l4.vm) i(v.xs0_n_w0p42_l8.vm) i(v.xs1_n_w0p42_l8.vm) i(v.xs2_n_w0p42_l8.vm) i(v.xs3_n_w0p42_l8.vm) i(v.xs4_n_w0p42_l8.vm) i(v.xs5_n_w0p42_l8.vm) i(v.xs6_n_w0p42_l8.vm) i(v.xs7_n_w0p42_l8.vm) i(v.xs8_n_w0p42_l8.vm) i(v.xs9_n_w0p42_l8.vm) i(v.xs10_n_w0p42_l8.vm) i(v.xs11_n_w0p42_l8.vm) i(v.xs12_n_w0p42_l8.vm) i(v.xs13_n_w0p42_l8.vm) i(v.xs14_n_w0p42_l8.vm) i(v.xs15_n_w0p42_l8.vm) i(v.xs16_n_w0p42_l8.vm) i(v.xs17_n_w0p42_l8.vm) i(v.xs18_n_w0p42_l8.vm) i(v.xs19_n_w0p42_l8.vm) i(v.xs20_n_w0p42_l8.vm) i(v.xs21_n_w0p42_l8.vm) i(v.xs22_n_w0p42_l8.vm) i(v.xs23_n_w0p42_l8.vm) i(v.xs24_n_w0p42_l8.vm) i(v.xs25_n_w0p42_l8.vm) i(v.xs26_n_w0p42_l8.vm) i(v.xs27_n_w0p42_l8.vm) i(v.xs28_n_w0p42_l8.vm) i(v.xs29_n_w0p42_l8.vm) i(v.xs30_n_w0p42_l8.vm) i(v.xs31_n_w0p42_l8.vm) i(v.xs32_n_w0p42_l8.vm) i(v.xs33_n_w0p42_l8.vm) i(v.xs34_n_w0p42_l8.vm) i(v.xs35_n_w0p42_l8.vm) i(v.xs36_n_w0p42_l8.vm) i(v.xs37_n_w0p42_l8.vm) i(v.xs38_n_w0p42_l8.vm) i(v.xs39_n_w0p42_l8.vm)
wrdata work/mc_sky130_tt_n0_4.txt i(v.xs0_n_w0p42_l15.vm) i(v.xs1_n_w0p42_l15.vm) i(v.xs2_n_w0p42_l15.vm) i(v.xs3_n_w0p42_l15.vm) i(v.xs4_n_w0p42_l15.vm) i(v.xs5_n_w0p42_l15.vm) i(v.xs6_n_w0p42_l15.vm) i(v.xs7_n_w0p42_l15.vm) i(v.xs8_n_w0p42_l15.vm) i(v.xs9_n_w0p42_l15.vm) i(v.xs10_n_w0p42_l15.vm) i(v.xs11_n_w0p42_l15.vm) i(v.xs12_n_w0p42_l15.vm) i(v.xs13_n_w0p42_l15.vm) i(v.xs14_n_w0p42_l15.vm) i(v.xs15_n_w0p42_l15.vm) i(v.xs16_n_w0p42_l15.vm) i(v.xs17_n_w0p42_l15.vm) i(v.xs18_n_w0p42_l15.vm) i(v.xs19_n_w0p42_l15.vm) i(v.xs20_n_w0p42_l15.vm) i(v.xs21_n_w0p42_l15.vm) i(v.xs22_n_w0p42_l15.vm) i(v.xs23_n_w0p42_l15.vm) i(v.xs24_n_w0p42_l15.vm) i(v.xs25_n_w0p42_l15.vm) i(v.xs26_n_w0p42_l15.vm) i(v.xs27_n_w0p42_l15.vm) i(v.xs28_n_w0p42_l15.vm) i(v.xs29_n_w0p42_l15.vm) i(v.xs30_n_w0p42_l15.vm) i(v.xs31_n_w0p42_l15.vm) i(v.xs32_n_w0p42_l15.vm) i(v.xs33_n_w0p42_l15.vm) i(v.xs34_n_w0p42_l15.vm) i(v.xs35_n_w0p42_l15.vm) i(v.xs36_n_w0p42_l15.vm) i(v.xs37_n_w0p42_l15.vm) i(v.xs38_n_w0p42_l15.vm) i(v.xs39_n_w0p42_l15.vm) i(v.xs0_n_w1_l0p15.vm) i(v.xs1_n_w1_l0p15.vm) i(v.xs2_n_w1_l0p15.vm) i(v.xs3_n_w1_l0p15.vm) i(v.xs4_n_w1_l0p15.vm) i(v.xs5_n_w1_l0p15.vm) i(v.xs6_n_w1_l0p15.vm) i(v.xs7_n_w1_l0p15.vm) i(v.xs8_n_w1_l0p15.vm) i(v.xs9_n_w1_l0p15.vm) i(v.xs10_n_w1_l0p15.vm) i(v.xs11_n_w1_l0p15.vm) i(v.xs12_n_w1_l0p15.vm) i(v.xs13_n_w1_l0p15.vm) i(v.xs14_n_w1_l0p15.vm) i(v.xs15_n_w1_l0p15.vm) i(v.xs16_n_w1_l0p15.vm) i(v.xs17_n_w1_l0p15.vm) i(v.xs18_n_w1_l0p15.vm) i(v.xs19_n_w1_l0p15.vm)
wrdata work/mc_sky130_tt_n0_5.txt i(v.xs20_n_w1_l0p15.vm) i(v.xs21_n_w1_l0p15.vm) i(v.xs22_n_w1_l0p15.vm) i(v.xs23_n_w1_l0p15.vm) i(v.xs24_n_w1_l0p15.vm) i(v.xs25_n_w1_l0p15.vm) i(v.xs26_n_w1_l0p15.vm) i(v.xs27_n_w1_l0p15.vm) i(v.xs28_n_w1_l0p15.vm) i(v.xs29_n_w1_l0p15.vm) i(v.xs30_n_w1_l0p15.vm) i(v.xs31_n_w1_l0p15.vm) i(v.xs32_n_w1_l0p15.vm) i(v.xs33_n_w1_l0p15.vm) i(v.xs34_n_w1_l0p15.vm) i(v.xs35_n_w1_l0p15.vm) i(v.xs36_n_w1_l0p15.vm) i(v.xs37_n_w1_l0p15.vm) i(v.xs38_n_w1_l0p15.vm) i(v.xs39_n_w1_l0p15.vm) i(v.xs0_n_w1_l0p5.vm) i(v.xs1_n_w1_l0p5.vm) i(v.xs2_n_w1_l0p5.vm) i(v.xs3_n_w1_l0p5.vm) i(v.xs4_n_w1_l0p5.vm) i(v.xs5_n_w1_l0p5.vm) i(v.xs6_n_w1_l0p5.vm) i(v.xs7_n_w1_l0p5.vm) i(v.xs8_n_w1_l0p5.vm) i(v.xs9_n_w1_l0p5.vm) i(v.xs10_n_w1_l0p5.vm) i(v.xs11_n_w1_l0p5.vm) i(v.xs12_n_w1_l0p5.vm) i(v.xs13_n_w1_l0p5.vm) i(v.xs14_n_w1_l0p5.vm) i(v.xs15_n_w1_l0p5.vm) i(v.xs16_n_w1_l0p5.vm) i(v.xs17_n_w1_l0p5.vm) i(v.xs18_n_w1_l0p5.vm) i(v.xs19_n_w1_l0p5.vm) i(v.xs20_n_w1_l0p5.vm) i(v.xs21_n_w1_l0p5.vm) i(v.xs22_n_w1_l0p5.vm) i(v.xs23_n_w1_l0p5.vm) i(v.xs24_n_w1_l0p5.vm) i(v.xs25_n_w1_l0p5.vm) i(v.xs26_n_w1_l0p5.vm) i(v.xs27_n_w1_l0p5.vm) i(v.xs28_n_w1_l0p5.vm) i(v.xs29_n_w1_l0p5.vm) i(v.xs30_n_w1_l0p5.vm) i(v.xs31_n_w1_l0p5.vm) i(v.xs32_n_w1_l0p5.vm) i(v.xs33_n_w1_l0p5.vm) i(v.xs34_n_w1_l0p5.vm) i(v.xs35_n_w1_l0p5.vm) i(v.xs36_n_w1_l0p5.vm) i(v.xs37_n_w1_l0p5.vm) i(v.xs38_n_w1_l0p5.vm) i(v.xs39_n_w1_l0p5.vm)
wrdata work/mc_sky130_tt_n0_6.txt i(v.xs0_n_w1_l1.vm) i(v.xs1_n_w1_l1.vm) i(v.xs2_n_w1_l1.vm) i(v.xs3_n_w1_l1.vm) i(v.xs4_n_w1_l1.vm) i(v.xs5_n_w1_l1.vm) i(v.xs6_n_w1_l1.vm) i(v.xs7_n_w1_l1.vm) i(v.xs8_n_w1_l1.vm) i(v.xs9_n_w1_l1.vm) i(v.xs10_n_w1_l1.vm) i(v.xs11_n_w1_l1.vm) i(v.xs12_n_w1_l1.vm) i(v.xs13_n_w1_l1.vm) i(v.xs14_n_w1_l1.vm) i(v.xs15_n_w1_l1.vm) i(v.xs16_n_w1_l1.vm) i(v.xs17_n_w1_l1.vm) i(v.xs18_n_w1_l1.vm) i(v.xs19_n_w1_l1.vm) i(v.xs20_n_w1_l1.vm) i(v.xs21_n_w1_l1.vm) i(v.xs22_n_w1_l1.vm) i(v.xs23_n_w1_l1.vm) i(v.xs24_n_w1_l1.vm) i(v.xs25_n_w1_l1.vm) i(v.xs26_n_w1_l1.vm) i(v.xs27_n_w1_l1.vm) i(v.xs28_n_w1_l1.vm) i(v.xs29_n_w1_l1.vm) i(v.xs30_n_w1_l1.vm) i(v.xs31_n_w1_l1.vm) i(v.xs32_n_w1_l1.vm) i(v.xs33_n_w1_l1.vm) i(v.xs34_n_w1_l1.vm) i(v.xs35_n_w1_l1.vm) i(v.xs36_n_w1_l1.vm) i(v.xs37_n_w1_l1.vm) i(v.xs38_n_w1_l1.vm) i(v.xs39_n_w1_l1.vm) i(v.xs0_n_w1_l2.vm) i(v.xs1_n_w1_l2.vm) i(v.xs2_n_w1_l2.vm) i(v.xs3_n_w1_l2.vm) i(v.xs4_n_w1_l2.vm) i(v.xs5_n_w1_l2.vm) i(v.xs6_n_w1_l2.vm) i(v.xs7_n_w1_l2.vm) i(v.xs8_n_w1_l2.vm) i(v.xs9_n_w1_l2.vm) i(v.xs10_n_w1_l2.vm) i(v.xs11_n_w1_l2.vm) i(v.xs12_n_w1_l2.vm) i(v.xs13_n_w1_l2.vm) i(v.xs14_n_w1_l2.vm) i(v.xs15_n_w1_l2.vm) i(v.xs16_n_w1_l2.vm) i(v.xs17_n_w1_l2.vm) i(v.xs18_n_w1_l2.vm) i(v.xs19_n_w1_l2.vm)
wrdata work/mc_sky130_tt_n0_7.txt i(v.xs20_n_w1_l2.vm) i(v.xs21_n_w1_l2.vm) i(v.xs22_n_w1_l2.vm) i(v.xs23_n_w1_l2.vm) i(v.xs24_n_w1_l2.vm) i(v.xs25_n_w1_l2.vm) i(v.xs26_n_w1_l2.vm) i(v.xs27_n_w1_l2.vm) i(v.xs28_n_w1_l2.vm) i(v.xs29_n_w1_l2.vm) i(v.xs30_n_w1_l2.vm) i(v.xs31_n_w1_l2.vm) i(v.xs32_n_w1_l2.vm) i(v.xs33_n_w1_l2.vm) i(v.xs34_n_w1_l2.vm) i(v.xs35_n_w1_l2.vm) i(v.xs36_n_w1_l2.vm) i(v.xs37_n_w1_l2.vm) i(v.xs38_n_w1_l2.vm) i(v.xs39_n_w1_l2.vm) i(v.xs0_n_w1_l4.vm) i(v.xs1_n_w1_l4.vm) i(v.xs2_n_w1_l4.vm) i(v.xs3_n_w1_l4.vm) i(v.xs4_n_w1_l4.vm) i(v.xs5_n_w1_l4.vm) i(v.xs6_n_w1_l4.vm) i(v.xs7_n_w1_l4.vm) i(v.xs8_n_w1_l4.vm) i(v.xs9_n_w1_l4.vm) i(v.xs10_n_w1_l4.vm) i(v.xs11_n_w1_l4.vm) i(v.xs12_n_w1_l4.vm) i(v.xs13_n_w1_l4.vm) i(v.xs14_n_w1_l4.vm) i(v.xs15_n_w1_l4.vm) i(v.xs16_n_w1_l4.vm) i(v.xs17_n_w1_l4.vm) i(v.xs18_n_w1_l4.vm) i(v.xs19_n_w1_l4.vm) i(v.xs20_n_w1_l4.vm) i(v.xs21_n_w1_l4.vm) i(v.xs22_n_w1_l4.vm) i(v.xs23_n_w1_l4.vm) i(v.xs24_n_w1_l4.vm) i(v.xs25_n_w1_l4.vm) i(v.xs26_n_w1_l4.vm) i(v.xs27_n_w1_l4.vm) i(v.xs28_n_w1_l4.vm) i(v.xs29_n_w1_l4.vm) i(v.xs30_n_w1_l4.vm) i(v.xs31_n_w1_l4.vm) i(v.xs32_n_w1_l4.vm) i(v.xs33_n_w1_l4.vm) i(v.xs34_n_w1_l4.vm) i(v.xs35_n_w1_l4.vm) i(v.xs36_n_w1_l4.vm) i(v.xs37_n_w1_l4.vm) i(v.xs38_n_w1_l4.vm) i(v.xs39_n_w1_l4.vm)
wrdata work/mc_sky130_tt_n0_8.txt i(v.xs0_n_w1_l8.vm) i(v.xs1_n_w1_l8.vm) i(v.xs2_n_w1_l8.vm) i(v.xs3_n_w1_l8.vm) i(v.xs4_n_w1_l8.vm) i(v.xs5_n_w1_l8.vm) i(v.xs6_n_w1_l8.vm) i(v.xs7_n_w1_l8.vm) i(v.xs8_n_w1_l8.vm) i(v.xs9_n_w1_l8.vm) i(v.xs10_n_w1_l8.vm) i(v.xs11_n_w1_l8.vm) i(v.xs12_n_w1_l8.vm) i(v.xs13_n_w1_l8.vm) i(v.xs14_n_w1_l8.vm) i(v.xs15_n_w1_l8.vm) i(v.xs16_n_w1_l8.vm) i(v.xs17_n_w1_l8.vm) i(v.xs18_n_w1_l8.vm) i(v.xs19_n_w1_l8.vm) i(v.xs20_n_w1_l8.vm) i(v.xs21_n_w1_l8.vm) i(v.xs22_n_w1_l8.vm) i(v.xs23_n_w1_l8.vm) i(v.xs24_n_w1_l8.vm) i(v.xs25_n_w1_l8.vm) i(v.xs26_n_w1_l8.vm) i(v.xs27_n_w1_l8.vm) i(v.xs28_n_w1_l8.vm) i(v.xs29_n_w1_l8.vm) i(v.xs30_n_w1_l8.vm) i(v.xs31_n_w1_l8.vm) i(v.xs32_n_w1_l8.vm) i(v.xs33_n_w1_l8.vm) i(v.xs34_n_w1_l8.vm) i(v.xs35_n_w1_l8.vm) i(v.xs36_n_w1_l8.vm) i(v.xs37_n_w1_l8.vm) i(v.xs38_n_w1_l8.vm) i(v.xs39_n_w1_l8.vm) i(v.xs0_n_w1_l15.vm) i(v.xs1_n_w1_l15.vm) i(v.xs2_n_w1_l15.vm) i(v.xs3_n_w1_l15.vm) i(v.xs4_n_w1_l15.vm) i(v.xs5_n_w1_l15.vm) i(v.xs6_n_w1_l15.vm) i(v.xs7_n_w1_l15.vm) i(v.xs8_n_w1_l15.vm) i(v.xs9_n_w1_l15.vm) i(v.xs10_n_w1_l15.vm) i(v.xs11_n_w1_l15.vm) i(v.xs12_n_w1_l15.vm) i(v.xs13_n_w1_l15.vm) i(v.xs14_n_w1_l15.vm) i(v.xs15_n_w1_l15.vm) i(v.xs16_n_w1_l15.vm) i(v.xs17_n_w1_l15.vm) i(v.xs18_n_w1_l15.vm) i(v.xs19_n_w1_l15.vm)
wrdata work/mc_sky130_tt_n0_9.txt i(v.xs20_n_w1_l15.vm) i(v.xs21_n_w1_l15.vm) i(v.xs22_n_w1_l15.vm) i(v.xs23_n_w1_l15.vm) i(v.xs24_n_w1_l15.vm) i(v.xs25_n_w1_l15.vm) i(v.xs26_n_w1_l15.vm) i(v.xs27_n_w1_l15.vm) i(v.xs28_n_w1_l15.vm) i(v.xs29_n_w1_l15.vm) i(v.xs30_n_w1_l15.vm) i(v.xs31_n_w1_l15.vm) i(v.xs32_n_w1_l15.vm) i(v.xs33_n_w1_l15.vm) i(v.xs34_n_w1_l15.vm) i(v.xs35_n_w1_l15.vm) i(v.xs36_n_w1_l15.vm) i(v.xs37_n_w1_l15.vm) i(v.xs38_n_w1_l15.vm) i(v.xs39_n_w1_l15.vm) i(v.xs0_n_w4_l0p15.vm) i(v.xs1_n_w4_l0p15.vm) i(v.xs2_n_w4_l0p15.vm) i(v.xs3_n_w4_l0p15.vm) i(v.xs4_n_w4_l0p15.vm) i(v.xs5_n_w4_l0p15.vm) i(v.xs6_n_w4_l0p15.vm) i(v.xs7_n_w4_l0p15.vm) i(v.xs8_n_w4_l0p15.vm) i(v.xs9_n_w4_l0p15.vm) i(v.xs10_n_w4_l0p15.vm) i(v.xs11_n_w4_l0p15.vm) i(v.xs12_n_w4_l0p15.vm) i(v.xs13_n_w4_l0p15.vm) i(v.xs14_n_w4_l0p15.vm) i(v.xs15_n_w4_l0p15.vm) i(v.xs16_n_w4_l0p15.vm) i(v.xs17_n_w4_l0p15.vm) i(v.xs18_n_w4_l0p15.vm) i(v.xs19_n_w4_l0p15.vm) i(v.xs20_n_w4_l0p15.vm) i(v.xs21_n_w4_l0p15.vm) i(v.xs22_n_w4_l0p15.vm) i(v.xs23_n_w4_l0p15.vm) i(v.xs24_n_w4_l0p15.vm) i(v.xs25_n_w4_l0p15.vm) i(v.xs26_n_w4_l0p15.vm) i(v.xs27_n_w4_l0p15.vm) i(v.xs28_n_w4_l0p15.vm) i(v.xs29_n_w4_l0p15.vm) i(v.xs30_n_w4_l0p15.vm) i(v.xs31_n_w4_l0p15.vm) i(v.xs32_n_w4_l0p15.vm) i(v.xs33_n_w4_l0p15.vm) i(v.xs34_n_w4_l0p15.vm) i(v.xs35_n_w4_l0p15.vm) i(v.xs36_n_w4_l0p15.vm) i(v.xs37_n_w4_l0p15.vm) i(v.xs38_n_w4_l0p15.vm) i(v.xs39_n_w4_l0p15.vm)
wrdata work/mc_sky130_tt_n0_10.txt i(v.xs0_n_w4_l0p5.vm) i(v.xs1_n_w4_l0p5.vm) i(v.xs2_n_w4_l0p5.vm) i(v.xs3_n_w4_l0p5.vm) i(v.xs4_n_w4_l0p5.vm) i(v.xs5_n_w4_l0p5.vm) i(v.xs6_n_w4_l0p5.vm) i(v.xs7_n_w4_l0p5.vm) i(v.xs8_n_w4_l0p5.vm) i(v.xs9_n_w4_l0p5.vm) i(v.xs10_n_w4_l0p5.vm) i(v.xs11_n_w4_l0p5.vm) i(v.xs12_n_w4_l0p5.vm) i(v.xs13_n_w4_l0p5.vm) i(v.xs14_n_w4_l0p5.vm) i(v.xs15_n_w4_l0p5.vm) i(v.xs16_n_w4_l0p5.vm) i(v.xs17_n_w4_l0p5.vm) i(v.xs18_n_w4_l0p5.vm) i(v.xs19_n_w4_l0p5.vm) i(v.xs20_n_w4_l0p5.vm) i(v.xs21_n_w4_l0p5.vm) i(v.xs22_n_w4_l0p5.vm) i(v.xs23_n_w4_l0p5.vm) i(v.xs24_n_w4_l0p5.vm) i(v.xs25_n_w4_l0p5.vm) i(v.xs26_n_w4_l0p5.vm) i(v.xs27_n_w4_l0p5.vm) i(v.xs28_n_w4_l0p5.vm) i(v.xs29_n_w4_l0p5.vm) i(v.xs30_n_w4_l0p5.vm) i(v.xs31_n_w4_l0p5.vm) i(v.xs32_n_w4_l0p5.vm) i(v.xs33_n_w4_l0p5.vm) i(v.xs34_n_w4_l0p5.vm) i(v.xs35_n_w4_l0p5.vm) i(v.xs36_n_w4_l0p5.vm) i(v.xs37_n_w4_l0p5.vm) i(v.xs38_n_w4_l0p5.vm) i(v.xs39_n_w4_l0p5.vm)
.endc
.end
