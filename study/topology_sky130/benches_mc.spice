* Monte Carlo copies of the twiddle. Each group of k units is one instance with m=k and mult=k,
* so it draws one vth0 offset of the kit's sigma for k units of area (one instance per unit made
* ngspice hold a model per instance, 6.9 GB for 160 copies). Branches 2 to 4 are one group, which
* cannot move the ratio of branch 1. The input is an ideal 100 nA on the pin and branch 1 works
* into 0.8 V: Iin is measured, so the driver and the load do not enter the ratio.
.include cells.spice
Vdd vdd 0 1.8
Vterm term 0 0.8
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15

.subckt tw_mc_a a o1 o2 VDD VSS
XIB im a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17 mult=17
XIT a a im VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17 mult=17
XOB om a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12 mult=12
XOT o1 a om VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12 mult=12
XRB rm a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=36 mult=36
XRT o2 a rm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=36 mult=36
.ends tw_mc_a

.subckt tw_mc_s a o1 o2 VDD VSS
XIB im a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=17 mult=17
XIT a a im VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 mult=17
XOB om a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=12 mult=12
XOT o1 a om VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=12 mult=12
XRB rm a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3 m=36 mult=36
XRT o2 a rm VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=36 mult=36
.ends tw_mc_s

.subckt tw_mc_m a o1 o2 VDD VSS
XIB im a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=17 mult=17
XIT a a im VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=17 mult=17
XOB om a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=12 mult=12
XOT o1 a om VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=12 mult=12
XRB rm a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=36 mult=36
XRT o2 a rm VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=36 mult=36
.ends tw_mc_m

.subckt tw_mc_b a o1 o2 ibias VDD VSS
XIB im g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17 mult=17
XIT a g im VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17 mult=17
XOB om g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12 mult=12
XOT o1 g om VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12 mult=12
XRB rm g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=36 mult=36
XRT o2 g rm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=36 mult=36
XMF VDD a g VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw_mc_b

.subckt tw_mc_l a o1 o2 ibias VDD VSS
XIB im g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17 mult=17
XIT a g im VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17 mult=17
XOB om g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12 mult=12
XOT o1 g om VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12 mult=12
XRB rm g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=36 mult=36
XRT o2 g rm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=36 mult=36
XMF VDD a g g sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw_mc_l

.subckt tw_mc_p a o1 o2 ibias VDD VSS
XIB im g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17 mult=17
XIT a g im VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17 mult=17
XOB om g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12 mult=12
XOT o1 g om VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12 mult=12
XRB rm g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=36 mult=36
XRT o2 g rm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=36 mult=36
XMFP VSS a y y sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=8
XMFN VDD y g VSS sky130_fd_pr__nfet_01v8 w=12 l=1 m=1
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XMSP pr ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMPR pr pr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1
XMPS y pr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw_mc_p

.subckt tw_mc_n a o1 o2 ibias VDD VSS
XIB im g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=17 mult=17
XIT a g im VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=17 mult=17
XOB om g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=12 mult=12
XOT o1 g om VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=12 mult=12
XRB rm g VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=36 mult=36
XRT o2 g rm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=36 mult=36
XMF VDD a g VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=8
XMR ibias ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XMS g ibias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC  a VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1
.ends tw_mc_n

* TWIDDLE (a), 40 SAMPLES AT 100 nA
Via0 aa0 ia0 0
Iia0 ia0 0 100n
Xa0 aa0 oa0 term vdd 0 tw_mc_a
Voa0 oa0 term 0
Via1 aa1 ia1 0
Iia1 ia1 0 100n
Xa1 aa1 oa1 term vdd 0 tw_mc_a
Voa1 oa1 term 0
Via2 aa2 ia2 0
Iia2 ia2 0 100n
Xa2 aa2 oa2 term vdd 0 tw_mc_a
Voa2 oa2 term 0
Via3 aa3 ia3 0
Iia3 ia3 0 100n
Xa3 aa3 oa3 term vdd 0 tw_mc_a
Voa3 oa3 term 0
Via4 aa4 ia4 0
Iia4 ia4 0 100n
Xa4 aa4 oa4 term vdd 0 tw_mc_a
Voa4 oa4 term 0
Via5 aa5 ia5 0
Iia5 ia5 0 100n
Xa5 aa5 oa5 term vdd 0 tw_mc_a
Voa5 oa5 term 0
Via6 aa6 ia6 0
Iia6 ia6 0 100n
Xa6 aa6 oa6 term vdd 0 tw_mc_a
Voa6 oa6 term 0
Via7 aa7 ia7 0
Iia7 ia7 0 100n
Xa7 aa7 oa7 term vdd 0 tw_mc_a
Voa7 oa7 term 0
Via8 aa8 ia8 0
Iia8 ia8 0 100n
Xa8 aa8 oa8 term vdd 0 tw_mc_a
Voa8 oa8 term 0
Via9 aa9 ia9 0
Iia9 ia9 0 100n
Xa9 aa9 oa9 term vdd 0 tw_mc_a
Voa9 oa9 term 0
Via10 aa10 ia10 0
Iia10 ia10 0 100n
Xa10 aa10 oa10 term vdd 0 tw_mc_a
Voa10 oa10 term 0
Via11 aa11 ia11 0
Iia11 ia11 0 100n
Xa11 aa11 oa11 term vdd 0 tw_mc_a
Voa11 oa11 term 0
Via12 aa12 ia12 0
Iia12 ia12 0 100n
Xa12 aa12 oa12 term vdd 0 tw_mc_a
Voa12 oa12 term 0
Via13 aa13 ia13 0
Iia13 ia13 0 100n
Xa13 aa13 oa13 term vdd 0 tw_mc_a
Voa13 oa13 term 0
Via14 aa14 ia14 0
Iia14 ia14 0 100n
Xa14 aa14 oa14 term vdd 0 tw_mc_a
Voa14 oa14 term 0
Via15 aa15 ia15 0
Iia15 ia15 0 100n
Xa15 aa15 oa15 term vdd 0 tw_mc_a
Voa15 oa15 term 0
Via16 aa16 ia16 0
Iia16 ia16 0 100n
Xa16 aa16 oa16 term vdd 0 tw_mc_a
Voa16 oa16 term 0
Via17 aa17 ia17 0
Iia17 ia17 0 100n
Xa17 aa17 oa17 term vdd 0 tw_mc_a
Voa17 oa17 term 0
Via18 aa18 ia18 0
Iia18 ia18 0 100n
Xa18 aa18 oa18 term vdd 0 tw_mc_a
Voa18 oa18 term 0
Via19 aa19 ia19 0
Iia19 ia19 0 100n
Xa19 aa19 oa19 term vdd 0 tw_mc_a
Voa19 oa19 term 0
Via20 aa20 ia20 0
Iia20 ia20 0 100n
Xa20 aa20 oa20 term vdd 0 tw_mc_a
Voa20 oa20 term 0
Via21 aa21 ia21 0
Iia21 ia21 0 100n
Xa21 aa21 oa21 term vdd 0 tw_mc_a
Voa21 oa21 term 0
Via22 aa22 ia22 0
Iia22 ia22 0 100n
Xa22 aa22 oa22 term vdd 0 tw_mc_a
Voa22 oa22 term 0
Via23 aa23 ia23 0
Iia23 ia23 0 100n
Xa23 aa23 oa23 term vdd 0 tw_mc_a
Voa23 oa23 term 0
Via24 aa24 ia24 0
Iia24 ia24 0 100n
Xa24 aa24 oa24 term vdd 0 tw_mc_a
Voa24 oa24 term 0
Via25 aa25 ia25 0
Iia25 ia25 0 100n
Xa25 aa25 oa25 term vdd 0 tw_mc_a
Voa25 oa25 term 0
Via26 aa26 ia26 0
Iia26 ia26 0 100n
Xa26 aa26 oa26 term vdd 0 tw_mc_a
Voa26 oa26 term 0
Via27 aa27 ia27 0
Iia27 ia27 0 100n
Xa27 aa27 oa27 term vdd 0 tw_mc_a
Voa27 oa27 term 0
Via28 aa28 ia28 0
Iia28 ia28 0 100n
Xa28 aa28 oa28 term vdd 0 tw_mc_a
Voa28 oa28 term 0
Via29 aa29 ia29 0
Iia29 ia29 0 100n
Xa29 aa29 oa29 term vdd 0 tw_mc_a
Voa29 oa29 term 0
Via30 aa30 ia30 0
Iia30 ia30 0 100n
Xa30 aa30 oa30 term vdd 0 tw_mc_a
Voa30 oa30 term 0
Via31 aa31 ia31 0
Iia31 ia31 0 100n
Xa31 aa31 oa31 term vdd 0 tw_mc_a
Voa31 oa31 term 0
Via32 aa32 ia32 0
Iia32 ia32 0 100n
Xa32 aa32 oa32 term vdd 0 tw_mc_a
Voa32 oa32 term 0
Via33 aa33 ia33 0
Iia33 ia33 0 100n
Xa33 aa33 oa33 term vdd 0 tw_mc_a
Voa33 oa33 term 0
Via34 aa34 ia34 0
Iia34 ia34 0 100n
Xa34 aa34 oa34 term vdd 0 tw_mc_a
Voa34 oa34 term 0
Via35 aa35 ia35 0
Iia35 ia35 0 100n
Xa35 aa35 oa35 term vdd 0 tw_mc_a
Voa35 oa35 term 0
Via36 aa36 ia36 0
Iia36 ia36 0 100n
Xa36 aa36 oa36 term vdd 0 tw_mc_a
Voa36 oa36 term 0
Via37 aa37 ia37 0
Iia37 ia37 0 100n
Xa37 aa37 oa37 term vdd 0 tw_mc_a
Voa37 oa37 term 0
Via38 aa38 ia38 0
Iia38 ia38 0 100n
Xa38 aa38 oa38 term vdd 0 tw_mc_a
Voa38 oa38 term 0
Via39 aa39 ia39 0
Iia39 ia39 0 100n
Xa39 aa39 oa39 term vdd 0 tw_mc_a
Voa39 oa39 term 0

* TWIDDLE (s), 40 SAMPLES AT 100 nA
Vis0 as0 is0 0
Iis0 is0 0 100n
Xs0 as0 os0 term vdd 0 tw_mc_s
Vos0 os0 term 0
Vis1 as1 is1 0
Iis1 is1 0 100n
Xs1 as1 os1 term vdd 0 tw_mc_s
Vos1 os1 term 0
Vis2 as2 is2 0
Iis2 is2 0 100n
Xs2 as2 os2 term vdd 0 tw_mc_s
Vos2 os2 term 0
Vis3 as3 is3 0
Iis3 is3 0 100n
Xs3 as3 os3 term vdd 0 tw_mc_s
Vos3 os3 term 0
Vis4 as4 is4 0
Iis4 is4 0 100n
Xs4 as4 os4 term vdd 0 tw_mc_s
Vos4 os4 term 0
Vis5 as5 is5 0
Iis5 is5 0 100n
Xs5 as5 os5 term vdd 0 tw_mc_s
Vos5 os5 term 0
Vis6 as6 is6 0
Iis6 is6 0 100n
Xs6 as6 os6 term vdd 0 tw_mc_s
Vos6 os6 term 0
Vis7 as7 is7 0
Iis7 is7 0 100n
Xs7 as7 os7 term vdd 0 tw_mc_s
Vos7 os7 term 0
Vis8 as8 is8 0
Iis8 is8 0 100n
Xs8 as8 os8 term vdd 0 tw_mc_s
Vos8 os8 term 0
Vis9 as9 is9 0
Iis9 is9 0 100n
Xs9 as9 os9 term vdd 0 tw_mc_s
Vos9 os9 term 0
Vis10 as10 is10 0
Iis10 is10 0 100n
Xs10 as10 os10 term vdd 0 tw_mc_s
Vos10 os10 term 0
Vis11 as11 is11 0
Iis11 is11 0 100n
Xs11 as11 os11 term vdd 0 tw_mc_s
Vos11 os11 term 0
Vis12 as12 is12 0
Iis12 is12 0 100n
Xs12 as12 os12 term vdd 0 tw_mc_s
Vos12 os12 term 0
Vis13 as13 is13 0
Iis13 is13 0 100n
Xs13 as13 os13 term vdd 0 tw_mc_s
Vos13 os13 term 0
Vis14 as14 is14 0
Iis14 is14 0 100n
Xs14 as14 os14 term vdd 0 tw_mc_s
Vos14 os14 term 0
Vis15 as15 is15 0
Iis15 is15 0 100n
Xs15 as15 os15 term vdd 0 tw_mc_s
Vos15 os15 term 0
Vis16 as16 is16 0
Iis16 is16 0 100n
Xs16 as16 os16 term vdd 0 tw_mc_s
Vos16 os16 term 0
Vis17 as17 is17 0
Iis17 is17 0 100n
Xs17 as17 os17 term vdd 0 tw_mc_s
Vos17 os17 term 0
Vis18 as18 is18 0
Iis18 is18 0 100n
Xs18 as18 os18 term vdd 0 tw_mc_s
Vos18 os18 term 0
Vis19 as19 is19 0
Iis19 is19 0 100n
Xs19 as19 os19 term vdd 0 tw_mc_s
Vos19 os19 term 0
Vis20 as20 is20 0
Iis20 is20 0 100n
Xs20 as20 os20 term vdd 0 tw_mc_s
Vos20 os20 term 0
Vis21 as21 is21 0
Iis21 is21 0 100n
Xs21 as21 os21 term vdd 0 tw_mc_s
Vos21 os21 term 0
Vis22 as22 is22 0
Iis22 is22 0 100n
Xs22 as22 os22 term vdd 0 tw_mc_s
Vos22 os22 term 0
Vis23 as23 is23 0
Iis23 is23 0 100n
Xs23 as23 os23 term vdd 0 tw_mc_s
Vos23 os23 term 0
Vis24 as24 is24 0
Iis24 is24 0 100n
Xs24 as24 os24 term vdd 0 tw_mc_s
Vos24 os24 term 0
Vis25 as25 is25 0
Iis25 is25 0 100n
Xs25 as25 os25 term vdd 0 tw_mc_s
Vos25 os25 term 0
Vis26 as26 is26 0
Iis26 is26 0 100n
Xs26 as26 os26 term vdd 0 tw_mc_s
Vos26 os26 term 0
Vis27 as27 is27 0
Iis27 is27 0 100n
Xs27 as27 os27 term vdd 0 tw_mc_s
Vos27 os27 term 0
Vis28 as28 is28 0
Iis28 is28 0 100n
Xs28 as28 os28 term vdd 0 tw_mc_s
Vos28 os28 term 0
Vis29 as29 is29 0
Iis29 is29 0 100n
Xs29 as29 os29 term vdd 0 tw_mc_s
Vos29 os29 term 0
Vis30 as30 is30 0
Iis30 is30 0 100n
Xs30 as30 os30 term vdd 0 tw_mc_s
Vos30 os30 term 0
Vis31 as31 is31 0
Iis31 is31 0 100n
Xs31 as31 os31 term vdd 0 tw_mc_s
Vos31 os31 term 0
Vis32 as32 is32 0
Iis32 is32 0 100n
Xs32 as32 os32 term vdd 0 tw_mc_s
Vos32 os32 term 0
Vis33 as33 is33 0
Iis33 is33 0 100n
Xs33 as33 os33 term vdd 0 tw_mc_s
Vos33 os33 term 0
Vis34 as34 is34 0
Iis34 is34 0 100n
Xs34 as34 os34 term vdd 0 tw_mc_s
Vos34 os34 term 0
Vis35 as35 is35 0
Iis35 is35 0 100n
Xs35 as35 os35 term vdd 0 tw_mc_s
Vos35 os35 term 0
Vis36 as36 is36 0
Iis36 is36 0 100n
Xs36 as36 os36 term vdd 0 tw_mc_s
Vos36 os36 term 0
Vis37 as37 is37 0
Iis37 is37 0 100n
Xs37 as37 os37 term vdd 0 tw_mc_s
Vos37 os37 term 0
Vis38 as38 is38 0
Iis38 is38 0 100n
Xs38 as38 os38 term vdd 0 tw_mc_s
Vos38 os38 term 0
Vis39 as39 is39 0
Iis39 is39 0 100n
Xs39 as39 os39 term vdd 0 tw_mc_s
Vos39 os39 term 0

* TWIDDLE (m), 40 SAMPLES AT 100 nA
Vim0 am0 im0 0
Iim0 im0 0 100n
Xm0 am0 om0 term vdd 0 tw_mc_m
Vom0 om0 term 0
Vim1 am1 im1 0
Iim1 im1 0 100n
Xm1 am1 om1 term vdd 0 tw_mc_m
Vom1 om1 term 0
Vim2 am2 im2 0
Iim2 im2 0 100n
Xm2 am2 om2 term vdd 0 tw_mc_m
Vom2 om2 term 0
Vim3 am3 im3 0
Iim3 im3 0 100n
Xm3 am3 om3 term vdd 0 tw_mc_m
Vom3 om3 term 0
Vim4 am4 im4 0
Iim4 im4 0 100n
Xm4 am4 om4 term vdd 0 tw_mc_m
Vom4 om4 term 0
Vim5 am5 im5 0
Iim5 im5 0 100n
Xm5 am5 om5 term vdd 0 tw_mc_m
Vom5 om5 term 0
Vim6 am6 im6 0
Iim6 im6 0 100n
Xm6 am6 om6 term vdd 0 tw_mc_m
Vom6 om6 term 0
Vim7 am7 im7 0
Iim7 im7 0 100n
Xm7 am7 om7 term vdd 0 tw_mc_m
Vom7 om7 term 0
Vim8 am8 im8 0
Iim8 im8 0 100n
Xm8 am8 om8 term vdd 0 tw_mc_m
Vom8 om8 term 0
Vim9 am9 im9 0
Iim9 im9 0 100n
Xm9 am9 om9 term vdd 0 tw_mc_m
Vom9 om9 term 0
Vim10 am10 im10 0
Iim10 im10 0 100n
Xm10 am10 om10 term vdd 0 tw_mc_m
Vom10 om10 term 0
Vim11 am11 im11 0
Iim11 im11 0 100n
Xm11 am11 om11 term vdd 0 tw_mc_m
Vom11 om11 term 0
Vim12 am12 im12 0
Iim12 im12 0 100n
Xm12 am12 om12 term vdd 0 tw_mc_m
Vom12 om12 term 0
Vim13 am13 im13 0
Iim13 im13 0 100n
Xm13 am13 om13 term vdd 0 tw_mc_m
Vom13 om13 term 0
Vim14 am14 im14 0
Iim14 im14 0 100n
Xm14 am14 om14 term vdd 0 tw_mc_m
Vom14 om14 term 0
Vim15 am15 im15 0
Iim15 im15 0 100n
Xm15 am15 om15 term vdd 0 tw_mc_m
Vom15 om15 term 0
Vim16 am16 im16 0
Iim16 im16 0 100n
Xm16 am16 om16 term vdd 0 tw_mc_m
Vom16 om16 term 0
Vim17 am17 im17 0
Iim17 im17 0 100n
Xm17 am17 om17 term vdd 0 tw_mc_m
Vom17 om17 term 0
Vim18 am18 im18 0
Iim18 im18 0 100n
Xm18 am18 om18 term vdd 0 tw_mc_m
Vom18 om18 term 0
Vim19 am19 im19 0
Iim19 im19 0 100n
Xm19 am19 om19 term vdd 0 tw_mc_m
Vom19 om19 term 0
Vim20 am20 im20 0
Iim20 im20 0 100n
Xm20 am20 om20 term vdd 0 tw_mc_m
Vom20 om20 term 0
Vim21 am21 im21 0
Iim21 im21 0 100n
Xm21 am21 om21 term vdd 0 tw_mc_m
Vom21 om21 term 0
Vim22 am22 im22 0
Iim22 im22 0 100n
Xm22 am22 om22 term vdd 0 tw_mc_m
Vom22 om22 term 0
Vim23 am23 im23 0
Iim23 im23 0 100n
Xm23 am23 om23 term vdd 0 tw_mc_m
Vom23 om23 term 0
Vim24 am24 im24 0
Iim24 im24 0 100n
Xm24 am24 om24 term vdd 0 tw_mc_m
Vom24 om24 term 0
Vim25 am25 im25 0
Iim25 im25 0 100n
Xm25 am25 om25 term vdd 0 tw_mc_m
Vom25 om25 term 0
Vim26 am26 im26 0
Iim26 im26 0 100n
Xm26 am26 om26 term vdd 0 tw_mc_m
Vom26 om26 term 0
Vim27 am27 im27 0
Iim27 im27 0 100n
Xm27 am27 om27 term vdd 0 tw_mc_m
Vom27 om27 term 0
Vim28 am28 im28 0
Iim28 im28 0 100n
Xm28 am28 om28 term vdd 0 tw_mc_m
Vom28 om28 term 0
Vim29 am29 im29 0
Iim29 im29 0 100n
Xm29 am29 om29 term vdd 0 tw_mc_m
Vom29 om29 term 0
Vim30 am30 im30 0
Iim30 im30 0 100n
Xm30 am30 om30 term vdd 0 tw_mc_m
Vom30 om30 term 0
Vim31 am31 im31 0
Iim31 im31 0 100n
Xm31 am31 om31 term vdd 0 tw_mc_m
Vom31 om31 term 0
Vim32 am32 im32 0
Iim32 im32 0 100n
Xm32 am32 om32 term vdd 0 tw_mc_m
Vom32 om32 term 0
Vim33 am33 im33 0
Iim33 im33 0 100n
Xm33 am33 om33 term vdd 0 tw_mc_m
Vom33 om33 term 0
Vim34 am34 im34 0
Iim34 im34 0 100n
Xm34 am34 om34 term vdd 0 tw_mc_m
Vom34 om34 term 0
Vim35 am35 im35 0
Iim35 im35 0 100n
Xm35 am35 om35 term vdd 0 tw_mc_m
Vom35 om35 term 0
Vim36 am36 im36 0
Iim36 im36 0 100n
Xm36 am36 om36 term vdd 0 tw_mc_m
Vom36 om36 term 0
Vim37 am37 im37 0
Iim37 im37 0 100n
Xm37 am37 om37 term vdd 0 tw_mc_m
Vom37 om37 term 0
Vim38 am38 im38 0
Iim38 im38 0 100n
Xm38 am38 om38 term vdd 0 tw_mc_m
Vom38 om38 term 0
Vim39 am39 im39 0
Iim39 im39 0 100n
Xm39 am39 om39 term vdd 0 tw_mc_m
Vom39 om39 term 0

* TWIDDLE (b), 40 SAMPLES AT 100 nA
Vib0 ab0 ib0 0
Iib0 ib0 0 100n
Ibb0 vdd ibb0 5u
Xb0 ab0 ob0 term ibb0 vdd 0 tw_mc_b
Vob0 ob0 term 0
Vib1 ab1 ib1 0
Iib1 ib1 0 100n
Ibb1 vdd ibb1 5u
Xb1 ab1 ob1 term ibb1 vdd 0 tw_mc_b
Vob1 ob1 term 0
Vib2 ab2 ib2 0
Iib2 ib2 0 100n
Ibb2 vdd ibb2 5u
Xb2 ab2 ob2 term ibb2 vdd 0 tw_mc_b
Vob2 ob2 term 0
Vib3 ab3 ib3 0
Iib3 ib3 0 100n
Ibb3 vdd ibb3 5u
Xb3 ab3 ob3 term ibb3 vdd 0 tw_mc_b
Vob3 ob3 term 0
Vib4 ab4 ib4 0
Iib4 ib4 0 100n
Ibb4 vdd ibb4 5u
Xb4 ab4 ob4 term ibb4 vdd 0 tw_mc_b
Vob4 ob4 term 0
Vib5 ab5 ib5 0
Iib5 ib5 0 100n
Ibb5 vdd ibb5 5u
Xb5 ab5 ob5 term ibb5 vdd 0 tw_mc_b
Vob5 ob5 term 0
Vib6 ab6 ib6 0
Iib6 ib6 0 100n
Ibb6 vdd ibb6 5u
Xb6 ab6 ob6 term ibb6 vdd 0 tw_mc_b
Vob6 ob6 term 0
Vib7 ab7 ib7 0
Iib7 ib7 0 100n
Ibb7 vdd ibb7 5u
Xb7 ab7 ob7 term ibb7 vdd 0 tw_mc_b
Vob7 ob7 term 0
Vib8 ab8 ib8 0
Iib8 ib8 0 100n
Ibb8 vdd ibb8 5u
Xb8 ab8 ob8 term ibb8 vdd 0 tw_mc_b
Vob8 ob8 term 0
Vib9 ab9 ib9 0
Iib9 ib9 0 100n
Ibb9 vdd ibb9 5u
Xb9 ab9 ob9 term ibb9 vdd 0 tw_mc_b
Vob9 ob9 term 0
Vib10 ab10 ib10 0
Iib10 ib10 0 100n
Ibb10 vdd ibb10 5u
Xb10 ab10 ob10 term ibb10 vdd 0 tw_mc_b
Vob10 ob10 term 0
Vib11 ab11 ib11 0
Iib11 ib11 0 100n
Ibb11 vdd ibb11 5u
Xb11 ab11 ob11 term ibb11 vdd 0 tw_mc_b
Vob11 ob11 term 0
Vib12 ab12 ib12 0
Iib12 ib12 0 100n
Ibb12 vdd ibb12 5u
Xb12 ab12 ob12 term ibb12 vdd 0 tw_mc_b
Vob12 ob12 term 0
Vib13 ab13 ib13 0
Iib13 ib13 0 100n
Ibb13 vdd ibb13 5u
Xb13 ab13 ob13 term ibb13 vdd 0 tw_mc_b
Vob13 ob13 term 0
Vib14 ab14 ib14 0
Iib14 ib14 0 100n
Ibb14 vdd ibb14 5u
Xb14 ab14 ob14 term ibb14 vdd 0 tw_mc_b
Vob14 ob14 term 0
Vib15 ab15 ib15 0
Iib15 ib15 0 100n
Ibb15 vdd ibb15 5u
Xb15 ab15 ob15 term ibb15 vdd 0 tw_mc_b
Vob15 ob15 term 0
Vib16 ab16 ib16 0
Iib16 ib16 0 100n
Ibb16 vdd ibb16 5u
Xb16 ab16 ob16 term ibb16 vdd 0 tw_mc_b
Vob16 ob16 term 0
Vib17 ab17 ib17 0
Iib17 ib17 0 100n
Ibb17 vdd ibb17 5u
Xb17 ab17 ob17 term ibb17 vdd 0 tw_mc_b
Vob17 ob17 term 0
Vib18 ab18 ib18 0
Iib18 ib18 0 100n
Ibb18 vdd ibb18 5u
Xb18 ab18 ob18 term ibb18 vdd 0 tw_mc_b
Vob18 ob18 term 0
Vib19 ab19 ib19 0
Iib19 ib19 0 100n
Ibb19 vdd ibb19 5u
Xb19 ab19 ob19 term ibb19 vdd 0 tw_mc_b
Vob19 ob19 term 0
Vib20 ab20 ib20 0
Iib20 ib20 0 100n
Ibb20 vdd ibb20 5u
Xb20 ab20 ob20 term ibb20 vdd 0 tw_mc_b
Vob20 ob20 term 0
Vib21 ab21 ib21 0
Iib21 ib21 0 100n
Ibb21 vdd ibb21 5u
Xb21 ab21 ob21 term ibb21 vdd 0 tw_mc_b
Vob21 ob21 term 0
Vib22 ab22 ib22 0
Iib22 ib22 0 100n
Ibb22 vdd ibb22 5u
Xb22 ab22 ob22 term ibb22 vdd 0 tw_mc_b
Vob22 ob22 term 0
Vib23 ab23 ib23 0
Iib23 ib23 0 100n
Ibb23 vdd ibb23 5u
Xb23 ab23 ob23 term ibb23 vdd 0 tw_mc_b
Vob23 ob23 term 0
Vib24 ab24 ib24 0
Iib24 ib24 0 100n
Ibb24 vdd ibb24 5u
Xb24 ab24 ob24 term ibb24 vdd 0 tw_mc_b
Vob24 ob24 term 0
Vib25 ab25 ib25 0
Iib25 ib25 0 100n
Ibb25 vdd ibb25 5u
Xb25 ab25 ob25 term ibb25 vdd 0 tw_mc_b
Vob25 ob25 term 0
Vib26 ab26 ib26 0
Iib26 ib26 0 100n
Ibb26 vdd ibb26 5u
Xb26 ab26 ob26 term ibb26 vdd 0 tw_mc_b
Vob26 ob26 term 0
Vib27 ab27 ib27 0
Iib27 ib27 0 100n
Ibb27 vdd ibb27 5u
Xb27 ab27 ob27 term ibb27 vdd 0 tw_mc_b
Vob27 ob27 term 0
Vib28 ab28 ib28 0
Iib28 ib28 0 100n
Ibb28 vdd ibb28 5u
Xb28 ab28 ob28 term ibb28 vdd 0 tw_mc_b
Vob28 ob28 term 0
Vib29 ab29 ib29 0
Iib29 ib29 0 100n
Ibb29 vdd ibb29 5u
Xb29 ab29 ob29 term ibb29 vdd 0 tw_mc_b
Vob29 ob29 term 0
Vib30 ab30 ib30 0
Iib30 ib30 0 100n
Ibb30 vdd ibb30 5u
Xb30 ab30 ob30 term ibb30 vdd 0 tw_mc_b
Vob30 ob30 term 0
Vib31 ab31 ib31 0
Iib31 ib31 0 100n
Ibb31 vdd ibb31 5u
Xb31 ab31 ob31 term ibb31 vdd 0 tw_mc_b
Vob31 ob31 term 0
Vib32 ab32 ib32 0
Iib32 ib32 0 100n
Ibb32 vdd ibb32 5u
Xb32 ab32 ob32 term ibb32 vdd 0 tw_mc_b
Vob32 ob32 term 0
Vib33 ab33 ib33 0
Iib33 ib33 0 100n
Ibb33 vdd ibb33 5u
Xb33 ab33 ob33 term ibb33 vdd 0 tw_mc_b
Vob33 ob33 term 0
Vib34 ab34 ib34 0
Iib34 ib34 0 100n
Ibb34 vdd ibb34 5u
Xb34 ab34 ob34 term ibb34 vdd 0 tw_mc_b
Vob34 ob34 term 0
Vib35 ab35 ib35 0
Iib35 ib35 0 100n
Ibb35 vdd ibb35 5u
Xb35 ab35 ob35 term ibb35 vdd 0 tw_mc_b
Vob35 ob35 term 0
Vib36 ab36 ib36 0
Iib36 ib36 0 100n
Ibb36 vdd ibb36 5u
Xb36 ab36 ob36 term ibb36 vdd 0 tw_mc_b
Vob36 ob36 term 0
Vib37 ab37 ib37 0
Iib37 ib37 0 100n
Ibb37 vdd ibb37 5u
Xb37 ab37 ob37 term ibb37 vdd 0 tw_mc_b
Vob37 ob37 term 0
Vib38 ab38 ib38 0
Iib38 ib38 0 100n
Ibb38 vdd ibb38 5u
Xb38 ab38 ob38 term ibb38 vdd 0 tw_mc_b
Vob38 ob38 term 0
Vib39 ab39 ib39 0
Iib39 ib39 0 100n
Ibb39 vdd ibb39 5u
Xb39 ab39 ob39 term ibb39 vdd 0 tw_mc_b
Vob39 ob39 term 0

* TWIDDLE (l), 40 SAMPLES AT 100 nA
Vil0 al0 il0 0
Iil0 il0 0 100n
Ibl0 vdd ibl0 5u
Xl0 al0 ol0 term ibl0 vdd 0 tw_mc_l
Vol0 ol0 term 0
Vil1 al1 il1 0
Iil1 il1 0 100n
Ibl1 vdd ibl1 5u
Xl1 al1 ol1 term ibl1 vdd 0 tw_mc_l
Vol1 ol1 term 0
Vil2 al2 il2 0
Iil2 il2 0 100n
Ibl2 vdd ibl2 5u
Xl2 al2 ol2 term ibl2 vdd 0 tw_mc_l
Vol2 ol2 term 0
Vil3 al3 il3 0
Iil3 il3 0 100n
Ibl3 vdd ibl3 5u
Xl3 al3 ol3 term ibl3 vdd 0 tw_mc_l
Vol3 ol3 term 0
Vil4 al4 il4 0
Iil4 il4 0 100n
Ibl4 vdd ibl4 5u
Xl4 al4 ol4 term ibl4 vdd 0 tw_mc_l
Vol4 ol4 term 0
Vil5 al5 il5 0
Iil5 il5 0 100n
Ibl5 vdd ibl5 5u
Xl5 al5 ol5 term ibl5 vdd 0 tw_mc_l
Vol5 ol5 term 0
Vil6 al6 il6 0
Iil6 il6 0 100n
Ibl6 vdd ibl6 5u
Xl6 al6 ol6 term ibl6 vdd 0 tw_mc_l
Vol6 ol6 term 0
Vil7 al7 il7 0
Iil7 il7 0 100n
Ibl7 vdd ibl7 5u
Xl7 al7 ol7 term ibl7 vdd 0 tw_mc_l
Vol7 ol7 term 0
Vil8 al8 il8 0
Iil8 il8 0 100n
Ibl8 vdd ibl8 5u
Xl8 al8 ol8 term ibl8 vdd 0 tw_mc_l
Vol8 ol8 term 0
Vil9 al9 il9 0
Iil9 il9 0 100n
Ibl9 vdd ibl9 5u
Xl9 al9 ol9 term ibl9 vdd 0 tw_mc_l
Vol9 ol9 term 0
Vil10 al10 il10 0
Iil10 il10 0 100n
Ibl10 vdd ibl10 5u
Xl10 al10 ol10 term ibl10 vdd 0 tw_mc_l
Vol10 ol10 term 0
Vil11 al11 il11 0
Iil11 il11 0 100n
Ibl11 vdd ibl11 5u
Xl11 al11 ol11 term ibl11 vdd 0 tw_mc_l
Vol11 ol11 term 0
Vil12 al12 il12 0
Iil12 il12 0 100n
Ibl12 vdd ibl12 5u
Xl12 al12 ol12 term ibl12 vdd 0 tw_mc_l
Vol12 ol12 term 0
Vil13 al13 il13 0
Iil13 il13 0 100n
Ibl13 vdd ibl13 5u
Xl13 al13 ol13 term ibl13 vdd 0 tw_mc_l
Vol13 ol13 term 0
Vil14 al14 il14 0
Iil14 il14 0 100n
Ibl14 vdd ibl14 5u
Xl14 al14 ol14 term ibl14 vdd 0 tw_mc_l
Vol14 ol14 term 0
Vil15 al15 il15 0
Iil15 il15 0 100n
Ibl15 vdd ibl15 5u
Xl15 al15 ol15 term ibl15 vdd 0 tw_mc_l
Vol15 ol15 term 0
Vil16 al16 il16 0
Iil16 il16 0 100n
Ibl16 vdd ibl16 5u
Xl16 al16 ol16 term ibl16 vdd 0 tw_mc_l
Vol16 ol16 term 0
Vil17 al17 il17 0
Iil17 il17 0 100n
Ibl17 vdd ibl17 5u
Xl17 al17 ol17 term ibl17 vdd 0 tw_mc_l
Vol17 ol17 term 0
Vil18 al18 il18 0
Iil18 il18 0 100n
Ibl18 vdd ibl18 5u
Xl18 al18 ol18 term ibl18 vdd 0 tw_mc_l
Vol18 ol18 term 0
Vil19 al19 il19 0
Iil19 il19 0 100n
Ibl19 vdd ibl19 5u
Xl19 al19 ol19 term ibl19 vdd 0 tw_mc_l
Vol19 ol19 term 0
Vil20 al20 il20 0
Iil20 il20 0 100n
Ibl20 vdd ibl20 5u
Xl20 al20 ol20 term ibl20 vdd 0 tw_mc_l
Vol20 ol20 term 0
Vil21 al21 il21 0
Iil21 il21 0 100n
Ibl21 vdd ibl21 5u
Xl21 al21 ol21 term ibl21 vdd 0 tw_mc_l
Vol21 ol21 term 0
Vil22 al22 il22 0
Iil22 il22 0 100n
Ibl22 vdd ibl22 5u
Xl22 al22 ol22 term ibl22 vdd 0 tw_mc_l
Vol22 ol22 term 0
Vil23 al23 il23 0
Iil23 il23 0 100n
Ibl23 vdd ibl23 5u
Xl23 al23 ol23 term ibl23 vdd 0 tw_mc_l
Vol23 ol23 term 0
Vil24 al24 il24 0
Iil24 il24 0 100n
Ibl24 vdd ibl24 5u
Xl24 al24 ol24 term ibl24 vdd 0 tw_mc_l
Vol24 ol24 term 0
Vil25 al25 il25 0
Iil25 il25 0 100n
Ibl25 vdd ibl25 5u
Xl25 al25 ol25 term ibl25 vdd 0 tw_mc_l
Vol25 ol25 term 0
Vil26 al26 il26 0
Iil26 il26 0 100n
Ibl26 vdd ibl26 5u
Xl26 al26 ol26 term ibl26 vdd 0 tw_mc_l
Vol26 ol26 term 0
Vil27 al27 il27 0
Iil27 il27 0 100n
Ibl27 vdd ibl27 5u
Xl27 al27 ol27 term ibl27 vdd 0 tw_mc_l
Vol27 ol27 term 0
Vil28 al28 il28 0
Iil28 il28 0 100n
Ibl28 vdd ibl28 5u
Xl28 al28 ol28 term ibl28 vdd 0 tw_mc_l
Vol28 ol28 term 0
Vil29 al29 il29 0
Iil29 il29 0 100n
Ibl29 vdd ibl29 5u
Xl29 al29 ol29 term ibl29 vdd 0 tw_mc_l
Vol29 ol29 term 0
Vil30 al30 il30 0
Iil30 il30 0 100n
Ibl30 vdd ibl30 5u
Xl30 al30 ol30 term ibl30 vdd 0 tw_mc_l
Vol30 ol30 term 0
Vil31 al31 il31 0
Iil31 il31 0 100n
Ibl31 vdd ibl31 5u
Xl31 al31 ol31 term ibl31 vdd 0 tw_mc_l
Vol31 ol31 term 0
Vil32 al32 il32 0
Iil32 il32 0 100n
Ibl32 vdd ibl32 5u
Xl32 al32 ol32 term ibl32 vdd 0 tw_mc_l
Vol32 ol32 term 0
Vil33 al33 il33 0
Iil33 il33 0 100n
Ibl33 vdd ibl33 5u
Xl33 al33 ol33 term ibl33 vdd 0 tw_mc_l
Vol33 ol33 term 0
Vil34 al34 il34 0
Iil34 il34 0 100n
Ibl34 vdd ibl34 5u
Xl34 al34 ol34 term ibl34 vdd 0 tw_mc_l
Vol34 ol34 term 0
Vil35 al35 il35 0
Iil35 il35 0 100n
Ibl35 vdd ibl35 5u
Xl35 al35 ol35 term ibl35 vdd 0 tw_mc_l
Vol35 ol35 term 0
Vil36 al36 il36 0
Iil36 il36 0 100n
Ibl36 vdd ibl36 5u
Xl36 al36 ol36 term ibl36 vdd 0 tw_mc_l
Vol36 ol36 term 0
Vil37 al37 il37 0
Iil37 il37 0 100n
Ibl37 vdd ibl37 5u
Xl37 al37 ol37 term ibl37 vdd 0 tw_mc_l
Vol37 ol37 term 0
Vil38 al38 il38 0
Iil38 il38 0 100n
Ibl38 vdd ibl38 5u
Xl38 al38 ol38 term ibl38 vdd 0 tw_mc_l
Vol38 ol38 term 0
Vil39 al39 il39 0
Iil39 il39 0 100n
Ibl39 vdd ibl39 5u
Xl39 al39 ol39 term ibl39 vdd 0 tw_mc_l
Vol39 ol39 term 0

* TWIDDLE (p), 40 SAMPLES AT 100 nA
Vip0 ap0 ip0 0
Iip0 ip0 0 100n
Ibp0 vdd ibp0 5u
Xp0 ap0 op0 term ibp0 vdd 0 tw_mc_p
Vop0 op0 term 0
Vip1 ap1 ip1 0
Iip1 ip1 0 100n
Ibp1 vdd ibp1 5u
Xp1 ap1 op1 term ibp1 vdd 0 tw_mc_p
Vop1 op1 term 0
Vip2 ap2 ip2 0
Iip2 ip2 0 100n
Ibp2 vdd ibp2 5u
Xp2 ap2 op2 term ibp2 vdd 0 tw_mc_p
Vop2 op2 term 0
Vip3 ap3 ip3 0
Iip3 ip3 0 100n
Ibp3 vdd ibp3 5u
Xp3 ap3 op3 term ibp3 vdd 0 tw_mc_p
Vop3 op3 term 0
Vip4 ap4 ip4 0
Iip4 ip4 0 100n
Ibp4 vdd ibp4 5u
Xp4 ap4 op4 term ibp4 vdd 0 tw_mc_p
Vop4 op4 term 0
Vip5 ap5 ip5 0
Iip5 ip5 0 100n
Ibp5 vdd ibp5 5u
Xp5 ap5 op5 term ibp5 vdd 0 tw_mc_p
Vop5 op5 term 0
Vip6 ap6 ip6 0
Iip6 ip6 0 100n
Ibp6 vdd ibp6 5u
Xp6 ap6 op6 term ibp6 vdd 0 tw_mc_p
Vop6 op6 term 0
Vip7 ap7 ip7 0
Iip7 ip7 0 100n
Ibp7 vdd ibp7 5u
Xp7 ap7 op7 term ibp7 vdd 0 tw_mc_p
Vop7 op7 term 0
Vip8 ap8 ip8 0
Iip8 ip8 0 100n
Ibp8 vdd ibp8 5u
Xp8 ap8 op8 term ibp8 vdd 0 tw_mc_p
Vop8 op8 term 0
Vip9 ap9 ip9 0
Iip9 ip9 0 100n
Ibp9 vdd ibp9 5u
Xp9 ap9 op9 term ibp9 vdd 0 tw_mc_p
Vop9 op9 term 0
Vip10 ap10 ip10 0
Iip10 ip10 0 100n
Ibp10 vdd ibp10 5u
Xp10 ap10 op10 term ibp10 vdd 0 tw_mc_p
Vop10 op10 term 0
Vip11 ap11 ip11 0
Iip11 ip11 0 100n
Ibp11 vdd ibp11 5u
Xp11 ap11 op11 term ibp11 vdd 0 tw_mc_p
Vop11 op11 term 0
Vip12 ap12 ip12 0
Iip12 ip12 0 100n
Ibp12 vdd ibp12 5u
Xp12 ap12 op12 term ibp12 vdd 0 tw_mc_p
Vop12 op12 term 0
Vip13 ap13 ip13 0
Iip13 ip13 0 100n
Ibp13 vdd ibp13 5u
Xp13 ap13 op13 term ibp13 vdd 0 tw_mc_p
Vop13 op13 term 0
Vip14 ap14 ip14 0
Iip14 ip14 0 100n
Ibp14 vdd ibp14 5u
Xp14 ap14 op14 term ibp14 vdd 0 tw_mc_p
Vop14 op14 term 0
Vip15 ap15 ip15 0
Iip15 ip15 0 100n
Ibp15 vdd ibp15 5u
Xp15 ap15 op15 term ibp15 vdd 0 tw_mc_p
Vop15 op15 term 0
Vip16 ap16 ip16 0
Iip16 ip16 0 100n
Ibp16 vdd ibp16 5u
Xp16 ap16 op16 term ibp16 vdd 0 tw_mc_p
Vop16 op16 term 0
Vip17 ap17 ip17 0
Iip17 ip17 0 100n
Ibp17 vdd ibp17 5u
Xp17 ap17 op17 term ibp17 vdd 0 tw_mc_p
Vop17 op17 term 0
Vip18 ap18 ip18 0
Iip18 ip18 0 100n
Ibp18 vdd ibp18 5u
Xp18 ap18 op18 term ibp18 vdd 0 tw_mc_p
Vop18 op18 term 0
Vip19 ap19 ip19 0
Iip19 ip19 0 100n
Ibp19 vdd ibp19 5u
Xp19 ap19 op19 term ibp19 vdd 0 tw_mc_p
Vop19 op19 term 0
Vip20 ap20 ip20 0
Iip20 ip20 0 100n
Ibp20 vdd ibp20 5u
Xp20 ap20 op20 term ibp20 vdd 0 tw_mc_p
Vop20 op20 term 0
Vip21 ap21 ip21 0
Iip21 ip21 0 100n
Ibp21 vdd ibp21 5u
Xp21 ap21 op21 term ibp21 vdd 0 tw_mc_p
Vop21 op21 term 0
Vip22 ap22 ip22 0
Iip22 ip22 0 100n
Ibp22 vdd ibp22 5u
Xp22 ap22 op22 term ibp22 vdd 0 tw_mc_p
Vop22 op22 term 0
Vip23 ap23 ip23 0
Iip23 ip23 0 100n
Ibp23 vdd ibp23 5u
Xp23 ap23 op23 term ibp23 vdd 0 tw_mc_p
Vop23 op23 term 0
Vip24 ap24 ip24 0
Iip24 ip24 0 100n
Ibp24 vdd ibp24 5u
Xp24 ap24 op24 term ibp24 vdd 0 tw_mc_p
Vop24 op24 term 0
Vip25 ap25 ip25 0
Iip25 ip25 0 100n
Ibp25 vdd ibp25 5u
Xp25 ap25 op25 term ibp25 vdd 0 tw_mc_p
Vop25 op25 term 0
Vip26 ap26 ip26 0
Iip26 ip26 0 100n
Ibp26 vdd ibp26 5u
Xp26 ap26 op26 term ibp26 vdd 0 tw_mc_p
Vop26 op26 term 0
Vip27 ap27 ip27 0
Iip27 ip27 0 100n
Ibp27 vdd ibp27 5u
Xp27 ap27 op27 term ibp27 vdd 0 tw_mc_p
Vop27 op27 term 0
Vip28 ap28 ip28 0
Iip28 ip28 0 100n
Ibp28 vdd ibp28 5u
Xp28 ap28 op28 term ibp28 vdd 0 tw_mc_p
Vop28 op28 term 0
Vip29 ap29 ip29 0
Iip29 ip29 0 100n
Ibp29 vdd ibp29 5u
Xp29 ap29 op29 term ibp29 vdd 0 tw_mc_p
Vop29 op29 term 0
Vip30 ap30 ip30 0
Iip30 ip30 0 100n
Ibp30 vdd ibp30 5u
Xp30 ap30 op30 term ibp30 vdd 0 tw_mc_p
Vop30 op30 term 0
Vip31 ap31 ip31 0
Iip31 ip31 0 100n
Ibp31 vdd ibp31 5u
Xp31 ap31 op31 term ibp31 vdd 0 tw_mc_p
Vop31 op31 term 0
Vip32 ap32 ip32 0
Iip32 ip32 0 100n
Ibp32 vdd ibp32 5u
Xp32 ap32 op32 term ibp32 vdd 0 tw_mc_p
Vop32 op32 term 0
Vip33 ap33 ip33 0
Iip33 ip33 0 100n
Ibp33 vdd ibp33 5u
Xp33 ap33 op33 term ibp33 vdd 0 tw_mc_p
Vop33 op33 term 0
Vip34 ap34 ip34 0
Iip34 ip34 0 100n
Ibp34 vdd ibp34 5u
Xp34 ap34 op34 term ibp34 vdd 0 tw_mc_p
Vop34 op34 term 0
Vip35 ap35 ip35 0
Iip35 ip35 0 100n
Ibp35 vdd ibp35 5u
Xp35 ap35 op35 term ibp35 vdd 0 tw_mc_p
Vop35 op35 term 0
Vip36 ap36 ip36 0
Iip36 ip36 0 100n
Ibp36 vdd ibp36 5u
Xp36 ap36 op36 term ibp36 vdd 0 tw_mc_p
Vop36 op36 term 0
Vip37 ap37 ip37 0
Iip37 ip37 0 100n
Ibp37 vdd ibp37 5u
Xp37 ap37 op37 term ibp37 vdd 0 tw_mc_p
Vop37 op37 term 0
Vip38 ap38 ip38 0
Iip38 ip38 0 100n
Ibp38 vdd ibp38 5u
Xp38 ap38 op38 term ibp38 vdd 0 tw_mc_p
Vop38 op38 term 0
Vip39 ap39 ip39 0
Iip39 ip39 0 100n
Ibp39 vdd ibp39 5u
Xp39 ap39 op39 term ibp39 vdd 0 tw_mc_p
Vop39 op39 term 0

* TWIDDLE (n), 40 SAMPLES AT 100 nA
Vin0 an0 in0 0
Iin0 in0 0 100n
Ibn0 vdd ibn0 5u
Xn0 an0 on0 term ibn0 vdd 0 tw_mc_n
Von0 on0 term 0
Vin1 an1 in1 0
Iin1 in1 0 100n
Ibn1 vdd ibn1 5u
Xn1 an1 on1 term ibn1 vdd 0 tw_mc_n
Von1 on1 term 0
Vin2 an2 in2 0
Iin2 in2 0 100n
Ibn2 vdd ibn2 5u
Xn2 an2 on2 term ibn2 vdd 0 tw_mc_n
Von2 on2 term 0
Vin3 an3 in3 0
Iin3 in3 0 100n
Ibn3 vdd ibn3 5u
Xn3 an3 on3 term ibn3 vdd 0 tw_mc_n
Von3 on3 term 0
Vin4 an4 in4 0
Iin4 in4 0 100n
Ibn4 vdd ibn4 5u
Xn4 an4 on4 term ibn4 vdd 0 tw_mc_n
Von4 on4 term 0
Vin5 an5 in5 0
Iin5 in5 0 100n
Ibn5 vdd ibn5 5u
Xn5 an5 on5 term ibn5 vdd 0 tw_mc_n
Von5 on5 term 0
Vin6 an6 in6 0
Iin6 in6 0 100n
Ibn6 vdd ibn6 5u
Xn6 an6 on6 term ibn6 vdd 0 tw_mc_n
Von6 on6 term 0
Vin7 an7 in7 0
Iin7 in7 0 100n
Ibn7 vdd ibn7 5u
Xn7 an7 on7 term ibn7 vdd 0 tw_mc_n
Von7 on7 term 0
Vin8 an8 in8 0
Iin8 in8 0 100n
Ibn8 vdd ibn8 5u
Xn8 an8 on8 term ibn8 vdd 0 tw_mc_n
Von8 on8 term 0
Vin9 an9 in9 0
Iin9 in9 0 100n
Ibn9 vdd ibn9 5u
Xn9 an9 on9 term ibn9 vdd 0 tw_mc_n
Von9 on9 term 0
Vin10 an10 in10 0
Iin10 in10 0 100n
Ibn10 vdd ibn10 5u
Xn10 an10 on10 term ibn10 vdd 0 tw_mc_n
Von10 on10 term 0
Vin11 an11 in11 0
Iin11 in11 0 100n
Ibn11 vdd ibn11 5u
Xn11 an11 on11 term ibn11 vdd 0 tw_mc_n
Von11 on11 term 0
Vin12 an12 in12 0
Iin12 in12 0 100n
Ibn12 vdd ibn12 5u
Xn12 an12 on12 term ibn12 vdd 0 tw_mc_n
Von12 on12 term 0
Vin13 an13 in13 0
Iin13 in13 0 100n
Ibn13 vdd ibn13 5u
Xn13 an13 on13 term ibn13 vdd 0 tw_mc_n
Von13 on13 term 0
Vin14 an14 in14 0
Iin14 in14 0 100n
Ibn14 vdd ibn14 5u
Xn14 an14 on14 term ibn14 vdd 0 tw_mc_n
Von14 on14 term 0
Vin15 an15 in15 0
Iin15 in15 0 100n
Ibn15 vdd ibn15 5u
Xn15 an15 on15 term ibn15 vdd 0 tw_mc_n
Von15 on15 term 0
Vin16 an16 in16 0
Iin16 in16 0 100n
Ibn16 vdd ibn16 5u
Xn16 an16 on16 term ibn16 vdd 0 tw_mc_n
Von16 on16 term 0
Vin17 an17 in17 0
Iin17 in17 0 100n
Ibn17 vdd ibn17 5u
Xn17 an17 on17 term ibn17 vdd 0 tw_mc_n
Von17 on17 term 0
Vin18 an18 in18 0
Iin18 in18 0 100n
Ibn18 vdd ibn18 5u
Xn18 an18 on18 term ibn18 vdd 0 tw_mc_n
Von18 on18 term 0
Vin19 an19 in19 0
Iin19 in19 0 100n
Ibn19 vdd ibn19 5u
Xn19 an19 on19 term ibn19 vdd 0 tw_mc_n
Von19 on19 term 0
Vin20 an20 in20 0
Iin20 in20 0 100n
Ibn20 vdd ibn20 5u
Xn20 an20 on20 term ibn20 vdd 0 tw_mc_n
Von20 on20 term 0
Vin21 an21 in21 0
Iin21 in21 0 100n
Ibn21 vdd ibn21 5u
Xn21 an21 on21 term ibn21 vdd 0 tw_mc_n
Von21 on21 term 0
Vin22 an22 in22 0
Iin22 in22 0 100n
Ibn22 vdd ibn22 5u
Xn22 an22 on22 term ibn22 vdd 0 tw_mc_n
Von22 on22 term 0
Vin23 an23 in23 0
Iin23 in23 0 100n
Ibn23 vdd ibn23 5u
Xn23 an23 on23 term ibn23 vdd 0 tw_mc_n
Von23 on23 term 0
Vin24 an24 in24 0
Iin24 in24 0 100n
Ibn24 vdd ibn24 5u
Xn24 an24 on24 term ibn24 vdd 0 tw_mc_n
Von24 on24 term 0
Vin25 an25 in25 0
Iin25 in25 0 100n
Ibn25 vdd ibn25 5u
Xn25 an25 on25 term ibn25 vdd 0 tw_mc_n
Von25 on25 term 0
Vin26 an26 in26 0
Iin26 in26 0 100n
Ibn26 vdd ibn26 5u
Xn26 an26 on26 term ibn26 vdd 0 tw_mc_n
Von26 on26 term 0
Vin27 an27 in27 0
Iin27 in27 0 100n
Ibn27 vdd ibn27 5u
Xn27 an27 on27 term ibn27 vdd 0 tw_mc_n
Von27 on27 term 0
Vin28 an28 in28 0
Iin28 in28 0 100n
Ibn28 vdd ibn28 5u
Xn28 an28 on28 term ibn28 vdd 0 tw_mc_n
Von28 on28 term 0
Vin29 an29 in29 0
Iin29 in29 0 100n
Ibn29 vdd ibn29 5u
Xn29 an29 on29 term ibn29 vdd 0 tw_mc_n
Von29 on29 term 0
Vin30 an30 in30 0
Iin30 in30 0 100n
Ibn30 vdd ibn30 5u
Xn30 an30 on30 term ibn30 vdd 0 tw_mc_n
Von30 on30 term 0
Vin31 an31 in31 0
Iin31 in31 0 100n
Ibn31 vdd ibn31 5u
Xn31 an31 on31 term ibn31 vdd 0 tw_mc_n
Von31 on31 term 0
Vin32 an32 in32 0
Iin32 in32 0 100n
Ibn32 vdd ibn32 5u
Xn32 an32 on32 term ibn32 vdd 0 tw_mc_n
Von32 on32 term 0
Vin33 an33 in33 0
Iin33 in33 0 100n
Ibn33 vdd ibn33 5u
Xn33 an33 on33 term ibn33 vdd 0 tw_mc_n
Von33 on33 term 0
Vin34 an34 in34 0
Iin34 in34 0 100n
Ibn34 vdd ibn34 5u
Xn34 an34 on34 term ibn34 vdd 0 tw_mc_n
Von34 on34 term 0
Vin35 an35 in35 0
Iin35 in35 0 100n
Ibn35 vdd ibn35 5u
Xn35 an35 on35 term ibn35 vdd 0 tw_mc_n
Von35 on35 term 0
Vin36 an36 in36 0
Iin36 in36 0 100n
Ibn36 vdd ibn36 5u
Xn36 an36 on36 term ibn36 vdd 0 tw_mc_n
Von36 on36 term 0
Vin37 an37 in37 0
Iin37 in37 0 100n
Ibn37 vdd ibn37 5u
Xn37 an37 on37 term ibn37 vdd 0 tw_mc_n
Von37 on37 term 0
Vin38 an38 in38 0
Iin38 in38 0 100n
Ibn38 vdd ibn38 5u
Xn38 an38 on38 term ibn38 vdd 0 tw_mc_n
Von38 on38 term 0
Vin39 an39 in39 0
Iin39 in39 0 100n
Ibn39 vdd ibn39 5u
Xn39 an39 on39 term ibn39 vdd 0 tw_mc_n
Von39 on39 term 0

