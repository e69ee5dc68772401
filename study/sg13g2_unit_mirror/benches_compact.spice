* CELLS, SUPPLY AND CONTROL
* The compact candidates run in decks of their own, because sharing a deck with (a) to (d) moved
* one of their figures in the last digit.
.include cells.spice
Vdd vdd 0 1.2
* Every gain drive is 10 nA x 10^(v(ctl)/6), so v(ctl) from 0 to 12 in unit steps gives 13 currents
* from 10 nA to exactly 1 uA.
Vctl ctl 0 12
* termination of unused outputs, VDD/2 as in the signoff benches
Vterm term 0 0.6
Vsw vsw 0 0.5
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15

* CANDIDATE (e)
* gain, NMOS DUT
Bdn_e pdin_e 0 I=1e-8*pow(10,v(ctl)/6)
XPd_e pdin_e pdout_e vdd 0 unit_pmirror_e
Vni_e pdout_e nin_e 0
XN_e  nin_e nout_e vdd 0 unit_nmirror_e
Vno_e pl_e nout_e 0
XPl_e pl_e term vdd 0 unit_pmirror_e
* gain, PMOS DUT
Bdp_e vdd ndin_e I=1e-8*pow(10,v(ctl)/6)
XNd_e ndin_e ndout_e vdd 0 unit_nmirror_e
Vpi_e pin_e ndout_e 0
XP_e  pin_e pout_e vdd 0 unit_pmirror_e
Vpo_e pout_e nl_e 0
XNl_e nl_e term vdd 0 unit_nmirror_e
* headroom at 2.41 uA
Ihn_e vdd hnin_e 2.41u
XHN_e hnin_e hnout_e vdd 0 unit_nmirror_e
Vho_e vsw hnout_e 0
Ihp_e hpin_e 0 2.41u
XHP_e hpin_e hpout_e vdd 0 unit_pmirror_e
Vht_e hpout_e term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_e 0 ofout_e vdd 0 unit_nmirror_e
Vof_e vdd ofout_e 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_e vdd snin_e PULSE(10n 100n 1u 10n 10n 1 2)
XSN_e snin_e snout_e vdd 0 unit_nmirror_e
Vsno_e spl_e snout_e 0
XSPl_e spl_e term vdd 0 unit_pmirror_e
Isp_e spin_e 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_e spin_e spout_e vdd 0 unit_pmirror_e
Vspo_e spout_e snl_e 0
XSNl_e snl_e term vdd 0 unit_nmirror_e

* CANDIDATE (f)
* gain, NMOS DUT
Bdn_f pdin_f 0 I=1e-8*pow(10,v(ctl)/6)
XPd_f pdin_f pdout_f vdd 0 unit_pmirror_f
Vni_f pdout_f nin_f 0
XN_f  nin_f nout_f vdd 0 unit_nmirror_f
Vno_f pl_f nout_f 0
XPl_f pl_f term vdd 0 unit_pmirror_f
* gain, PMOS DUT
Bdp_f vdd ndin_f I=1e-8*pow(10,v(ctl)/6)
XNd_f ndin_f ndout_f vdd 0 unit_nmirror_f
Vpi_f pin_f ndout_f 0
XP_f  pin_f pout_f vdd 0 unit_pmirror_f
Vpo_f pout_f nl_f 0
XNl_f nl_f term vdd 0 unit_nmirror_f
* headroom at 2.41 uA
Ihn_f vdd hnin_f 2.41u
XHN_f hnin_f hnout_f vdd 0 unit_nmirror_f
Vho_f vsw hnout_f 0
Ihp_f hpin_f 0 2.41u
XHP_f hpin_f hpout_f vdd 0 unit_pmirror_f
Vht_f hpout_f term 0
* off current of the NMOS unit, gates on VSS, output on VDD
XOF_f 0 ofout_f vdd 0 unit_nmirror_f
Vof_f vdd ofout_f 0
* step 10 nA to 100 nA, ideal source on the DUT pin as in benches/nmirror_step.sp and pmirror_step.sp
Isn_f vdd snin_f PULSE(10n 100n 1u 10n 10n 1 2)
XSN_f snin_f snout_f vdd 0 unit_nmirror_f
Vsno_f spl_f snout_f 0
XSPl_f spl_f term vdd 0 unit_pmirror_f
Isp_f spin_f 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSP_f spin_f spout_f vdd 0 unit_pmirror_f
Vspo_f spout_f snl_f 0
XSNl_f snl_f term vdd 0 unit_nmirror_f
