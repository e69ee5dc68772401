* sky130 bound, Monte Carlo pairs at 100 nA, tt, 1.8 V, 27 C
* written by write_decks.py; edit that script, not this file
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.include units.spice
Vdd vdd 0 1
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu
.subckt pair_n_w0p42_l0p15_k8 vdd
Im vdd ma 1e-07
Xm ma mo vdd 0 m1_n_w0p42_l0p15_k8
Em me 0 ma 0 1
Vm me mo 0
.ends
Xs0_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs1_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs2_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs3_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs4_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs5_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs6_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs7_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs8_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs9_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs10_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs11_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs12_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs13_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs14_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs15_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs16_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs17_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs18_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs19_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs20_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs21_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs22_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs23_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs24_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs25_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs26_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs27_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs28_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs29_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs30_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs31_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs32_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs33_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs34_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs35_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs36_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs37_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs38_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
Xs39_n_w0p42_l0p15_k8 vdd pair_n_w0p42_l0p15_k8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=27
alter vdd dc=1.8
op
wrdata work/mc_sky130_tt_n2_0.txt i(v.xs0_n_w0p42_l0p15_k8.vm) i(v.xs1_n_w0p42_l0p15_k8.vm) i(v.xs2_n_w0p42_l0p15_k8.vm) i(v.xs3_n_w0p42_l0p15_k8.vm) i(v.xs4_n_w0p42_l0p15_k8.vm) i(v.xs5_n_w0p42_l0p15_k8.vm) i(v.xs6_n_w0p42_l0p15_k8.vm) i(v.xs7_n_w0p42_l0p15_k8.vm) i(v.xs8_n_w0p42_l0p15_k8.vm) i(v.xs9_n_w0p42_l0p15_k8.vm) i(v.xs10_n_w0p42_l0p15_k8.vm) i(v.xs11_n_w0p42_l0p15_k8.vm) i(v.xs12_n_w0p42_l0p15_k8.vm) i(v.xs13_n_w0p42_l0p15_k8.vm) i(v.xs14_n_w0p42_l0p15_k8.vm) i(v.xs15_n_w0p42_l0p15_k8.vm) i(v.xs16_n_w0p42_l0p15_k8.vm) i(v.xs17_n_w0p42_l0p15_k8.vm) i(v.xs18_n_w0p42_l0p15_k8.vm) i(v.xs19_n_w0p42_l0p15_k8.vm) i(v.xs20_n_w0p42_l0p15_k8.vm) i(v.xs21_n_w0p42_l0p15_k8.vm) i(v.xs22_n_w0p42_l0p15_k8.vm) i(v.xs23_n_w0p42_l0p15_k8.vm) i(v.xs24_n_w0p42_l0p15_k8.vm) i(v.xs25_n_w0p42_l0p15_k8.vm) i(v.xs26_n_w0p42_l0p15_k8.vm) i(v.xs27_n_w0p42_l0p15_k8.vm) i(v.xs28_n_w0p42_l0p15_k8.vm) i(v.xs29_n_w0p42_l0p15_k8.vm) i(v.xs30_n_w0p42_l0p15_k8.vm) i(v.xs31_n_w0p42_l0p15_k8.vm) i(v.xs32_n_w0p42_l0p15_k8.vm) i(v.xs33_n_w0p42_l0p15_k8.vm) i(v.xs34_n_w0p42_l0p15_k8.vm) i(v.xs35_n_w0p42_l0p15_k8.vm) i(v.xs36_n_w0p42_l0p15_k8.vm) i(v.xs37_n_w0p42_l0p15_k8.vm) i(v.xs38_n_w0p42_l0p15_k8.vm) i(v.xs39_n_w0p42_l0p15_k8.vm)
.endc
.end
