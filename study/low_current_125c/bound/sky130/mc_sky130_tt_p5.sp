* sky130 bound, Monte Carlo pairs at 100 nA, tt, 1.8 V, 27 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
.subckt pair_p_w0p42_l0p15_k8 vdd
Im ma 0 1e-07
Xm ma mo vdd 0 m1_p_w0p42_l0p15_k8
Em me 0 ma 0 1
Vm mo me 0
.ends
Xs0_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs1_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs2_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs3_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs4_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs5_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs6_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs7_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs8_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs9_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs10_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs11_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs12_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs13_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs14_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs15_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs16_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs17_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs18_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs19_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs20_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs21_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs22_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs23_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs24_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs25_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs26_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs27_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs28_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs29_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs30_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs31_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs32_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs33_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs34_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs35_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs36_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs37_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs38_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
Xs39_p_w0p42_l0p15_k8 vdd pair_p_w0p42_l0p15_k8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=27
alter vdd dc=1.8
op
wrdata work/mc_sky130_tt_p5_0.txt i(v.xs0_p_w0p42_l0p15_k8.vm) i(v.xs1_p_w0p42_l0p15_k8.vm) i(v.xs2_p_w0p42_l0p15_k8.vm) i(v.xs3_p_w0p42_l0p15_k8.vm) i(v.xs4_p_w0p42_l0p15_k8.vm) i(v.xs5_p_w0p42_l0p15_k8.vm) i(v.xs6_p_w0p42_l0p15_k8.vm) i(v.xs7_p_w0p42_l0p15_k8.vm) i(v.xs8_p_w0p42_l0p15_k8.vm) i(v.xs9_p_w0p42_l0p15_k8.vm) i(v.xs10_p_w0p42_l0p15_k8.vm) i(v.xs11_p_w0p42_l0p15_k8.vm) i(v.xs12_p_w0p42_l0p15_k8.vm) i(v.xs13_p_w0p42_l0p15_k8.vm) i(v.xs14_p_w0p42_l0p15_k8.vm) i(v.xs15_p_w0p42_l0p15_k8.vm) i(v.xs16_p_w0p42_l0p15_k8.vm) i(v.xs17_p_w0p42_l0p15_k8.vm) i(v.xs18_p_w0p42_l0p15_k8.vm) i(v.xs19_p_w0p42_l0p15_k8.vm) i(v.xs20_p_w0p42_l0p15_k8.vm) i(v.xs21_p_w0p42_l0p15_k8.vm) i(v.xs22_p_w0p42_l0p15_k8.vm) i(v.xs23_p_w0p42_l0p15_k8.vm) i(v.xs24_p_w0p42_l0p15_k8.vm) i(v.xs25_p_w0p42_l0p15_k8.vm) i(v.xs26_p_w0p42_l0p15_k8.vm) i(v.xs27_p_w0p42_l0p15_k8.vm) i(v.xs28_p_w0p42_l0p15_k8.vm) i(v.xs29_p_w0p42_l0p15_k8.vm) i(v.xs30_p_w0p42_l0p15_k8.vm) i(v.xs31_p_w0p42_l0p15_k8.vm) i(v.xs32_p_w0p42_l0p15_k8.vm) i(v.xs33_p_w0p42_l0p15_k8.vm) i(v.xs34_p_w0p42_l0p15_k8.vm) i(v.xs35_p_w0p42_l0p15_k8.vm) i(v.xs36_p_w0p42_l0p15_k8.vm) i(v.xs37_p_w0p42_l0p15_k8.vm) i(v.xs38_p_w0p42_l0p15_k8.vm) i(v.xs39_p_w0p42_l0p15_k8.vm)
.endc
.end
