* CELLS, SUPPLY AND CONTROL
.include cells.spice
Vdd vdd 0 1.8
* every DC drive is 10 nA x 10^v(ctl), so v(ctl) from 0 to 2 spans 10 nA to 1 uA
Vctl ctl 0 2
Vterm term 0 0.8
Vsw vsw 0 0.5
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15

* UNIT MIRROR (a)
* gain, NMOS DUT
Bdn_a pdin_a 0 I=1e-8*pow(10,v(ctl))
XPd_a pdin_a pdout_a vdd 0 unit_pmirror_a
Vni_a pdout_a nin_a 0
XN_a nin_a nout_a vdd 0 unit_nmirror_a
Vno_a pl_a nout_a 0
XPl_a pl_a term vdd 0 unit_pmirror_a
* gain, PMOS DUT
Bdp_a vdd ndin_a I=1e-8*pow(10,v(ctl))
XNd_a ndin_a ndout_a vdd 0 unit_nmirror_a
Vpi_a pin_a ndout_a 0
XP_a pin_a pout_a vdd 0 unit_pmirror_a
Vpo_a pout_a nl_a 0
XNl_a nl_a term vdd 0 unit_nmirror_a
* headroom at 2.41 uA
Ihn_a vdd hnin_a 2.41u
XHN_a hnin_a hnout_a vdd 0 unit_nmirror_a
Vho_a vsw hnout_a 0
Ihp_a hpin_a 0 2.41u
XHP_a hpin_a hpout_a vdd 0 unit_pmirror_a
Vht_a hpout_a term 0
* step 10 nA to 100 nA through the complementary driver
Isn_a sdn_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSPd_a sdn_a sdno_a vdd 0 unit_pmirror_a
Vsni_a sdno_a snin_a 0
XSN_a snin_a snout_a vdd 0 unit_nmirror_a
Vsno_a spl_a snout_a 0
XSPl_a spl_a term vdd 0 unit_pmirror_a
Isp_a vdd sdp_a PULSE(10n 100n 1u 10n 10n 1 2)
XSNd_a sdp_a sdpo_a vdd 0 unit_nmirror_a
Vspi_a spin_a sdpo_a 0
XSP_a spin_a spout_a vdd 0 unit_pmirror_a
Vspo_a spout_a snl_a 0
XSNl_a snl_a term vdd 0 unit_nmirror_a
* step 10 nA to 100 nA on the DUT pin (signoff form)
Iqn_a vdd qnin_a PULSE(10n 100n 1u 10n 10n 1 2)
XQN_a qnin_a qnout_a vdd 0 unit_nmirror_a
Vqno_a qpl_a qnout_a 0
XQPl_a qpl_a term vdd 0 unit_pmirror_a
Iqp_a qpin_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
XQP_a qpin_a qpout_a vdd 0 unit_pmirror_a
Vqpo_a qpout_a qnl_a 0
XQNl_a qnl_a term vdd 0 unit_nmirror_a

* UNIT MIRROR (c)
* gain, NMOS DUT
Bdn_c pdin_c 0 I=1e-8*pow(10,v(ctl))
XPd_c pdin_c pdout_c vdd 0 unit_pmirror_c
Vni_c pdout_c nin_c 0
XN_c nin_c nout_c vdd 0 unit_nmirror_c
Vno_c pl_c nout_c 0
XPl_c pl_c term vdd 0 unit_pmirror_c
* gain, PMOS DUT
Bdp_c vdd ndin_c I=1e-8*pow(10,v(ctl))
XNd_c ndin_c ndout_c vdd 0 unit_nmirror_c
Vpi_c pin_c ndout_c 0
XP_c pin_c pout_c vdd 0 unit_pmirror_c
Vpo_c pout_c nl_c 0
XNl_c nl_c term vdd 0 unit_nmirror_c
* headroom at 2.41 uA
Ihn_c vdd hnin_c 2.41u
XHN_c hnin_c hnout_c vdd 0 unit_nmirror_c
Vho_c vsw hnout_c 0
Ihp_c hpin_c 0 2.41u
XHP_c hpin_c hpout_c vdd 0 unit_pmirror_c
Vht_c hpout_c term 0
* step 10 nA to 100 nA through the complementary driver
Isn_c sdn_c 0 PULSE(10n 100n 1u 10n 10n 1 2)
XSPd_c sdn_c sdno_c vdd 0 unit_pmirror_c
Vsni_c sdno_c snin_c 0
XSN_c snin_c snout_c vdd 0 unit_nmirror_c
Vsno_c spl_c snout_c 0
XSPl_c spl_c term vdd 0 unit_pmirror_c
Isp_c vdd sdp_c PULSE(10n 100n 1u 10n 10n 1 2)
XSNd_c sdp_c sdpo_c vdd 0 unit_nmirror_c
Vspi_c spin_c sdpo_c 0
XSP_c spin_c spout_c vdd 0 unit_pmirror_c
Vspo_c spout_c snl_c 0
XSNl_c snl_c term vdd 0 unit_nmirror_c
* step 10 nA to 100 nA on the DUT pin (signoff form)
Iqn_c vdd qnin_c PULSE(10n 100n 1u 10n 10n 1 2)
XQN_c qnin_c qnout_c vdd 0 unit_nmirror_c
Vqno_c qpl_c qnout_c 0
XQPl_c qpl_c term vdd 0 unit_pmirror_c
Iqp_c qpin_c 0 PULSE(10n 100n 1u 10n 10n 1 2)
XQP_c qpin_c qpout_c vdd 0 unit_pmirror_c
Vqpo_c qpout_c qnl_c 0
XQNl_c qnl_c term vdd 0 unit_nmirror_c

* UNIT MIRROR (d)
* gain, NMOS DUT
Bdn_d pdin_d 0 I=1e-8*pow(10,v(ctl))
IPd_d_b vdd pd_d_ib 2u
XPd_d pdin_d pdout_d pd_d_ib vdd 0 unit_pmirror_d
Vni_d pdout_d nin_d 0
IN_d_b vdd n_d_ib 2u
XN_d nin_d nout_d n_d_ib vdd 0 unit_nmirror_d
Vno_d pl_d nout_d 0
IPl_d_b vdd pl_d_ib 2u
XPl_d pl_d term pl_d_ib vdd 0 unit_pmirror_d
* gain, PMOS DUT
Bdp_d vdd ndin_d I=1e-8*pow(10,v(ctl))
INd_d_b vdd nd_d_ib 2u
XNd_d ndin_d ndout_d nd_d_ib vdd 0 unit_nmirror_d
Vpi_d pin_d ndout_d 0
IP_d_b vdd p_d_ib 2u
XP_d pin_d pout_d p_d_ib vdd 0 unit_pmirror_d
Vpo_d pout_d nl_d 0
INl_d_b vdd nl_d_ib 2u
XNl_d nl_d term nl_d_ib vdd 0 unit_nmirror_d
* headroom at 2.41 uA
Ihn_d vdd hnin_d 2.41u
IHN_d_b vdd hn_d_ib 2u
XHN_d hnin_d hnout_d hn_d_ib vdd 0 unit_nmirror_d
Vho_d vsw hnout_d 0
Ihp_d hpin_d 0 2.41u
IHP_d_b vdd hp_d_ib 2u
XHP_d hpin_d hpout_d hp_d_ib vdd 0 unit_pmirror_d
Vht_d hpout_d term 0
* step 10 nA to 100 nA through the complementary driver
Isn_d sdn_d 0 PULSE(10n 100n 1u 10n 10n 1 2)
ISPd_d_b vdd spd_d_ib 2u
XSPd_d sdn_d sdno_d spd_d_ib vdd 0 unit_pmirror_d
Vsni_d sdno_d snin_d 0
ISN_d_b vdd sn_d_ib 2u
XSN_d snin_d snout_d sn_d_ib vdd 0 unit_nmirror_d
Vsno_d spl_d snout_d 0
ISPl_d_b vdd spl_d_ib 2u
XSPl_d spl_d term spl_d_ib vdd 0 unit_pmirror_d
Isp_d vdd sdp_d PULSE(10n 100n 1u 10n 10n 1 2)
ISNd_d_b vdd snd_d_ib 2u
XSNd_d sdp_d sdpo_d snd_d_ib vdd 0 unit_nmirror_d
Vspi_d spin_d sdpo_d 0
ISP_d_b vdd sp_d_ib 2u
XSP_d spin_d spout_d sp_d_ib vdd 0 unit_pmirror_d
Vspo_d spout_d snl_d 0
ISNl_d_b vdd snl_d_ib 2u
XSNl_d snl_d term snl_d_ib vdd 0 unit_nmirror_d
* step 10 nA to 100 nA on the DUT pin (signoff form)
Iqn_d vdd qnin_d PULSE(10n 100n 1u 10n 10n 1 2)
IQN_d_b vdd qn_d_ib 2u
XQN_d qnin_d qnout_d qn_d_ib vdd 0 unit_nmirror_d
Vqno_d qpl_d qnout_d 0
IQPl_d_b vdd qpl_d_ib 2u
XQPl_d qpl_d term qpl_d_ib vdd 0 unit_pmirror_d
Iqp_d qpin_d 0 PULSE(10n 100n 1u 10n 10n 1 2)
IQP_d_b vdd qp_d_ib 2u
XQP_d qpin_d qpout_d qp_d_ib vdd 0 unit_pmirror_d
Vqpo_d qpout_d qnl_d 0
IQNl_d_b vdd qnl_d_ib 2u
XQNl_d qnl_d term qnl_d_ib vdd 0 unit_nmirror_d

* TWIDDLE (a)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWa vdd wa_d I=1e-8*pow(10,v(ctl))
XWa_d wa_d wa_do vdd 0 unit_nmirror_c
VWa_i wa_a wa_do 0
VWa1 wa_o1 wa_l1 0
XWaL1 wa_l1 term vdd 0 unit_nmirror_c
VWa2 wa_o2 wa_l2 0
XWaL2 wa_l2 term vdd 0 unit_nmirror_c
VWa3 wa_o3 wa_l3 0
XWaL3 wa_l3 term vdd 0 unit_nmirror_c
VWa4 wa_o4 wa_l4 0
XWaL4 wa_l4 term vdd 0 unit_nmirror_c
XWa wa_a wa_o1 wa_o2 wa_o3 wa_o4 vdd 0 tw12_17_a
* input node at 2.41 uA
IHa ha_a 0 2.41u
VHa1 ha_o1 ha_l1 0
XHaL1 ha_l1 term vdd 0 unit_nmirror_c
VHa2 ha_o2 ha_l2 0
XHaL2 ha_l2 term vdd 0 unit_nmirror_c
VHa3 ha_o3 ha_l3 0
XHaL3 ha_l3 term vdd 0 unit_nmirror_c
VHa4 ha_o4 ha_l4 0
XHaL4 ha_l4 term vdd 0 unit_nmirror_c
XHa ha_a ha_o1 ha_o2 ha_o3 ha_o4 vdd 0 tw12_17_a
* steps through the unit NMOS mirror
IS1a_d vdd s1a_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1a_d s1a_d s1a_do vdd 0 unit_nmirror_c
VS1a_i s1a_a s1a_do 0
VS1a1 s1a_o1 s1a_l1 0
XS1aL1 s1a_l1 term vdd 0 unit_nmirror_c
VS1a2 s1a_o2 s1a_l2 0
XS1aL2 s1a_l2 term vdd 0 unit_nmirror_c
VS1a3 s1a_o3 s1a_l3 0
XS1aL3 s1a_l3 term vdd 0 unit_nmirror_c
VS1a4 s1a_o4 s1a_l4 0
XS1aL4 s1a_l4 term vdd 0 unit_nmirror_c
XS1a s1a_a s1a_o1 s1a_o2 s1a_o3 s1a_o4 vdd 0 tw12_17_a
IS2a_d vdd s2a_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2a_d s2a_d s2a_do vdd 0 unit_nmirror_c
VS2a_i s2a_a s2a_do 0
VS2a1 s2a_o1 s2a_l1 0
XS2aL1 s2a_l1 term vdd 0 unit_nmirror_c
VS2a2 s2a_o2 s2a_l2 0
XS2aL2 s2a_l2 term vdd 0 unit_nmirror_c
VS2a3 s2a_o3 s2a_l3 0
XS2aL3 s2a_l3 term vdd 0 unit_nmirror_c
VS2a4 s2a_o4 s2a_l4 0
XS2aL4 s2a_l4 term vdd 0 unit_nmirror_c
XS2a s2a_a s2a_o1 s2a_o2 s2a_o3 s2a_o4 vdd 0 tw12_17_a
IS3a_d vdd s3a_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3a_d s3a_d s3a_do vdd 0 unit_nmirror_c
VS3a_i s3a_a s3a_do 0
VS3a1 s3a_o1 s3a_l1 0
XS3aL1 s3a_l1 term vdd 0 unit_nmirror_c
VS3a2 s3a_o2 s3a_l2 0
XS3aL2 s3a_l2 term vdd 0 unit_nmirror_c
VS3a3 s3a_o3 s3a_l3 0
XS3aL3 s3a_l3 term vdd 0 unit_nmirror_c
VS3a4 s3a_o4 s3a_l4 0
XS3aL4 s3a_l4 term vdd 0 unit_nmirror_c
XS3a s3a_a s3a_o1 s3a_o2 s3a_o3 s3a_o4 vdd 0 tw12_17_a
IS4a_d vdd s4a_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4a_d s4a_d s4a_do vdd 0 unit_nmirror_c
VS4a_i s4a_a s4a_do 0
VS4a1 s4a_o1 s4a_l1 0
XS4aL1 s4a_l1 term vdd 0 unit_nmirror_c
VS4a2 s4a_o2 s4a_l2 0
XS4aL2 s4a_l2 term vdd 0 unit_nmirror_c
VS4a3 s4a_o3 s4a_l3 0
XS4aL3 s4a_l3 term vdd 0 unit_nmirror_c
VS4a4 s4a_o4 s4a_l4 0
XS4aL4 s4a_l4 term vdd 0 unit_nmirror_c
XS4a s4a_a s4a_o1 s4a_o2 s4a_o3 s4a_o4 vdd 0 tw12_17_a
* step 10 nA to 100 nA on the pin (signoff form)
IQa qa_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQa1 qa_o1 qa_l1 0
XQaL1 qa_l1 term vdd 0 unit_nmirror_c
VQa2 qa_o2 qa_l2 0
XQaL2 qa_l2 term vdd 0 unit_nmirror_c
VQa3 qa_o3 qa_l3 0
XQaL3 qa_l3 term vdd 0 unit_nmirror_c
VQa4 qa_o4 qa_l4 0
XQaL4 qa_l4 term vdd 0 unit_nmirror_c
XQa qa_a qa_o1 qa_o2 qa_o3 qa_o4 vdd 0 tw12_17_a

* TWIDDLE (s)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWs vdd ws_d I=1e-8*pow(10,v(ctl))
XWs_d ws_d ws_do vdd 0 unit_nmirror_c
VWs_i ws_a ws_do 0
VWs1 ws_o1 ws_l1 0
XWsL1 ws_l1 term vdd 0 unit_nmirror_c
VWs2 ws_o2 ws_l2 0
XWsL2 ws_l2 term vdd 0 unit_nmirror_c
VWs3 ws_o3 ws_l3 0
XWsL3 ws_l3 term vdd 0 unit_nmirror_c
VWs4 ws_o4 ws_l4 0
XWsL4 ws_l4 term vdd 0 unit_nmirror_c
XWs ws_a ws_o1 ws_o2 ws_o3 ws_o4 vdd 0 tw12_17_s
* input node at 2.41 uA
IHs hs_a 0 2.41u
VHs1 hs_o1 hs_l1 0
XHsL1 hs_l1 term vdd 0 unit_nmirror_c
VHs2 hs_o2 hs_l2 0
XHsL2 hs_l2 term vdd 0 unit_nmirror_c
VHs3 hs_o3 hs_l3 0
XHsL3 hs_l3 term vdd 0 unit_nmirror_c
VHs4 hs_o4 hs_l4 0
XHsL4 hs_l4 term vdd 0 unit_nmirror_c
XHs hs_a hs_o1 hs_o2 hs_o3 hs_o4 vdd 0 tw12_17_s
* steps through the unit NMOS mirror
IS1s_d vdd s1s_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1s_d s1s_d s1s_do vdd 0 unit_nmirror_c
VS1s_i s1s_a s1s_do 0
VS1s1 s1s_o1 s1s_l1 0
XS1sL1 s1s_l1 term vdd 0 unit_nmirror_c
VS1s2 s1s_o2 s1s_l2 0
XS1sL2 s1s_l2 term vdd 0 unit_nmirror_c
VS1s3 s1s_o3 s1s_l3 0
XS1sL3 s1s_l3 term vdd 0 unit_nmirror_c
VS1s4 s1s_o4 s1s_l4 0
XS1sL4 s1s_l4 term vdd 0 unit_nmirror_c
XS1s s1s_a s1s_o1 s1s_o2 s1s_o3 s1s_o4 vdd 0 tw12_17_s
IS2s_d vdd s2s_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2s_d s2s_d s2s_do vdd 0 unit_nmirror_c
VS2s_i s2s_a s2s_do 0
VS2s1 s2s_o1 s2s_l1 0
XS2sL1 s2s_l1 term vdd 0 unit_nmirror_c
VS2s2 s2s_o2 s2s_l2 0
XS2sL2 s2s_l2 term vdd 0 unit_nmirror_c
VS2s3 s2s_o3 s2s_l3 0
XS2sL3 s2s_l3 term vdd 0 unit_nmirror_c
VS2s4 s2s_o4 s2s_l4 0
XS2sL4 s2s_l4 term vdd 0 unit_nmirror_c
XS2s s2s_a s2s_o1 s2s_o2 s2s_o3 s2s_o4 vdd 0 tw12_17_s
IS3s_d vdd s3s_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3s_d s3s_d s3s_do vdd 0 unit_nmirror_c
VS3s_i s3s_a s3s_do 0
VS3s1 s3s_o1 s3s_l1 0
XS3sL1 s3s_l1 term vdd 0 unit_nmirror_c
VS3s2 s3s_o2 s3s_l2 0
XS3sL2 s3s_l2 term vdd 0 unit_nmirror_c
VS3s3 s3s_o3 s3s_l3 0
XS3sL3 s3s_l3 term vdd 0 unit_nmirror_c
VS3s4 s3s_o4 s3s_l4 0
XS3sL4 s3s_l4 term vdd 0 unit_nmirror_c
XS3s s3s_a s3s_o1 s3s_o2 s3s_o3 s3s_o4 vdd 0 tw12_17_s
IS4s_d vdd s4s_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4s_d s4s_d s4s_do vdd 0 unit_nmirror_c
VS4s_i s4s_a s4s_do 0
VS4s1 s4s_o1 s4s_l1 0
XS4sL1 s4s_l1 term vdd 0 unit_nmirror_c
VS4s2 s4s_o2 s4s_l2 0
XS4sL2 s4s_l2 term vdd 0 unit_nmirror_c
VS4s3 s4s_o3 s4s_l3 0
XS4sL3 s4s_l3 term vdd 0 unit_nmirror_c
VS4s4 s4s_o4 s4s_l4 0
XS4sL4 s4s_l4 term vdd 0 unit_nmirror_c
XS4s s4s_a s4s_o1 s4s_o2 s4s_o3 s4s_o4 vdd 0 tw12_17_s
* step 10 nA to 100 nA on the pin (signoff form)
IQs qs_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQs1 qs_o1 qs_l1 0
XQsL1 qs_l1 term vdd 0 unit_nmirror_c
VQs2 qs_o2 qs_l2 0
XQsL2 qs_l2 term vdd 0 unit_nmirror_c
VQs3 qs_o3 qs_l3 0
XQsL3 qs_l3 term vdd 0 unit_nmirror_c
VQs4 qs_o4 qs_l4 0
XQsL4 qs_l4 term vdd 0 unit_nmirror_c
XQs qs_a qs_o1 qs_o2 qs_o3 qs_o4 vdd 0 tw12_17_s

* TWIDDLE (m)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWm vdd wm_d I=1e-8*pow(10,v(ctl))
XWm_d wm_d wm_do vdd 0 unit_nmirror_c
VWm_i wm_a wm_do 0
VWm1 wm_o1 wm_l1 0
XWmL1 wm_l1 term vdd 0 unit_nmirror_c
VWm2 wm_o2 wm_l2 0
XWmL2 wm_l2 term vdd 0 unit_nmirror_c
VWm3 wm_o3 wm_l3 0
XWmL3 wm_l3 term vdd 0 unit_nmirror_c
VWm4 wm_o4 wm_l4 0
XWmL4 wm_l4 term vdd 0 unit_nmirror_c
XWm wm_a wm_o1 wm_o2 wm_o3 wm_o4 vdd 0 tw12_17_m
* input node at 2.41 uA
IHm hm_a 0 2.41u
VHm1 hm_o1 hm_l1 0
XHmL1 hm_l1 term vdd 0 unit_nmirror_c
VHm2 hm_o2 hm_l2 0
XHmL2 hm_l2 term vdd 0 unit_nmirror_c
VHm3 hm_o3 hm_l3 0
XHmL3 hm_l3 term vdd 0 unit_nmirror_c
VHm4 hm_o4 hm_l4 0
XHmL4 hm_l4 term vdd 0 unit_nmirror_c
XHm hm_a hm_o1 hm_o2 hm_o3 hm_o4 vdd 0 tw12_17_m
* steps through the unit NMOS mirror
IS1m_d vdd s1m_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1m_d s1m_d s1m_do vdd 0 unit_nmirror_c
VS1m_i s1m_a s1m_do 0
VS1m1 s1m_o1 s1m_l1 0
XS1mL1 s1m_l1 term vdd 0 unit_nmirror_c
VS1m2 s1m_o2 s1m_l2 0
XS1mL2 s1m_l2 term vdd 0 unit_nmirror_c
VS1m3 s1m_o3 s1m_l3 0
XS1mL3 s1m_l3 term vdd 0 unit_nmirror_c
VS1m4 s1m_o4 s1m_l4 0
XS1mL4 s1m_l4 term vdd 0 unit_nmirror_c
XS1m s1m_a s1m_o1 s1m_o2 s1m_o3 s1m_o4 vdd 0 tw12_17_m
IS2m_d vdd s2m_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2m_d s2m_d s2m_do vdd 0 unit_nmirror_c
VS2m_i s2m_a s2m_do 0
VS2m1 s2m_o1 s2m_l1 0
XS2mL1 s2m_l1 term vdd 0 unit_nmirror_c
VS2m2 s2m_o2 s2m_l2 0
XS2mL2 s2m_l2 term vdd 0 unit_nmirror_c
VS2m3 s2m_o3 s2m_l3 0
XS2mL3 s2m_l3 term vdd 0 unit_nmirror_c
VS2m4 s2m_o4 s2m_l4 0
XS2mL4 s2m_l4 term vdd 0 unit_nmirror_c
XS2m s2m_a s2m_o1 s2m_o2 s2m_o3 s2m_o4 vdd 0 tw12_17_m
IS3m_d vdd s3m_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3m_d s3m_d s3m_do vdd 0 unit_nmirror_c
VS3m_i s3m_a s3m_do 0
VS3m1 s3m_o1 s3m_l1 0
XS3mL1 s3m_l1 term vdd 0 unit_nmirror_c
VS3m2 s3m_o2 s3m_l2 0
XS3mL2 s3m_l2 term vdd 0 unit_nmirror_c
VS3m3 s3m_o3 s3m_l3 0
XS3mL3 s3m_l3 term vdd 0 unit_nmirror_c
VS3m4 s3m_o4 s3m_l4 0
XS3mL4 s3m_l4 term vdd 0 unit_nmirror_c
XS3m s3m_a s3m_o1 s3m_o2 s3m_o3 s3m_o4 vdd 0 tw12_17_m
IS4m_d vdd s4m_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4m_d s4m_d s4m_do vdd 0 unit_nmirror_c
VS4m_i s4m_a s4m_do 0
VS4m1 s4m_o1 s4m_l1 0
XS4mL1 s4m_l1 term vdd 0 unit_nmirror_c
VS4m2 s4m_o2 s4m_l2 0
XS4mL2 s4m_l2 term vdd 0 unit_nmirror_c
VS4m3 s4m_o3 s4m_l3 0
XS4mL3 s4m_l3 term vdd 0 unit_nmirror_c
VS4m4 s4m_o4 s4m_l4 0
XS4mL4 s4m_l4 term vdd 0 unit_nmirror_c
XS4m s4m_a s4m_o1 s4m_o2 s4m_o3 s4m_o4 vdd 0 tw12_17_m
* step 10 nA to 100 nA on the pin (signoff form)
IQm qm_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQm1 qm_o1 qm_l1 0
XQmL1 qm_l1 term vdd 0 unit_nmirror_c
VQm2 qm_o2 qm_l2 0
XQmL2 qm_l2 term vdd 0 unit_nmirror_c
VQm3 qm_o3 qm_l3 0
XQmL3 qm_l3 term vdd 0 unit_nmirror_c
VQm4 qm_o4 qm_l4 0
XQmL4 qm_l4 term vdd 0 unit_nmirror_c
XQm qm_a qm_o1 qm_o2 qm_o3 qm_o4 vdd 0 tw12_17_m

* TWIDDLE (b)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWb vdd wb_d I=1e-8*pow(10,v(ctl))
XWb_d wb_d wb_do vdd 0 unit_nmirror_c
VWb_i wb_a wb_do 0
VWb1 wb_o1 wb_l1 0
XWbL1 wb_l1 term vdd 0 unit_nmirror_c
VWb2 wb_o2 wb_l2 0
XWbL2 wb_l2 term vdd 0 unit_nmirror_c
VWb3 wb_o3 wb_l3 0
XWbL3 wb_l3 term vdd 0 unit_nmirror_c
VWb4 wb_o4 wb_l4 0
XWbL4 wb_l4 term vdd 0 unit_nmirror_c
IWb_b vdd wb_ib 5u
XWb wb_a wb_o1 wb_o2 wb_o3 wb_o4 wb_ib vdd 0 tw12_17_b
* input node at 2.41 uA
IHb hb_a 0 2.41u
VHb1 hb_o1 hb_l1 0
XHbL1 hb_l1 term vdd 0 unit_nmirror_c
VHb2 hb_o2 hb_l2 0
XHbL2 hb_l2 term vdd 0 unit_nmirror_c
VHb3 hb_o3 hb_l3 0
XHbL3 hb_l3 term vdd 0 unit_nmirror_c
VHb4 hb_o4 hb_l4 0
XHbL4 hb_l4 term vdd 0 unit_nmirror_c
IHb_b vdd hb_ib 5u
XHb hb_a hb_o1 hb_o2 hb_o3 hb_o4 hb_ib vdd 0 tw12_17_b
* steps through the unit NMOS mirror
IS1b_d vdd s1b_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1b_d s1b_d s1b_do vdd 0 unit_nmirror_c
VS1b_i s1b_a s1b_do 0
VS1b1 s1b_o1 s1b_l1 0
XS1bL1 s1b_l1 term vdd 0 unit_nmirror_c
VS1b2 s1b_o2 s1b_l2 0
XS1bL2 s1b_l2 term vdd 0 unit_nmirror_c
VS1b3 s1b_o3 s1b_l3 0
XS1bL3 s1b_l3 term vdd 0 unit_nmirror_c
VS1b4 s1b_o4 s1b_l4 0
XS1bL4 s1b_l4 term vdd 0 unit_nmirror_c
IS1b_b vdd s1b_ib 5u
XS1b s1b_a s1b_o1 s1b_o2 s1b_o3 s1b_o4 s1b_ib vdd 0 tw12_17_b
IS2b_d vdd s2b_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2b_d s2b_d s2b_do vdd 0 unit_nmirror_c
VS2b_i s2b_a s2b_do 0
VS2b1 s2b_o1 s2b_l1 0
XS2bL1 s2b_l1 term vdd 0 unit_nmirror_c
VS2b2 s2b_o2 s2b_l2 0
XS2bL2 s2b_l2 term vdd 0 unit_nmirror_c
VS2b3 s2b_o3 s2b_l3 0
XS2bL3 s2b_l3 term vdd 0 unit_nmirror_c
VS2b4 s2b_o4 s2b_l4 0
XS2bL4 s2b_l4 term vdd 0 unit_nmirror_c
IS2b_b vdd s2b_ib 5u
XS2b s2b_a s2b_o1 s2b_o2 s2b_o3 s2b_o4 s2b_ib vdd 0 tw12_17_b
IS3b_d vdd s3b_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3b_d s3b_d s3b_do vdd 0 unit_nmirror_c
VS3b_i s3b_a s3b_do 0
VS3b1 s3b_o1 s3b_l1 0
XS3bL1 s3b_l1 term vdd 0 unit_nmirror_c
VS3b2 s3b_o2 s3b_l2 0
XS3bL2 s3b_l2 term vdd 0 unit_nmirror_c
VS3b3 s3b_o3 s3b_l3 0
XS3bL3 s3b_l3 term vdd 0 unit_nmirror_c
VS3b4 s3b_o4 s3b_l4 0
XS3bL4 s3b_l4 term vdd 0 unit_nmirror_c
IS3b_b vdd s3b_ib 5u
XS3b s3b_a s3b_o1 s3b_o2 s3b_o3 s3b_o4 s3b_ib vdd 0 tw12_17_b
IS4b_d vdd s4b_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4b_d s4b_d s4b_do vdd 0 unit_nmirror_c
VS4b_i s4b_a s4b_do 0
VS4b1 s4b_o1 s4b_l1 0
XS4bL1 s4b_l1 term vdd 0 unit_nmirror_c
VS4b2 s4b_o2 s4b_l2 0
XS4bL2 s4b_l2 term vdd 0 unit_nmirror_c
VS4b3 s4b_o3 s4b_l3 0
XS4bL3 s4b_l3 term vdd 0 unit_nmirror_c
VS4b4 s4b_o4 s4b_l4 0
XS4bL4 s4b_l4 term vdd 0 unit_nmirror_c
IS4b_b vdd s4b_ib 5u
XS4b s4b_a s4b_o1 s4b_o2 s4b_o3 s4b_o4 s4b_ib vdd 0 tw12_17_b
* step 10 nA to 100 nA on the pin (signoff form)
IQb qb_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQb1 qb_o1 qb_l1 0
XQbL1 qb_l1 term vdd 0 unit_nmirror_c
VQb2 qb_o2 qb_l2 0
XQbL2 qb_l2 term vdd 0 unit_nmirror_c
VQb3 qb_o3 qb_l3 0
XQbL3 qb_l3 term vdd 0 unit_nmirror_c
VQb4 qb_o4 qb_l4 0
XQbL4 qb_l4 term vdd 0 unit_nmirror_c
IQb_b vdd qb_ib 5u
XQb qb_a qb_o1 qb_o2 qb_o3 qb_o4 qb_ib vdd 0 tw12_17_b

* TWIDDLE (l)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWl vdd wl_d I=1e-8*pow(10,v(ctl))
XWl_d wl_d wl_do vdd 0 unit_nmirror_c
VWl_i wl_a wl_do 0
VWl1 wl_o1 wl_l1 0
XWlL1 wl_l1 term vdd 0 unit_nmirror_c
VWl2 wl_o2 wl_l2 0
XWlL2 wl_l2 term vdd 0 unit_nmirror_c
VWl3 wl_o3 wl_l3 0
XWlL3 wl_l3 term vdd 0 unit_nmirror_c
VWl4 wl_o4 wl_l4 0
XWlL4 wl_l4 term vdd 0 unit_nmirror_c
IWl_b vdd wl_ib 5u
XWl wl_a wl_o1 wl_o2 wl_o3 wl_o4 wl_ib vdd 0 tw12_17_l
* input node at 2.41 uA
IHl hl_a 0 2.41u
VHl1 hl_o1 hl_l1 0
XHlL1 hl_l1 term vdd 0 unit_nmirror_c
VHl2 hl_o2 hl_l2 0
XHlL2 hl_l2 term vdd 0 unit_nmirror_c
VHl3 hl_o3 hl_l3 0
XHlL3 hl_l3 term vdd 0 unit_nmirror_c
VHl4 hl_o4 hl_l4 0
XHlL4 hl_l4 term vdd 0 unit_nmirror_c
IHl_b vdd hl_ib 5u
XHl hl_a hl_o1 hl_o2 hl_o3 hl_o4 hl_ib vdd 0 tw12_17_l
* steps through the unit NMOS mirror
IS1l_d vdd s1l_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1l_d s1l_d s1l_do vdd 0 unit_nmirror_c
VS1l_i s1l_a s1l_do 0
VS1l1 s1l_o1 s1l_l1 0
XS1lL1 s1l_l1 term vdd 0 unit_nmirror_c
VS1l2 s1l_o2 s1l_l2 0
XS1lL2 s1l_l2 term vdd 0 unit_nmirror_c
VS1l3 s1l_o3 s1l_l3 0
XS1lL3 s1l_l3 term vdd 0 unit_nmirror_c
VS1l4 s1l_o4 s1l_l4 0
XS1lL4 s1l_l4 term vdd 0 unit_nmirror_c
IS1l_b vdd s1l_ib 5u
XS1l s1l_a s1l_o1 s1l_o2 s1l_o3 s1l_o4 s1l_ib vdd 0 tw12_17_l
IS2l_d vdd s2l_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2l_d s2l_d s2l_do vdd 0 unit_nmirror_c
VS2l_i s2l_a s2l_do 0
VS2l1 s2l_o1 s2l_l1 0
XS2lL1 s2l_l1 term vdd 0 unit_nmirror_c
VS2l2 s2l_o2 s2l_l2 0
XS2lL2 s2l_l2 term vdd 0 unit_nmirror_c
VS2l3 s2l_o3 s2l_l3 0
XS2lL3 s2l_l3 term vdd 0 unit_nmirror_c
VS2l4 s2l_o4 s2l_l4 0
XS2lL4 s2l_l4 term vdd 0 unit_nmirror_c
IS2l_b vdd s2l_ib 5u
XS2l s2l_a s2l_o1 s2l_o2 s2l_o3 s2l_o4 s2l_ib vdd 0 tw12_17_l
IS3l_d vdd s3l_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3l_d s3l_d s3l_do vdd 0 unit_nmirror_c
VS3l_i s3l_a s3l_do 0
VS3l1 s3l_o1 s3l_l1 0
XS3lL1 s3l_l1 term vdd 0 unit_nmirror_c
VS3l2 s3l_o2 s3l_l2 0
XS3lL2 s3l_l2 term vdd 0 unit_nmirror_c
VS3l3 s3l_o3 s3l_l3 0
XS3lL3 s3l_l3 term vdd 0 unit_nmirror_c
VS3l4 s3l_o4 s3l_l4 0
XS3lL4 s3l_l4 term vdd 0 unit_nmirror_c
IS3l_b vdd s3l_ib 5u
XS3l s3l_a s3l_o1 s3l_o2 s3l_o3 s3l_o4 s3l_ib vdd 0 tw12_17_l
IS4l_d vdd s4l_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4l_d s4l_d s4l_do vdd 0 unit_nmirror_c
VS4l_i s4l_a s4l_do 0
VS4l1 s4l_o1 s4l_l1 0
XS4lL1 s4l_l1 term vdd 0 unit_nmirror_c
VS4l2 s4l_o2 s4l_l2 0
XS4lL2 s4l_l2 term vdd 0 unit_nmirror_c
VS4l3 s4l_o3 s4l_l3 0
XS4lL3 s4l_l3 term vdd 0 unit_nmirror_c
VS4l4 s4l_o4 s4l_l4 0
XS4lL4 s4l_l4 term vdd 0 unit_nmirror_c
IS4l_b vdd s4l_ib 5u
XS4l s4l_a s4l_o1 s4l_o2 s4l_o3 s4l_o4 s4l_ib vdd 0 tw12_17_l
* step 10 nA to 100 nA on the pin (signoff form)
IQl ql_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQl1 ql_o1 ql_l1 0
XQlL1 ql_l1 term vdd 0 unit_nmirror_c
VQl2 ql_o2 ql_l2 0
XQlL2 ql_l2 term vdd 0 unit_nmirror_c
VQl3 ql_o3 ql_l3 0
XQlL3 ql_l3 term vdd 0 unit_nmirror_c
VQl4 ql_o4 ql_l4 0
XQlL4 ql_l4 term vdd 0 unit_nmirror_c
IQl_b vdd ql_ib 5u
XQl ql_a ql_o1 ql_o2 ql_o3 ql_o4 ql_ib vdd 0 tw12_17_l

* TWIDDLE (p)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWp vdd wp_d I=1e-8*pow(10,v(ctl))
XWp_d wp_d wp_do vdd 0 unit_nmirror_c
VWp_i wp_a wp_do 0
VWp1 wp_o1 wp_l1 0
XWpL1 wp_l1 term vdd 0 unit_nmirror_c
VWp2 wp_o2 wp_l2 0
XWpL2 wp_l2 term vdd 0 unit_nmirror_c
VWp3 wp_o3 wp_l3 0
XWpL3 wp_l3 term vdd 0 unit_nmirror_c
VWp4 wp_o4 wp_l4 0
XWpL4 wp_l4 term vdd 0 unit_nmirror_c
IWp_b vdd wp_ib 5u
XWp wp_a wp_o1 wp_o2 wp_o3 wp_o4 wp_ib vdd 0 tw12_17_p
* input node at 2.41 uA
IHp hp_a 0 2.41u
VHp1 hp_o1 hp_l1 0
XHpL1 hp_l1 term vdd 0 unit_nmirror_c
VHp2 hp_o2 hp_l2 0
XHpL2 hp_l2 term vdd 0 unit_nmirror_c
VHp3 hp_o3 hp_l3 0
XHpL3 hp_l3 term vdd 0 unit_nmirror_c
VHp4 hp_o4 hp_l4 0
XHpL4 hp_l4 term vdd 0 unit_nmirror_c
IHp_b vdd hp_ib 5u
XHp hp_a hp_o1 hp_o2 hp_o3 hp_o4 hp_ib vdd 0 tw12_17_p
* steps through the unit NMOS mirror
IS1p_d vdd s1p_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1p_d s1p_d s1p_do vdd 0 unit_nmirror_c
VS1p_i s1p_a s1p_do 0
VS1p1 s1p_o1 s1p_l1 0
XS1pL1 s1p_l1 term vdd 0 unit_nmirror_c
VS1p2 s1p_o2 s1p_l2 0
XS1pL2 s1p_l2 term vdd 0 unit_nmirror_c
VS1p3 s1p_o3 s1p_l3 0
XS1pL3 s1p_l3 term vdd 0 unit_nmirror_c
VS1p4 s1p_o4 s1p_l4 0
XS1pL4 s1p_l4 term vdd 0 unit_nmirror_c
IS1p_b vdd s1p_ib 5u
XS1p s1p_a s1p_o1 s1p_o2 s1p_o3 s1p_o4 s1p_ib vdd 0 tw12_17_p
IS2p_d vdd s2p_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2p_d s2p_d s2p_do vdd 0 unit_nmirror_c
VS2p_i s2p_a s2p_do 0
VS2p1 s2p_o1 s2p_l1 0
XS2pL1 s2p_l1 term vdd 0 unit_nmirror_c
VS2p2 s2p_o2 s2p_l2 0
XS2pL2 s2p_l2 term vdd 0 unit_nmirror_c
VS2p3 s2p_o3 s2p_l3 0
XS2pL3 s2p_l3 term vdd 0 unit_nmirror_c
VS2p4 s2p_o4 s2p_l4 0
XS2pL4 s2p_l4 term vdd 0 unit_nmirror_c
IS2p_b vdd s2p_ib 5u
XS2p s2p_a s2p_o1 s2p_o2 s2p_o3 s2p_o4 s2p_ib vdd 0 tw12_17_p
IS3p_d vdd s3p_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3p_d s3p_d s3p_do vdd 0 unit_nmirror_c
VS3p_i s3p_a s3p_do 0
VS3p1 s3p_o1 s3p_l1 0
XS3pL1 s3p_l1 term vdd 0 unit_nmirror_c
VS3p2 s3p_o2 s3p_l2 0
XS3pL2 s3p_l2 term vdd 0 unit_nmirror_c
VS3p3 s3p_o3 s3p_l3 0
XS3pL3 s3p_l3 term vdd 0 unit_nmirror_c
VS3p4 s3p_o4 s3p_l4 0
XS3pL4 s3p_l4 term vdd 0 unit_nmirror_c
IS3p_b vdd s3p_ib 5u
XS3p s3p_a s3p_o1 s3p_o2 s3p_o3 s3p_o4 s3p_ib vdd 0 tw12_17_p
IS4p_d vdd s4p_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4p_d s4p_d s4p_do vdd 0 unit_nmirror_c
VS4p_i s4p_a s4p_do 0
VS4p1 s4p_o1 s4p_l1 0
XS4pL1 s4p_l1 term vdd 0 unit_nmirror_c
VS4p2 s4p_o2 s4p_l2 0
XS4pL2 s4p_l2 term vdd 0 unit_nmirror_c
VS4p3 s4p_o3 s4p_l3 0
XS4pL3 s4p_l3 term vdd 0 unit_nmirror_c
VS4p4 s4p_o4 s4p_l4 0
XS4pL4 s4p_l4 term vdd 0 unit_nmirror_c
IS4p_b vdd s4p_ib 5u
XS4p s4p_a s4p_o1 s4p_o2 s4p_o3 s4p_o4 s4p_ib vdd 0 tw12_17_p
* step 10 nA to 100 nA on the pin (signoff form)
IQp qp_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQp1 qp_o1 qp_l1 0
XQpL1 qp_l1 term vdd 0 unit_nmirror_c
VQp2 qp_o2 qp_l2 0
XQpL2 qp_l2 term vdd 0 unit_nmirror_c
VQp3 qp_o3 qp_l3 0
XQpL3 qp_l3 term vdd 0 unit_nmirror_c
VQp4 qp_o4 qp_l4 0
XQpL4 qp_l4 term vdd 0 unit_nmirror_c
IQp_b vdd qp_ib 5u
XQp qp_a qp_o1 qp_o2 qp_o3 qp_o4 qp_ib vdd 0 tw12_17_p

* TWIDDLE (n)
* weight, input from the unit NMOS mirror, every branch into a unit NMOS mirror
BWn vdd wn_d I=1e-8*pow(10,v(ctl))
XWn_d wn_d wn_do vdd 0 unit_nmirror_c
VWn_i wn_a wn_do 0
VWn1 wn_o1 wn_l1 0
XWnL1 wn_l1 term vdd 0 unit_nmirror_c
VWn2 wn_o2 wn_l2 0
XWnL2 wn_l2 term vdd 0 unit_nmirror_c
VWn3 wn_o3 wn_l3 0
XWnL3 wn_l3 term vdd 0 unit_nmirror_c
VWn4 wn_o4 wn_l4 0
XWnL4 wn_l4 term vdd 0 unit_nmirror_c
IWn_b vdd wn_ib 5u
XWn wn_a wn_o1 wn_o2 wn_o3 wn_o4 wn_ib vdd 0 tw12_17_n
* input node at 2.41 uA
IHn hn_a 0 2.41u
VHn1 hn_o1 hn_l1 0
XHnL1 hn_l1 term vdd 0 unit_nmirror_c
VHn2 hn_o2 hn_l2 0
XHnL2 hn_l2 term vdd 0 unit_nmirror_c
VHn3 hn_o3 hn_l3 0
XHnL3 hn_l3 term vdd 0 unit_nmirror_c
VHn4 hn_o4 hn_l4 0
XHnL4 hn_l4 term vdd 0 unit_nmirror_c
IHn_b vdd hn_ib 5u
XHn hn_a hn_o1 hn_o2 hn_o3 hn_o4 hn_ib vdd 0 tw12_17_n
* steps through the unit NMOS mirror
IS1n_d vdd s1n_d PULSE(10n 100n 1u 10n 10n 1 2)
XS1n_d s1n_d s1n_do vdd 0 unit_nmirror_c
VS1n_i s1n_a s1n_do 0
VS1n1 s1n_o1 s1n_l1 0
XS1nL1 s1n_l1 term vdd 0 unit_nmirror_c
VS1n2 s1n_o2 s1n_l2 0
XS1nL2 s1n_l2 term vdd 0 unit_nmirror_c
VS1n3 s1n_o3 s1n_l3 0
XS1nL3 s1n_l3 term vdd 0 unit_nmirror_c
VS1n4 s1n_o4 s1n_l4 0
XS1nL4 s1n_l4 term vdd 0 unit_nmirror_c
IS1n_b vdd s1n_ib 5u
XS1n s1n_a s1n_o1 s1n_o2 s1n_o3 s1n_o4 s1n_ib vdd 0 tw12_17_n
IS2n_d vdd s2n_d PULSE(100n 1u 1u 10n 10n 1 2)
XS2n_d s2n_d s2n_do vdd 0 unit_nmirror_c
VS2n_i s2n_a s2n_do 0
VS2n1 s2n_o1 s2n_l1 0
XS2nL1 s2n_l1 term vdd 0 unit_nmirror_c
VS2n2 s2n_o2 s2n_l2 0
XS2nL2 s2n_l2 term vdd 0 unit_nmirror_c
VS2n3 s2n_o3 s2n_l3 0
XS2nL3 s2n_l3 term vdd 0 unit_nmirror_c
VS2n4 s2n_o4 s2n_l4 0
XS2nL4 s2n_l4 term vdd 0 unit_nmirror_c
IS2n_b vdd s2n_ib 5u
XS2n s2n_a s2n_o1 s2n_o2 s2n_o3 s2n_o4 s2n_ib vdd 0 tw12_17_n
IS3n_d vdd s3n_d PULSE(900n 1u 1u 10n 10n 1 2)
XS3n_d s3n_d s3n_do vdd 0 unit_nmirror_c
VS3n_i s3n_a s3n_do 0
VS3n1 s3n_o1 s3n_l1 0
XS3nL1 s3n_l1 term vdd 0 unit_nmirror_c
VS3n2 s3n_o2 s3n_l2 0
XS3nL2 s3n_l2 term vdd 0 unit_nmirror_c
VS3n3 s3n_o3 s3n_l3 0
XS3nL3 s3n_l3 term vdd 0 unit_nmirror_c
VS3n4 s3n_o4 s3n_l4 0
XS3nL4 s3n_l4 term vdd 0 unit_nmirror_c
IS3n_b vdd s3n_ib 5u
XS3n s3n_a s3n_o1 s3n_o2 s3n_o3 s3n_o4 s3n_ib vdd 0 tw12_17_n
IS4n_d vdd s4n_d PULSE(1u 100n 1u 10n 10n 1 2)
XS4n_d s4n_d s4n_do vdd 0 unit_nmirror_c
VS4n_i s4n_a s4n_do 0
VS4n1 s4n_o1 s4n_l1 0
XS4nL1 s4n_l1 term vdd 0 unit_nmirror_c
VS4n2 s4n_o2 s4n_l2 0
XS4nL2 s4n_l2 term vdd 0 unit_nmirror_c
VS4n3 s4n_o3 s4n_l3 0
XS4nL3 s4n_l3 term vdd 0 unit_nmirror_c
VS4n4 s4n_o4 s4n_l4 0
XS4nL4 s4n_l4 term vdd 0 unit_nmirror_c
IS4n_b vdd s4n_ib 5u
XS4n s4n_a s4n_o1 s4n_o2 s4n_o3 s4n_o4 s4n_ib vdd 0 tw12_17_n
* step 10 nA to 100 nA on the pin (signoff form)
IQn qn_a 0 PULSE(10n 100n 1u 10n 10n 1 2)
VQn1 qn_o1 qn_l1 0
XQnL1 qn_l1 term vdd 0 unit_nmirror_c
VQn2 qn_o2 qn_l2 0
XQnL2 qn_l2 term vdd 0 unit_nmirror_c
VQn3 qn_o3 qn_l3 0
XQnL3 qn_l3 term vdd 0 unit_nmirror_c
VQn4 qn_o4 qn_l4 0
XQnL4 qn_l4 term vdd 0 unit_nmirror_c
IQn_b vdd qn_ib 5u
XQn qn_a qn_o1 qn_o2 qn_o3 qn_o4 qn_ib vdd 0 tw12_17_n

* OFF CURRENT, ONE UNIT AT VGS = 0, DRAIN AT 0.8 V
XOna od_na 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 m=2
Vona term od_na 0
XOnc1 om_nc 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=4
XOnc3 od_nc 0 om_nc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=20
Vonc term od_nc 0
XOpa od_pa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m=2
Vopa od_pa term 0
XOpc1 om_pc vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=3 m=4
XOpc3 od_pc vdd om_pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.75 m=20
Vopc od_pc term 0
XOta1 om_ta vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3.5 m=1
XOta3 od_ta vdd om_ta vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=1
Vota od_ta term 0
XOts1 om_ts vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 m=1
XOts3 od_ts vdd om_ts vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=1
Vots od_ts term 0
XOtm1 om_tm vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 m=1
XOtm3 od_tm vdd om_tm vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=1
Votm od_tm term 0
