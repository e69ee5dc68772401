* CELLS, SUPPLY AND CONTROL
.include cells.spice
Vdd vdd 0 1.8
* Every gain drive is 10 nA x 10^(v(ctl)/6), so v(ctl) from 0 to 12 in unit steps gives 13 currents
* from 10 nA to exactly 1 uA.
Vctl ctl 0 12
* termination of unused outputs
Vterm term 0 0.8
Vsw vsw 0 0.5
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
* step 10 nA to 100 nA
Isn_a vdd snin_a PWL(0 10n 1u 10n 1.01u 100n)
XSN_a snin_a snout_a vdd 0 unit_nmirror_a
Vsno_a spl_a snout_a 0
XSPl_a spl_a term vdd 0 unit_pmirror_a
Isp_a spin_a 0 PWL(0 10n 1u 10n 1.01u 100n)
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
* step 10 nA to 100 nA
Isn_b vdd snin_b PWL(0 10n 1u 10n 1.01u 100n)
XSN_b snin_b snout_b vdd 0 unit_nmirror_b
Vsno_b spl_b snout_b 0
XSPl_b spl_b term vdd 0 unit_pmirror_b
Isp_b spin_b 0 PWL(0 10n 1u 10n 1.01u 100n)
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
* step 10 nA to 100 nA
Isn_c vdd snin_c PWL(0 10n 1u 10n 1.01u 100n)
XSN_c snin_c snout_c vdd 0 unit_nmirror_c
Vsno_c spl_c snout_c 0
XSPl_c spl_c term vdd 0 unit_pmirror_c
Isp_c spin_c 0 PWL(0 10n 1u 10n 1.01u 100n)
XSP_c spin_c spout_c vdd 0 unit_pmirror_c
Vspo_c spout_c snl_c 0
XSNl_c snl_c term vdd 0 unit_nmirror_c
