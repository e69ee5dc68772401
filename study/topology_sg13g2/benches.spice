* written by write_decks.py; edit that script, not this file
* CELLS, SUPPLY AND CONTROL
.include cells.spice
.param ib=1u tib=1u
Vdd vdd 0 1.2
* Every gain drive is 10 nA x 10^(v(ctl)/6), so v(ctl) from 0 to 12 in unit steps gives 13 currents
* from 10 nA to exactly 1 uA, and 14.292102 gives 2.41 uA.
Vctl ctl 0 12
Vterm term 0 0.6
Vsw vsw 0 0.5
Bswp vswp 0 V=v(vdd)-v(vsw)
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15

* UNIT MIRROR S
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_s pdin_s 0 I=1e-8*pow(10,v(ctl)/6)
XPd_s pdin_s pdout_s vdd 0 unit_pmirror_c
Vni_s pdout_s nin_s 0
XN_s nin_s nout_s vdd 0 unit_nmirror_s
Vno_s pl_s nout_s 0
XPl_s pl_s term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_s vdd ndin_s I=1e-8*pow(10,v(ctl)/6)
XNd_s ndin_s ndout_s vdd 0 unit_nmirror_c
Vpi_s pin_s ndout_s 0
XP_s pin_s pout_s vdd 0 unit_pmirror_s
Vpo_s pout_s nl_s 0
XNl_s nl_s term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_s vdd hnin_s 2.41u
XHN_s hnin_s hnout_s vdd 0 unit_nmirror_s
Vhn_s vsw hnout_s 0
Ihp_s hpin_s 0 2.41u
XHP_s hpin_s hpout_s vdd 0 unit_pmirror_s
Vhp_s hpout_s vswp 0
* step on the DUT pin, the signoff form
Isn0_s vdd sn0in_s PULSE(10n 100n 1u 10n 10n 1 2)
XSN0_s sn0in_s sn0out_s vdd 0 unit_nmirror_s
Vsn0_s sp0l_s sn0out_s 0
XSP0l_s sp0l_s term vdd 0 unit_pmirror_c
Isp0_s sp0in_s 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP0_s sp0in_s sp0out_s vdd 0 unit_pmirror_s
Vsp0_s sp0out_s sn0l_s 0
XSN0l_s sn0l_s term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_s sn1d_s 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_s sn1d_s sn1in_s vdd 0 unit_pmirror_c
XSN1_s sn1in_s sn1out_s vdd 0 unit_nmirror_s
Vsn1_s sp1l_s sn1out_s 0
XSP1l_s sp1l_s term vdd 0 unit_pmirror_c
Isp1_s vdd sp1d_s PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_s sp1d_s sp1in_s vdd 0 unit_nmirror_c
XSP1_s sp1in_s sp1out_s vdd 0 unit_pmirror_s
Vsp1_s sp1out_s sn1l_s 0
XSN1l_s sn1l_s term vdd 0 unit_nmirror_c

* UNIT MIRROR S2
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_s2 pdin_s2 0 I=1e-8*pow(10,v(ctl)/6)
XPd_s2 pdin_s2 pdout_s2 vdd 0 unit_pmirror_c
Vni_s2 pdout_s2 nin_s2 0
XN_s2 nin_s2 nout_s2 vdd 0 unit_nmirror_s2
Vno_s2 pl_s2 nout_s2 0
XPl_s2 pl_s2 term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_s2 vdd ndin_s2 I=1e-8*pow(10,v(ctl)/6)
XNd_s2 ndin_s2 ndout_s2 vdd 0 unit_nmirror_c
Vpi_s2 pin_s2 ndout_s2 0
XP_s2 pin_s2 pout_s2 vdd 0 unit_pmirror_s2
Vpo_s2 pout_s2 nl_s2 0
XNl_s2 nl_s2 term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_s2 vdd hnin_s2 2.41u
XHN_s2 hnin_s2 hnout_s2 vdd 0 unit_nmirror_s2
Vhn_s2 vsw hnout_s2 0
Ihp_s2 hpin_s2 0 2.41u
XHP_s2 hpin_s2 hpout_s2 vdd 0 unit_pmirror_s2
Vhp_s2 hpout_s2 vswp 0
* step on the DUT pin, the signoff form
Isn0_s2 vdd sn0in_s2 PULSE(10n 100n 1u 10n 10n 1 2)
XSN0_s2 sn0in_s2 sn0out_s2 vdd 0 unit_nmirror_s2
Vsn0_s2 sp0l_s2 sn0out_s2 0
XSP0l_s2 sp0l_s2 term vdd 0 unit_pmirror_c
Isp0_s2 sp0in_s2 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP0_s2 sp0in_s2 sp0out_s2 vdd 0 unit_pmirror_s2
Vsp0_s2 sp0out_s2 sn0l_s2 0
XSN0l_s2 sn0l_s2 term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_s2 sn1d_s2 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_s2 sn1d_s2 sn1in_s2 vdd 0 unit_pmirror_c
XSN1_s2 sn1in_s2 sn1out_s2 vdd 0 unit_nmirror_s2
Vsn1_s2 sp1l_s2 sn1out_s2 0
XSP1l_s2 sp1l_s2 term vdd 0 unit_pmirror_c
Isp1_s2 vdd sp1d_s2 PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_s2 sp1d_s2 sp1in_s2 vdd 0 unit_nmirror_c
XSP1_s2 sp1in_s2 sp1out_s2 vdd 0 unit_pmirror_s2
Vsp1_s2 sp1out_s2 sn1l_s2 0
XSN1l_s2 sn1l_s2 term vdd 0 unit_nmirror_c

* UNIT MIRROR S3
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_s3 pdin_s3 0 I=1e-8*pow(10,v(ctl)/6)
XPd_s3 pdin_s3 pdout_s3 vdd 0 unit_pmirror_c
Vni_s3 pdout_s3 nin_s3 0
XN_s3 nin_s3 nout_s3 vdd 0 unit_nmirror_s3
Vno_s3 pl_s3 nout_s3 0
XPl_s3 pl_s3 term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_s3 vdd ndin_s3 I=1e-8*pow(10,v(ctl)/6)
XNd_s3 ndin_s3 ndout_s3 vdd 0 unit_nmirror_c
Vpi_s3 pin_s3 ndout_s3 0
XP_s3 pin_s3 pout_s3 vdd 0 unit_pmirror_s3
Vpo_s3 pout_s3 nl_s3 0
XNl_s3 nl_s3 term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_s3 vdd hnin_s3 2.41u
XHN_s3 hnin_s3 hnout_s3 vdd 0 unit_nmirror_s3
Vhn_s3 vsw hnout_s3 0
Ihp_s3 hpin_s3 0 2.41u
XHP_s3 hpin_s3 hpout_s3 vdd 0 unit_pmirror_s3
Vhp_s3 hpout_s3 vswp 0
* step on the DUT pin, the signoff form
Isn0_s3 vdd sn0in_s3 PULSE(10n 100n 1u 10n 10n 1 2)
XSN0_s3 sn0in_s3 sn0out_s3 vdd 0 unit_nmirror_s3
Vsn0_s3 sp0l_s3 sn0out_s3 0
XSP0l_s3 sp0l_s3 term vdd 0 unit_pmirror_c
Isp0_s3 sp0in_s3 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP0_s3 sp0in_s3 sp0out_s3 vdd 0 unit_pmirror_s3
Vsp0_s3 sp0out_s3 sn0l_s3 0
XSN0l_s3 sn0l_s3 term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_s3 sn1d_s3 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_s3 sn1d_s3 sn1in_s3 vdd 0 unit_pmirror_c
XSN1_s3 sn1in_s3 sn1out_s3 vdd 0 unit_nmirror_s3
Vsn1_s3 sp1l_s3 sn1out_s3 0
XSP1l_s3 sp1l_s3 term vdd 0 unit_pmirror_c
Isp1_s3 vdd sp1d_s3 PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_s3 sp1d_s3 sp1in_s3 vdd 0 unit_nmirror_c
XSP1_s3 sp1in_s3 sp1out_s3 vdd 0 unit_pmirror_s3
Vsp1_s3 sp1out_s3 sn1l_s3 0
XSN1l_s3 sn1l_s3 term vdd 0 unit_nmirror_c

* UNIT MIRROR C
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_c pdin_c 0 I=1e-8*pow(10,v(ctl)/6)
XPd_c pdin_c pdout_c vdd 0 unit_pmirror_c
Vni_c pdout_c nin_c 0
XN_c nin_c nout_c vdd 0 unit_nmirror_c
Vno_c pl_c nout_c 0
XPl_c pl_c term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_c vdd ndin_c I=1e-8*pow(10,v(ctl)/6)
XNd_c ndin_c ndout_c vdd 0 unit_nmirror_c
Vpi_c pin_c ndout_c 0
XP_c pin_c pout_c vdd 0 unit_pmirror_c
Vpo_c pout_c nl_c 0
XNl_c nl_c term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_c vdd hnin_c 2.41u
XHN_c hnin_c hnout_c vdd 0 unit_nmirror_c
Vhn_c vsw hnout_c 0
Ihp_c hpin_c 0 2.41u
XHP_c hpin_c hpout_c vdd 0 unit_pmirror_c
Vhp_c hpout_c vswp 0
* step on the DUT pin, the signoff form
Isn0_c vdd sn0in_c PULSE(10n 100n 1u 10n 10n 1 2)
XSN0_c sn0in_c sn0out_c vdd 0 unit_nmirror_c
Vsn0_c sp0l_c sn0out_c 0
XSP0l_c sp0l_c term vdd 0 unit_pmirror_c
Isp0_c sp0in_c 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP0_c sp0in_c sp0out_c vdd 0 unit_pmirror_c
Vsp0_c sp0out_c sn0l_c 0
XSN0l_c sn0l_c term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_c sn1d_c 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_c sn1d_c sn1in_c vdd 0 unit_pmirror_c
XSN1_c sn1in_c sn1out_c vdd 0 unit_nmirror_c
Vsn1_c sp1l_c sn1out_c 0
XSP1l_c sp1l_c term vdd 0 unit_pmirror_c
Isp1_c vdd sp1d_c PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_c sp1d_c sp1in_c vdd 0 unit_nmirror_c
XSP1_c sp1in_c sp1out_c vdd 0 unit_pmirror_c
Vsp1_c sp1out_c sn1l_c 0
XSN1l_c sn1l_c term vdd 0 unit_nmirror_c

* UNIT MIRROR BS
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_bs pdin_bs 0 I=1e-8*pow(10,v(ctl)/6)
XPd_bs pdin_bs pdout_bs vdd 0 unit_pmirror_c
Vni_bs pdout_bs nin_bs 0
IbN_bs vdd bN_bs {ib}
XN_bs nin_bs nout_bs bN_bs vdd 0 unit_nmirror_bs
Vno_bs pl_bs nout_bs 0
XPl_bs pl_bs term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_bs vdd ndin_bs I=1e-8*pow(10,v(ctl)/6)
XNd_bs ndin_bs ndout_bs vdd 0 unit_nmirror_c
Vpi_bs pin_bs ndout_bs 0
IbP_bs vdd bP_bs {ib}
XP_bs pin_bs pout_bs bP_bs vdd 0 unit_pmirror_bs
Vpo_bs pout_bs nl_bs 0
XNl_bs nl_bs term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_bs vdd hnin_bs 2.41u
IbHN_bs vdd bHN_bs {ib}
XHN_bs hnin_bs hnout_bs bHN_bs vdd 0 unit_nmirror_bs
Vhn_bs vsw hnout_bs 0
Ihp_bs hpin_bs 0 2.41u
IbHP_bs vdd bHP_bs {ib}
XHP_bs hpin_bs hpout_bs bHP_bs vdd 0 unit_pmirror_bs
Vhp_bs hpout_bs vswp 0
* step on the DUT pin, the signoff form
Isn0_bs vdd sn0in_bs PULSE(10n 100n 1u 10n 10n 1 2)
IbSN0_bs vdd bSN0_bs {ib}
XSN0_bs sn0in_bs sn0out_bs bSN0_bs vdd 0 unit_nmirror_bs
Vsn0_bs sp0l_bs sn0out_bs 0
XSP0l_bs sp0l_bs term vdd 0 unit_pmirror_c
Isp0_bs sp0in_bs 0 PULSE(10n 100n 1u 10n 10n 1 2)
IbSP0_bs vdd bSP0_bs {ib}
XSP0_bs sp0in_bs sp0out_bs bSP0_bs vdd 0 unit_pmirror_bs
Vsp0_bs sp0out_bs sn0l_bs 0
XSN0l_bs sn0l_bs term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_bs sn1d_bs 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_bs sn1d_bs sn1in_bs vdd 0 unit_pmirror_c
IbSN1_bs vdd bSN1_bs {ib}
XSN1_bs sn1in_bs sn1out_bs bSN1_bs vdd 0 unit_nmirror_bs
Vsn1_bs sp1l_bs sn1out_bs 0
XSP1l_bs sp1l_bs term vdd 0 unit_pmirror_c
Isp1_bs vdd sp1d_bs PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_bs sp1d_bs sp1in_bs vdd 0 unit_nmirror_c
IbSP1_bs vdd bSP1_bs {ib}
XSP1_bs sp1in_bs sp1out_bs bSP1_bs vdd 0 unit_pmirror_bs
Vsp1_bs sp1out_bs sn1l_bs 0
XSN1l_bs sn1l_bs term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Isn2_bs sn2d_bs 0 PULSE(100n 1u 1u 10n 10n 1 2)
XSN2d_bs sn2d_bs sn2in_bs vdd 0 unit_pmirror_c
IbSN2_bs vdd bSN2_bs {ib}
XSN2_bs sn2in_bs sn2out_bs bSN2_bs vdd 0 unit_nmirror_bs
Vsn2_bs sp2l_bs sn2out_bs 0
XSP2l_bs sp2l_bs term vdd 0 unit_pmirror_c
Isp2_bs vdd sp2d_bs PULSE(100n 1u 1u 10n 10n 1 2)
XSP2d_bs sp2d_bs sp2in_bs vdd 0 unit_nmirror_c
IbSP2_bs vdd bSP2_bs {ib}
XSP2_bs sp2in_bs sp2out_bs bSP2_bs vdd 0 unit_pmirror_bs
Vsp2_bs sp2out_bs sn2l_bs 0
XSN2l_bs sn2l_bs term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Isn3_bs sn3d_bs 0 PULSE(900n 1u 1u 10n 10n 1 2)
XSN3d_bs sn3d_bs sn3in_bs vdd 0 unit_pmirror_c
IbSN3_bs vdd bSN3_bs {ib}
XSN3_bs sn3in_bs sn3out_bs bSN3_bs vdd 0 unit_nmirror_bs
Vsn3_bs sp3l_bs sn3out_bs 0
XSP3l_bs sp3l_bs term vdd 0 unit_pmirror_c
Isp3_bs vdd sp3d_bs PULSE(900n 1u 1u 10n 10n 1 2)
XSP3d_bs sp3d_bs sp3in_bs vdd 0 unit_nmirror_c
IbSP3_bs vdd bSP3_bs {ib}
XSP3_bs sp3in_bs sp3out_bs bSP3_bs vdd 0 unit_pmirror_bs
Vsp3_bs sp3out_bs sn3l_bs 0
XSN3l_bs sn3l_bs term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Isn4_bs sn4d_bs 0 PULSE(1u 100n 1u 10n 10n 1 2)
XSN4d_bs sn4d_bs sn4in_bs vdd 0 unit_pmirror_c
IbSN4_bs vdd bSN4_bs {ib}
XSN4_bs sn4in_bs sn4out_bs bSN4_bs vdd 0 unit_nmirror_bs
Vsn4_bs sp4l_bs sn4out_bs 0
XSP4l_bs sp4l_bs term vdd 0 unit_pmirror_c
Isp4_bs vdd sp4d_bs PULSE(1u 100n 1u 10n 10n 1 2)
XSP4d_bs sp4d_bs sp4in_bs vdd 0 unit_nmirror_c
IbSP4_bs vdd bSP4_bs {ib}
XSP4_bs sp4in_bs sp4out_bs bSP4_bs vdd 0 unit_pmirror_bs
Vsp4_bs sp4out_bs sn4l_bs 0
XSN4l_bs sn4l_bs term vdd 0 unit_nmirror_c

* UNIT MIRROR BC
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_bc pdin_bc 0 I=1e-8*pow(10,v(ctl)/6)
XPd_bc pdin_bc pdout_bc vdd 0 unit_pmirror_c
Vni_bc pdout_bc nin_bc 0
IbN_bc vdd bN_bc {ib}
XN_bc nin_bc nout_bc bN_bc vdd 0 unit_nmirror_bc
Vno_bc pl_bc nout_bc 0
XPl_bc pl_bc term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_bc vdd ndin_bc I=1e-8*pow(10,v(ctl)/6)
XNd_bc ndin_bc ndout_bc vdd 0 unit_nmirror_c
Vpi_bc pin_bc ndout_bc 0
IbP_bc vdd bP_bc {ib}
XP_bc pin_bc pout_bc bP_bc vdd 0 unit_pmirror_bc
Vpo_bc pout_bc nl_bc 0
XNl_bc nl_bc term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_bc vdd hnin_bc 2.41u
IbHN_bc vdd bHN_bc {ib}
XHN_bc hnin_bc hnout_bc bHN_bc vdd 0 unit_nmirror_bc
Vhn_bc vsw hnout_bc 0
Ihp_bc hpin_bc 0 2.41u
IbHP_bc vdd bHP_bc {ib}
XHP_bc hpin_bc hpout_bc bHP_bc vdd 0 unit_pmirror_bc
Vhp_bc hpout_bc vswp 0
* step on the DUT pin, the signoff form
Isn0_bc vdd sn0in_bc PULSE(10n 100n 1u 10n 10n 1 2)
IbSN0_bc vdd bSN0_bc {ib}
XSN0_bc sn0in_bc sn0out_bc bSN0_bc vdd 0 unit_nmirror_bc
Vsn0_bc sp0l_bc sn0out_bc 0
XSP0l_bc sp0l_bc term vdd 0 unit_pmirror_c
Isp0_bc sp0in_bc 0 PULSE(10n 100n 1u 10n 10n 1 2)
IbSP0_bc vdd bSP0_bc {ib}
XSP0_bc sp0in_bc sp0out_bc bSP0_bc vdd 0 unit_pmirror_bc
Vsp0_bc sp0out_bc sn0l_bc 0
XSN0l_bc sn0l_bc term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_bc sn1d_bc 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_bc sn1d_bc sn1in_bc vdd 0 unit_pmirror_c
IbSN1_bc vdd bSN1_bc {ib}
XSN1_bc sn1in_bc sn1out_bc bSN1_bc vdd 0 unit_nmirror_bc
Vsn1_bc sp1l_bc sn1out_bc 0
XSP1l_bc sp1l_bc term vdd 0 unit_pmirror_c
Isp1_bc vdd sp1d_bc PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_bc sp1d_bc sp1in_bc vdd 0 unit_nmirror_c
IbSP1_bc vdd bSP1_bc {ib}
XSP1_bc sp1in_bc sp1out_bc bSP1_bc vdd 0 unit_pmirror_bc
Vsp1_bc sp1out_bc sn1l_bc 0
XSN1l_bc sn1l_bc term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Isn2_bc sn2d_bc 0 PULSE(100n 1u 1u 10n 10n 1 2)
XSN2d_bc sn2d_bc sn2in_bc vdd 0 unit_pmirror_c
IbSN2_bc vdd bSN2_bc {ib}
XSN2_bc sn2in_bc sn2out_bc bSN2_bc vdd 0 unit_nmirror_bc
Vsn2_bc sp2l_bc sn2out_bc 0
XSP2l_bc sp2l_bc term vdd 0 unit_pmirror_c
Isp2_bc vdd sp2d_bc PULSE(100n 1u 1u 10n 10n 1 2)
XSP2d_bc sp2d_bc sp2in_bc vdd 0 unit_nmirror_c
IbSP2_bc vdd bSP2_bc {ib}
XSP2_bc sp2in_bc sp2out_bc bSP2_bc vdd 0 unit_pmirror_bc
Vsp2_bc sp2out_bc sn2l_bc 0
XSN2l_bc sn2l_bc term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Isn3_bc sn3d_bc 0 PULSE(900n 1u 1u 10n 10n 1 2)
XSN3d_bc sn3d_bc sn3in_bc vdd 0 unit_pmirror_c
IbSN3_bc vdd bSN3_bc {ib}
XSN3_bc sn3in_bc sn3out_bc bSN3_bc vdd 0 unit_nmirror_bc
Vsn3_bc sp3l_bc sn3out_bc 0
XSP3l_bc sp3l_bc term vdd 0 unit_pmirror_c
Isp3_bc vdd sp3d_bc PULSE(900n 1u 1u 10n 10n 1 2)
XSP3d_bc sp3d_bc sp3in_bc vdd 0 unit_nmirror_c
IbSP3_bc vdd bSP3_bc {ib}
XSP3_bc sp3in_bc sp3out_bc bSP3_bc vdd 0 unit_pmirror_bc
Vsp3_bc sp3out_bc sn3l_bc 0
XSN3l_bc sn3l_bc term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Isn4_bc sn4d_bc 0 PULSE(1u 100n 1u 10n 10n 1 2)
XSN4d_bc sn4d_bc sn4in_bc vdd 0 unit_pmirror_c
IbSN4_bc vdd bSN4_bc {ib}
XSN4_bc sn4in_bc sn4out_bc bSN4_bc vdd 0 unit_nmirror_bc
Vsn4_bc sp4l_bc sn4out_bc 0
XSP4l_bc sp4l_bc term vdd 0 unit_pmirror_c
Isp4_bc vdd sp4d_bc PULSE(1u 100n 1u 10n 10n 1 2)
XSP4d_bc sp4d_bc sp4in_bc vdd 0 unit_nmirror_c
IbSP4_bc vdd bSP4_bc {ib}
XSP4_bc sp4in_bc sp4out_bc bSP4_bc vdd 0 unit_pmirror_bc
Vsp4_bc sp4out_bc sn4l_bc 0
XSN4l_bc sn4l_bc term vdd 0 unit_nmirror_c

* UNIT MIRROR BN
* gain, NMOS DUT driven by the drawn PMOS mirror, into the next PMOS input
Bdn_bn pdin_bn 0 I=1e-8*pow(10,v(ctl)/6)
XPd_bn pdin_bn pdout_bn vdd 0 unit_pmirror_c
Vni_bn pdout_bn nin_bn 0
IbN_bn vdd bN_bn {ib}
XN_bn nin_bn nout_bn bN_bn vdd 0 unit_nmirror_bn
Vno_bn pl_bn nout_bn 0
XPl_bn pl_bn term vdd 0 unit_pmirror_c
* gain, PMOS DUT driven by the drawn NMOS mirror, into the next NMOS input
Bdp_bn vdd ndin_bn I=1e-8*pow(10,v(ctl)/6)
XNd_bn ndin_bn ndout_bn vdd 0 unit_nmirror_c
Vpi_bn pin_bn ndout_bn 0
IbP_bn vdd bP_bn {ib}
XP_bn pin_bn pout_bn bP_bn vdd 0 unit_pmirror_bn
Vpo_bn pout_bn nl_bn 0
XNl_bn nl_bn term vdd 0 unit_nmirror_c
* headroom at 2.41 uA, output swept (NMOS at vsw, PMOS at VDD - vsw)
Ihn_bn vdd hnin_bn 2.41u
IbHN_bn vdd bHN_bn {ib}
XHN_bn hnin_bn hnout_bn bHN_bn vdd 0 unit_nmirror_bn
Vhn_bn vsw hnout_bn 0
Ihp_bn hpin_bn 0 2.41u
IbHP_bn vdd bHP_bn {ib}
XHP_bn hpin_bn hpout_bn bHP_bn vdd 0 unit_pmirror_bn
Vhp_bn hpout_bn vswp 0
* step on the DUT pin, the signoff form
Isn0_bn vdd sn0in_bn PULSE(10n 100n 1u 10n 10n 1 2)
IbSN0_bn vdd bSN0_bn {ib}
XSN0_bn sn0in_bn sn0out_bn bSN0_bn vdd 0 unit_nmirror_bn
Vsn0_bn sp0l_bn sn0out_bn 0
XSP0l_bn sp0l_bn term vdd 0 unit_pmirror_c
Isp0_bn sp0in_bn 0 PULSE(10n 100n 1u 10n 10n 1 2)
IbSP0_bn vdd bSP0_bn {ib}
XSP0_bn sp0in_bn sp0out_bn bSP0_bn vdd 0 unit_pmirror_bn
Vsp0_bn sp0out_bn sn0l_bn 0
XSN0l_bn sn0l_bn term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Isn1_bn sn1d_bn 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSN1d_bn sn1d_bn sn1in_bn vdd 0 unit_pmirror_c
IbSN1_bn vdd bSN1_bn {ib}
XSN1_bn sn1in_bn sn1out_bn bSN1_bn vdd 0 unit_nmirror_bn
Vsn1_bn sp1l_bn sn1out_bn 0
XSP1l_bn sp1l_bn term vdd 0 unit_pmirror_c
Isp1_bn vdd sp1d_bn PULSE(10n 100n 1u 10n 10n 1 2)
XSP1d_bn sp1d_bn sp1in_bn vdd 0 unit_nmirror_c
IbSP1_bn vdd bSP1_bn {ib}
XSP1_bn sp1in_bn sp1out_bn bSP1_bn vdd 0 unit_pmirror_bn
Vsp1_bn sp1out_bn sn1l_bn 0
XSN1l_bn sn1l_bn term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Isn2_bn sn2d_bn 0 PULSE(100n 1u 1u 10n 10n 1 2)
XSN2d_bn sn2d_bn sn2in_bn vdd 0 unit_pmirror_c
IbSN2_bn vdd bSN2_bn {ib}
XSN2_bn sn2in_bn sn2out_bn bSN2_bn vdd 0 unit_nmirror_bn
Vsn2_bn sp2l_bn sn2out_bn 0
XSP2l_bn sp2l_bn term vdd 0 unit_pmirror_c
Isp2_bn vdd sp2d_bn PULSE(100n 1u 1u 10n 10n 1 2)
XSP2d_bn sp2d_bn sp2in_bn vdd 0 unit_nmirror_c
IbSP2_bn vdd bSP2_bn {ib}
XSP2_bn sp2in_bn sp2out_bn bSP2_bn vdd 0 unit_pmirror_bn
Vsp2_bn sp2out_bn sn2l_bn 0
XSN2l_bn sn2l_bn term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Isn3_bn sn3d_bn 0 PULSE(900n 1u 1u 10n 10n 1 2)
XSN3d_bn sn3d_bn sn3in_bn vdd 0 unit_pmirror_c
IbSN3_bn vdd bSN3_bn {ib}
XSN3_bn sn3in_bn sn3out_bn bSN3_bn vdd 0 unit_nmirror_bn
Vsn3_bn sp3l_bn sn3out_bn 0
XSP3l_bn sp3l_bn term vdd 0 unit_pmirror_c
Isp3_bn vdd sp3d_bn PULSE(900n 1u 1u 10n 10n 1 2)
XSP3d_bn sp3d_bn sp3in_bn vdd 0 unit_nmirror_c
IbSP3_bn vdd bSP3_bn {ib}
XSP3_bn sp3in_bn sp3out_bn bSP3_bn vdd 0 unit_pmirror_bn
Vsp3_bn sp3out_bn sn3l_bn 0
XSN3l_bn sn3l_bn term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Isn4_bn sn4d_bn 0 PULSE(1u 100n 1u 10n 10n 1 2)
XSN4d_bn sn4d_bn sn4in_bn vdd 0 unit_pmirror_c
IbSN4_bn vdd bSN4_bn {ib}
XSN4_bn sn4in_bn sn4out_bn bSN4_bn vdd 0 unit_nmirror_bn
Vsn4_bn sp4l_bn sn4out_bn 0
XSP4l_bn sp4l_bn term vdd 0 unit_pmirror_c
Isp4_bn vdd sp4d_bn PULSE(1u 100n 1u 10n 10n 1 2)
XSP4d_bn sp4d_bn sp4in_bn vdd 0 unit_nmirror_c
IbSP4_bn vdd bSP4_bn {ib}
XSP4_bn sp4in_bn sp4out_bn bSP4_bn vdd 0 unit_pmirror_bn
Vsp4_bn sp4out_bn sn4l_bn 0
XSN4l_bn sn4l_bn term vdd 0 unit_nmirror_c

* OFF CURRENT AT VGS = 0, OUTPUT ON VDD
Vofs vdd ofs 0
XOFs ofs 0 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=4
XOFc 0 ofc vdd 0 unit_nmirror_c
Vofc vdd ofc 0

* TWIDDLE A, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_a vdd tdin_a I=1e-8*pow(10,v(ctl)/6)
XTd_a tdin_a tdout_a vdd 0 unit_nmirror_c
Vti_a tx_a tdout_a 0
XT_a tx_a to1_a to2_a to3_a to4_a vdd 0 twiddle_a
Vto1_a to1_a tl1_a 0
XTl1_a tl1_a term vdd 0 unit_nmirror_c
Vto2_a to2_a tl2_a 0
XTl2_a tl2_a term vdd 0 unit_nmirror_c
Vto3_a to3_a tl3_a 0
XTl3_a tl3_a term vdd 0 unit_nmirror_c
Vto4_a to4_a tl4_a 0
XTl4_a tl4_a term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_a vdd st1d_a PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_a st1d_a st1x_a vdd 0 unit_nmirror_c
XST1_a st1x_a st1o1_a st1o2_a st1o3_a st1o4_a vdd 0 twiddle_a
Vst1_a st1o1_a st1l1_a 0
XSTl11_a st1l1_a term vdd 0 unit_nmirror_c
XSTl12_a st1o2_a term vdd 0 unit_nmirror_c
XSTl13_a st1o3_a term vdd 0 unit_nmirror_c
XSTl14_a st1o4_a term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_a vdd st2d_a PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_a st2d_a st2x_a vdd 0 unit_nmirror_c
XST2_a st2x_a st2o1_a st2o2_a st2o3_a st2o4_a vdd 0 twiddle_a
Vst2_a st2o1_a st2l1_a 0
XSTl21_a st2l1_a term vdd 0 unit_nmirror_c
XSTl22_a st2o2_a term vdd 0 unit_nmirror_c
XSTl23_a st2o3_a term vdd 0 unit_nmirror_c
XSTl24_a st2o4_a term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_a vdd st3d_a PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_a st3d_a st3x_a vdd 0 unit_nmirror_c
XST3_a st3x_a st3o1_a st3o2_a st3o3_a st3o4_a vdd 0 twiddle_a
Vst3_a st3o1_a st3l1_a 0
XSTl31_a st3l1_a term vdd 0 unit_nmirror_c
XSTl32_a st3o2_a term vdd 0 unit_nmirror_c
XSTl33_a st3o3_a term vdd 0 unit_nmirror_c
XSTl34_a st3o4_a term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_a vdd st4d_a PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_a st4d_a st4x_a vdd 0 unit_nmirror_c
XST4_a st4x_a st4o1_a st4o2_a st4o3_a st4o4_a vdd 0 twiddle_a
Vst4_a st4o1_a st4l1_a 0
XSTl41_a st4l1_a term vdd 0 unit_nmirror_c
XSTl42_a st4o2_a term vdd 0 unit_nmirror_c
XSTl43_a st4o3_a term vdd 0 unit_nmirror_c
XSTl44_a st4o4_a term vdd 0 unit_nmirror_c

* TWIDDLE A2, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_a2 vdd tdin_a2 I=1e-8*pow(10,v(ctl)/6)
XTd_a2 tdin_a2 tdout_a2 vdd 0 unit_nmirror_c
Vti_a2 tx_a2 tdout_a2 0
XT_a2 tx_a2 to1_a2 to2_a2 to3_a2 to4_a2 vdd 0 twiddle_a2
Vto1_a2 to1_a2 tl1_a2 0
XTl1_a2 tl1_a2 term vdd 0 unit_nmirror_c
Vto2_a2 to2_a2 tl2_a2 0
XTl2_a2 tl2_a2 term vdd 0 unit_nmirror_c
Vto3_a2 to3_a2 tl3_a2 0
XTl3_a2 tl3_a2 term vdd 0 unit_nmirror_c
Vto4_a2 to4_a2 tl4_a2 0
XTl4_a2 tl4_a2 term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_a2 vdd st1d_a2 PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_a2 st1d_a2 st1x_a2 vdd 0 unit_nmirror_c
XST1_a2 st1x_a2 st1o1_a2 st1o2_a2 st1o3_a2 st1o4_a2 vdd 0 twiddle_a2
Vst1_a2 st1o1_a2 st1l1_a2 0
XSTl11_a2 st1l1_a2 term vdd 0 unit_nmirror_c
XSTl12_a2 st1o2_a2 term vdd 0 unit_nmirror_c
XSTl13_a2 st1o3_a2 term vdd 0 unit_nmirror_c
XSTl14_a2 st1o4_a2 term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_a2 vdd st2d_a2 PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_a2 st2d_a2 st2x_a2 vdd 0 unit_nmirror_c
XST2_a2 st2x_a2 st2o1_a2 st2o2_a2 st2o3_a2 st2o4_a2 vdd 0 twiddle_a2
Vst2_a2 st2o1_a2 st2l1_a2 0
XSTl21_a2 st2l1_a2 term vdd 0 unit_nmirror_c
XSTl22_a2 st2o2_a2 term vdd 0 unit_nmirror_c
XSTl23_a2 st2o3_a2 term vdd 0 unit_nmirror_c
XSTl24_a2 st2o4_a2 term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_a2 vdd st3d_a2 PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_a2 st3d_a2 st3x_a2 vdd 0 unit_nmirror_c
XST3_a2 st3x_a2 st3o1_a2 st3o2_a2 st3o3_a2 st3o4_a2 vdd 0 twiddle_a2
Vst3_a2 st3o1_a2 st3l1_a2 0
XSTl31_a2 st3l1_a2 term vdd 0 unit_nmirror_c
XSTl32_a2 st3o2_a2 term vdd 0 unit_nmirror_c
XSTl33_a2 st3o3_a2 term vdd 0 unit_nmirror_c
XSTl34_a2 st3o4_a2 term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_a2 vdd st4d_a2 PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_a2 st4d_a2 st4x_a2 vdd 0 unit_nmirror_c
XST4_a2 st4x_a2 st4o1_a2 st4o2_a2 st4o3_a2 st4o4_a2 vdd 0 twiddle_a2
Vst4_a2 st4o1_a2 st4l1_a2 0
XSTl41_a2 st4l1_a2 term vdd 0 unit_nmirror_c
XSTl42_a2 st4o2_a2 term vdd 0 unit_nmirror_c
XSTl43_a2 st4o3_a2 term vdd 0 unit_nmirror_c
XSTl44_a2 st4o4_a2 term vdd 0 unit_nmirror_c

* TWIDDLE A3, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_a3 vdd tdin_a3 I=1e-8*pow(10,v(ctl)/6)
XTd_a3 tdin_a3 tdout_a3 vdd 0 unit_nmirror_c
Vti_a3 tx_a3 tdout_a3 0
XT_a3 tx_a3 to1_a3 to2_a3 to3_a3 to4_a3 vdd 0 twiddle_a3
Vto1_a3 to1_a3 tl1_a3 0
XTl1_a3 tl1_a3 term vdd 0 unit_nmirror_c
Vto2_a3 to2_a3 tl2_a3 0
XTl2_a3 tl2_a3 term vdd 0 unit_nmirror_c
Vto3_a3 to3_a3 tl3_a3 0
XTl3_a3 tl3_a3 term vdd 0 unit_nmirror_c
Vto4_a3 to4_a3 tl4_a3 0
XTl4_a3 tl4_a3 term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_a3 vdd st1d_a3 PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_a3 st1d_a3 st1x_a3 vdd 0 unit_nmirror_c
XST1_a3 st1x_a3 st1o1_a3 st1o2_a3 st1o3_a3 st1o4_a3 vdd 0 twiddle_a3
Vst1_a3 st1o1_a3 st1l1_a3 0
XSTl11_a3 st1l1_a3 term vdd 0 unit_nmirror_c
XSTl12_a3 st1o2_a3 term vdd 0 unit_nmirror_c
XSTl13_a3 st1o3_a3 term vdd 0 unit_nmirror_c
XSTl14_a3 st1o4_a3 term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_a3 vdd st2d_a3 PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_a3 st2d_a3 st2x_a3 vdd 0 unit_nmirror_c
XST2_a3 st2x_a3 st2o1_a3 st2o2_a3 st2o3_a3 st2o4_a3 vdd 0 twiddle_a3
Vst2_a3 st2o1_a3 st2l1_a3 0
XSTl21_a3 st2l1_a3 term vdd 0 unit_nmirror_c
XSTl22_a3 st2o2_a3 term vdd 0 unit_nmirror_c
XSTl23_a3 st2o3_a3 term vdd 0 unit_nmirror_c
XSTl24_a3 st2o4_a3 term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_a3 vdd st3d_a3 PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_a3 st3d_a3 st3x_a3 vdd 0 unit_nmirror_c
XST3_a3 st3x_a3 st3o1_a3 st3o2_a3 st3o3_a3 st3o4_a3 vdd 0 twiddle_a3
Vst3_a3 st3o1_a3 st3l1_a3 0
XSTl31_a3 st3l1_a3 term vdd 0 unit_nmirror_c
XSTl32_a3 st3o2_a3 term vdd 0 unit_nmirror_c
XSTl33_a3 st3o3_a3 term vdd 0 unit_nmirror_c
XSTl34_a3 st3o4_a3 term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_a3 vdd st4d_a3 PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_a3 st4d_a3 st4x_a3 vdd 0 unit_nmirror_c
XST4_a3 st4x_a3 st4o1_a3 st4o2_a3 st4o3_a3 st4o4_a3 vdd 0 twiddle_a3
Vst4_a3 st4o1_a3 st4l1_a3 0
XSTl41_a3 st4l1_a3 term vdd 0 unit_nmirror_c
XSTl42_a3 st4o2_a3 term vdd 0 unit_nmirror_c
XSTl43_a3 st4o3_a3 term vdd 0 unit_nmirror_c
XSTl44_a3 st4o4_a3 term vdd 0 unit_nmirror_c

* TWIDDLE B, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_b vdd tdin_b I=1e-8*pow(10,v(ctl)/6)
XTd_b tdin_b tdout_b vdd 0 unit_nmirror_c
Vti_b tx_b tdout_b 0
IbT_b vdd bT_b {tib}
XT_b tx_b to1_b to2_b to3_b to4_b bT_b vdd 0 twiddle_b
Vto1_b to1_b tl1_b 0
XTl1_b tl1_b term vdd 0 unit_nmirror_c
Vto2_b to2_b tl2_b 0
XTl2_b tl2_b term vdd 0 unit_nmirror_c
Vto3_b to3_b tl3_b 0
XTl3_b tl3_b term vdd 0 unit_nmirror_c
Vto4_b to4_b tl4_b 0
XTl4_b tl4_b term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_b vdd st1d_b PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_b st1d_b st1x_b vdd 0 unit_nmirror_c
IbST1_b vdd bST1_b {tib}
XST1_b st1x_b st1o1_b st1o2_b st1o3_b st1o4_b bST1_b vdd 0 twiddle_b
Vst1_b st1o1_b st1l1_b 0
XSTl11_b st1l1_b term vdd 0 unit_nmirror_c
XSTl12_b st1o2_b term vdd 0 unit_nmirror_c
XSTl13_b st1o3_b term vdd 0 unit_nmirror_c
XSTl14_b st1o4_b term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_b vdd st2d_b PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_b st2d_b st2x_b vdd 0 unit_nmirror_c
IbST2_b vdd bST2_b {tib}
XST2_b st2x_b st2o1_b st2o2_b st2o3_b st2o4_b bST2_b vdd 0 twiddle_b
Vst2_b st2o1_b st2l1_b 0
XSTl21_b st2l1_b term vdd 0 unit_nmirror_c
XSTl22_b st2o2_b term vdd 0 unit_nmirror_c
XSTl23_b st2o3_b term vdd 0 unit_nmirror_c
XSTl24_b st2o4_b term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_b vdd st3d_b PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_b st3d_b st3x_b vdd 0 unit_nmirror_c
IbST3_b vdd bST3_b {tib}
XST3_b st3x_b st3o1_b st3o2_b st3o3_b st3o4_b bST3_b vdd 0 twiddle_b
Vst3_b st3o1_b st3l1_b 0
XSTl31_b st3l1_b term vdd 0 unit_nmirror_c
XSTl32_b st3o2_b term vdd 0 unit_nmirror_c
XSTl33_b st3o3_b term vdd 0 unit_nmirror_c
XSTl34_b st3o4_b term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_b vdd st4d_b PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_b st4d_b st4x_b vdd 0 unit_nmirror_c
IbST4_b vdd bST4_b {tib}
XST4_b st4x_b st4o1_b st4o2_b st4o3_b st4o4_b bST4_b vdd 0 twiddle_b
Vst4_b st4o1_b st4l1_b 0
XSTl41_b st4l1_b term vdd 0 unit_nmirror_c
XSTl42_b st4o2_b term vdd 0 unit_nmirror_c
XSTl43_b st4o3_b term vdd 0 unit_nmirror_c
XSTl44_b st4o4_b term vdd 0 unit_nmirror_c

* TWIDDLE C, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_c vdd tdin_c I=1e-8*pow(10,v(ctl)/6)
XTd_c tdin_c tdout_c vdd 0 unit_nmirror_c
Vti_c tx_c tdout_c 0
IbT_c bT_c 0 {tib}
XT_c tx_c to1_c to2_c to3_c to4_c bT_c vdd 0 twiddle_c
Vto1_c to1_c tl1_c 0
XTl1_c tl1_c term vdd 0 unit_nmirror_c
Vto2_c to2_c tl2_c 0
XTl2_c tl2_c term vdd 0 unit_nmirror_c
Vto3_c to3_c tl3_c 0
XTl3_c tl3_c term vdd 0 unit_nmirror_c
Vto4_c to4_c tl4_c 0
XTl4_c tl4_c term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_c vdd st1d_c PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_c st1d_c st1x_c vdd 0 unit_nmirror_c
IbST1_c bST1_c 0 {tib}
XST1_c st1x_c st1o1_c st1o2_c st1o3_c st1o4_c bST1_c vdd 0 twiddle_c
Vst1_c st1o1_c st1l1_c 0
XSTl11_c st1l1_c term vdd 0 unit_nmirror_c
XSTl12_c st1o2_c term vdd 0 unit_nmirror_c
XSTl13_c st1o3_c term vdd 0 unit_nmirror_c
XSTl14_c st1o4_c term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_c vdd st2d_c PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_c st2d_c st2x_c vdd 0 unit_nmirror_c
IbST2_c bST2_c 0 {tib}
XST2_c st2x_c st2o1_c st2o2_c st2o3_c st2o4_c bST2_c vdd 0 twiddle_c
Vst2_c st2o1_c st2l1_c 0
XSTl21_c st2l1_c term vdd 0 unit_nmirror_c
XSTl22_c st2o2_c term vdd 0 unit_nmirror_c
XSTl23_c st2o3_c term vdd 0 unit_nmirror_c
XSTl24_c st2o4_c term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_c vdd st3d_c PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_c st3d_c st3x_c vdd 0 unit_nmirror_c
IbST3_c bST3_c 0 {tib}
XST3_c st3x_c st3o1_c st3o2_c st3o3_c st3o4_c bST3_c vdd 0 twiddle_c
Vst3_c st3o1_c st3l1_c 0
XSTl31_c st3l1_c term vdd 0 unit_nmirror_c
XSTl32_c st3o2_c term vdd 0 unit_nmirror_c
XSTl33_c st3o3_c term vdd 0 unit_nmirror_c
XSTl34_c st3o4_c term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_c vdd st4d_c PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_c st4d_c st4x_c vdd 0 unit_nmirror_c
IbST4_c bST4_c 0 {tib}
XST4_c st4x_c st4o1_c st4o2_c st4o3_c st4o4_c bST4_c vdd 0 twiddle_c
Vst4_c st4o1_c st4l1_c 0
XSTl41_c st4l1_c term vdd 0 unit_nmirror_c
XSTl42_c st4o2_c term vdd 0 unit_nmirror_c
XSTl43_c st4o3_c term vdd 0 unit_nmirror_c
XSTl44_c st4o4_c term vdd 0 unit_nmirror_c

* TWIDDLE C2, driven by the drawn NMOS mirror, branches into drawn NMOS mirrors
Bdt_c2 vdd tdin_c2 I=1e-8*pow(10,v(ctl)/6)
XTd_c2 tdin_c2 tdout_c2 vdd 0 unit_nmirror_c
Vti_c2 tx_c2 tdout_c2 0
IbT_c2 bT_c2 0 {tib}
XT_c2 tx_c2 to1_c2 to2_c2 to3_c2 to4_c2 bT_c2 vdd 0 twiddle_c2
Vto1_c2 to1_c2 tl1_c2 0
XTl1_c2 tl1_c2 term vdd 0 unit_nmirror_c
Vto2_c2 to2_c2 tl2_c2 0
XTl2_c2 tl2_c2 term vdd 0 unit_nmirror_c
Vto3_c2 to3_c2 tl3_c2 0
XTl3_c2 tl3_c2 term vdd 0 unit_nmirror_c
Vto4_c2 to4_c2 tl4_c2 0
XTl4_c2 tl4_c2 term vdd 0 unit_nmirror_c
* step 10n -> 100n into the driver
Ist1_c2 vdd st1d_c2 PULSE(10n 100n 1u 10n 10n 1 2)
XSTd1_c2 st1d_c2 st1x_c2 vdd 0 unit_nmirror_c
IbST1_c2 bST1_c2 0 {tib}
XST1_c2 st1x_c2 st1o1_c2 st1o2_c2 st1o3_c2 st1o4_c2 bST1_c2 vdd 0 twiddle_c2
Vst1_c2 st1o1_c2 st1l1_c2 0
XSTl11_c2 st1l1_c2 term vdd 0 unit_nmirror_c
XSTl12_c2 st1o2_c2 term vdd 0 unit_nmirror_c
XSTl13_c2 st1o3_c2 term vdd 0 unit_nmirror_c
XSTl14_c2 st1o4_c2 term vdd 0 unit_nmirror_c
* step 100n -> 1u into the driver
Ist2_c2 vdd st2d_c2 PULSE(100n 1u 1u 10n 10n 1 2)
XSTd2_c2 st2d_c2 st2x_c2 vdd 0 unit_nmirror_c
IbST2_c2 bST2_c2 0 {tib}
XST2_c2 st2x_c2 st2o1_c2 st2o2_c2 st2o3_c2 st2o4_c2 bST2_c2 vdd 0 twiddle_c2
Vst2_c2 st2o1_c2 st2l1_c2 0
XSTl21_c2 st2l1_c2 term vdd 0 unit_nmirror_c
XSTl22_c2 st2o2_c2 term vdd 0 unit_nmirror_c
XSTl23_c2 st2o3_c2 term vdd 0 unit_nmirror_c
XSTl24_c2 st2o4_c2 term vdd 0 unit_nmirror_c
* step 900n -> 1u into the driver
Ist3_c2 vdd st3d_c2 PULSE(900n 1u 1u 10n 10n 1 2)
XSTd3_c2 st3d_c2 st3x_c2 vdd 0 unit_nmirror_c
IbST3_c2 bST3_c2 0 {tib}
XST3_c2 st3x_c2 st3o1_c2 st3o2_c2 st3o3_c2 st3o4_c2 bST3_c2 vdd 0 twiddle_c2
Vst3_c2 st3o1_c2 st3l1_c2 0
XSTl31_c2 st3l1_c2 term vdd 0 unit_nmirror_c
XSTl32_c2 st3o2_c2 term vdd 0 unit_nmirror_c
XSTl33_c2 st3o3_c2 term vdd 0 unit_nmirror_c
XSTl34_c2 st3o4_c2 term vdd 0 unit_nmirror_c
* step 1u -> 100n into the driver
Ist4_c2 vdd st4d_c2 PULSE(1u 100n 1u 10n 10n 1 2)
XSTd4_c2 st4d_c2 st4x_c2 vdd 0 unit_nmirror_c
IbST4_c2 bST4_c2 0 {tib}
XST4_c2 st4x_c2 st4o1_c2 st4o2_c2 st4o3_c2 st4o4_c2 bST4_c2 vdd 0 twiddle_c2
Vst4_c2 st4o1_c2 st4l1_c2 0
XSTl41_c2 st4l1_c2 term vdd 0 unit_nmirror_c
XSTl42_c2 st4o2_c2 term vdd 0 unit_nmirror_c
XSTl43_c2 st4o3_c2 term vdd 0 unit_nmirror_c
XSTl44_c2 st4o4_c2 term vdd 0 unit_nmirror_c

