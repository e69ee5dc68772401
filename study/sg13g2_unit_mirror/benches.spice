* CELLS, SUPPLY AND CONTROL
.include cells.spice
Vdd vdd 0 1.2
* Every gain drive is 10 nA x 10^(v(ctl)/6), so v(ctl) from 0 to 12 in unit steps gives 13 currents
* from 10 nA to exactly 1 uA.
Vctl ctl 0 12
* termination of unused outputs, VDD/2 as in the signoff benches
Vterm term 0 0.6
Vsw vsw 0 0.5
* off current of a single 2/6 um device, for comparison with the units
XOFR ofr 0 0 0 sg13_lv_nmos w=2u l=6u ng=1 m=1
Vofr vdd ofr 0
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15

* CANDIDATE (a)
* gain, NMOS DUT
Bdn_a pdin_a 0 I=1e-8*pow(10,v(ctl)/6)
XPd_a pdin_a pdout_a vdd 0 unit_pmirror_a
Vni_a pdout_a nin_a 0
XN_a  nin_a nout_a vdd 0 unit_nmirror_a
Vno_a pl_a nout_a 0
XPl_a pl_a term vdd 0 unit_pmirror_a
* gain, PMOS DUT
Bdp_a vdd ndin_a I=1e-8*pow(10,v(ctl)/6)
XNd_a ndin_a ndout_a vdd 0 unit_nmirror_a
Vpi_a pin_a ndout_a 0
XP_a  pin_a pout_a vdd 0 unit_pmirror_a
Vpo_a pout_a nl_a 0
XNl_a nl_a term vdd 0 unit_nmirror_a
* headroom at 2.41 uA
Ihn_a vdd hnin_a 2.41u
XHN_a hnin_a hnout_a vdd 0 unit_nmirror_a
Vho_a vsw hnout_a 0
Ihp_a hpin_a 0 2.41u
XHP_a hpin_a hpout_a vdd 0 unit_pmirror_a
Vht_a hpout_a term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_a 0 ofout_a vdd 0 unit_nmirror_a
Vof_a vdd ofout_a 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_a vdd snin_a PULSE(10n 100n 1u 10n 10n 1 2)
XSN_a snin_a snout_a vdd 0 unit_nmirror_a
Vsno_a spl_a snout_a 0
XSPl_a spl_a term vdd 0 unit_pmirror_a
Isp_a spin_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_a spin_a spout_a vdd 0 unit_pmirror_a
Vspo_a spout_a snl_a 0
XSNl_a snl_a term vdd 0 unit_nmirror_a

* CANDIDATE (b)
* gain, NMOS DUT
Bdn_b pdin_b 0 I=1e-8*pow(10,v(ctl)/6)
XPd_b pdin_b pdout_b vdd 0 unit_pmirror_b
Vni_b pdout_b nin_b 0
XN_b  nin_b nout_b vdd 0 unit_nmirror_b
Vno_b pl_b nout_b 0
XPl_b pl_b term vdd 0 unit_pmirror_b
* gain, PMOS DUT
Bdp_b vdd ndin_b I=1e-8*pow(10,v(ctl)/6)
XNd_b ndin_b ndout_b vdd 0 unit_nmirror_b
Vpi_b pin_b ndout_b 0
XP_b  pin_b pout_b vdd 0 unit_pmirror_b
Vpo_b pout_b nl_b 0
XNl_b nl_b term vdd 0 unit_nmirror_b
* headroom at 2.41 uA
Ihn_b vdd hnin_b 2.41u
XHN_b hnin_b hnout_b vdd 0 unit_nmirror_b
Vho_b vsw hnout_b 0
Ihp_b hpin_b 0 2.41u
XHP_b hpin_b hpout_b vdd 0 unit_pmirror_b
Vht_b hpout_b term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_b 0 ofout_b vdd 0 unit_nmirror_b
Vof_b vdd ofout_b 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_b vdd snin_b PULSE(10n 100n 1u 10n 10n 1 2)
XSN_b snin_b snout_b vdd 0 unit_nmirror_b
Vsno_b spl_b snout_b 0
XSPl_b spl_b term vdd 0 unit_pmirror_b
Isp_b spin_b 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_b spin_b spout_b vdd 0 unit_pmirror_b
Vspo_b spout_b snl_b 0
XSNl_b snl_b term vdd 0 unit_nmirror_b

* CANDIDATE (c)
* gain, NMOS DUT
Bdn_c pdin_c 0 I=1e-8*pow(10,v(ctl)/6)
XPd_c pdin_c pdout_c vdd 0 unit_pmirror_c
Vni_c pdout_c nin_c 0
XN_c  nin_c nout_c vdd 0 unit_nmirror_c
Vno_c pl_c nout_c 0
XPl_c pl_c term vdd 0 unit_pmirror_c
* gain, PMOS DUT
Bdp_c vdd ndin_c I=1e-8*pow(10,v(ctl)/6)
XNd_c ndin_c ndout_c vdd 0 unit_nmirror_c
Vpi_c pin_c ndout_c 0
XP_c  pin_c pout_c vdd 0 unit_pmirror_c
Vpo_c pout_c nl_c 0
XNl_c nl_c term vdd 0 unit_nmirror_c
* headroom at 2.41 uA
Ihn_c vdd hnin_c 2.41u
XHN_c hnin_c hnout_c vdd 0 unit_nmirror_c
Vho_c vsw hnout_c 0
Ihp_c hpin_c 0 2.41u
XHP_c hpin_c hpout_c vdd 0 unit_pmirror_c
Vht_c hpout_c term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_c 0 ofout_c vdd 0 unit_nmirror_c
Vof_c vdd ofout_c 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_c vdd snin_c PULSE(10n 100n 1u 10n 10n 1 2)
XSN_c snin_c snout_c vdd 0 unit_nmirror_c
Vsno_c spl_c snout_c 0
XSPl_c spl_c term vdd 0 unit_pmirror_c
Isp_c spin_c 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_c spin_c spout_c vdd 0 unit_pmirror_c
Vspo_c spout_c snl_c 0
XSNl_c snl_c term vdd 0 unit_nmirror_c

* CANDIDATE (d)
* gain, NMOS DUT
Bdn_d pdin_d 0 I=1e-8*pow(10,v(ctl)/6)
XPd_d pdin_d pdout_d vdd 0 unit_pmirror_d
Vni_d pdout_d nin_d 0
XN_d  nin_d nout_d vdd 0 unit_nmirror_d
Vno_d pl_d nout_d 0
XPl_d pl_d term vdd 0 unit_pmirror_d
* gain, PMOS DUT
Bdp_d vdd ndin_d I=1e-8*pow(10,v(ctl)/6)
XNd_d ndin_d ndout_d vdd 0 unit_nmirror_d
Vpi_d pin_d ndout_d 0
XP_d  pin_d pout_d vdd 0 unit_pmirror_d
Vpo_d pout_d nl_d 0
XNl_d nl_d term vdd 0 unit_nmirror_d
* headroom at 2.41 uA
Ihn_d vdd hnin_d 2.41u
XHN_d hnin_d hnout_d vdd 0 unit_nmirror_d
Vho_d vsw hnout_d 0
Ihp_d hpin_d 0 2.41u
XHP_d hpin_d hpout_d vdd 0 unit_pmirror_d
Vht_d hpout_d term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_d 0 ofout_d vdd 0 unit_nmirror_d
Vof_d vdd ofout_d 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_d vdd snin_d PULSE(10n 100n 1u 10n 10n 1 2)
XSN_d snin_d snout_d vdd 0 unit_nmirror_d
Vsno_d spl_d snout_d 0
XSPl_d spl_d term vdd 0 unit_pmirror_d
Isp_d spin_d 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_d spin_d spout_d vdd 0 unit_pmirror_d
Vspo_d spout_d snl_d 0
XSNl_d snl_d term vdd 0 unit_nmirror_d
