* written by write_decks.py; edit that script, not this file
.include units.spice
Vdd vdd 0 1
Vsw swn 0 0
Bswp swp 0 V=v(vdd)-v(swn)
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-12 itl1=1000 klu

Iq_n_w0p42_l0p15 vdd q_n_w0p42_l0p15 2.41e-06
Xqi_n_w0p42_l0p15 q_n_w0p42_l0p15 q_n_w0p42_l0p15 0 0 u_n_w0p42_l0p15
Xqo_n_w0p42_l0p15 qm_n_w0p42_l0p15 q_n_w0p42_l0p15 0 0 u_n_w0p42_l0p15
XQc_n_w0p42_l0p15 qo_n_w0p42_l0p15 qg_n_w0p42_l0p15 qm_n_w0p42_l0p15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15 qg_n_w0p42_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15)-v(qm_n_w0p42_l0p15))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15 swn qo_n_w0p42_l0p15 0
Iq_n_w0p42_l0p5 vdd q_n_w0p42_l0p5 2.41e-06
Xqi_n_w0p42_l0p5 q_n_w0p42_l0p5 q_n_w0p42_l0p5 0 0 u_n_w0p42_l0p5
Xqo_n_w0p42_l0p5 qm_n_w0p42_l0p5 q_n_w0p42_l0p5 0 0 u_n_w0p42_l0p5
XQc_n_w0p42_l0p5 qo_n_w0p42_l0p5 qg_n_w0p42_l0p5 qm_n_w0p42_l0p5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p5 qg_n_w0p42_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p5)-v(qm_n_w0p42_l0p5))/(0.5*v(vdd))))
Vq_n_w0p42_l0p5 swn qo_n_w0p42_l0p5 0
Iq_n_w0p42_l1 vdd q_n_w0p42_l1 2.41e-06
Xqi_n_w0p42_l1 q_n_w0p42_l1 q_n_w0p42_l1 0 0 u_n_w0p42_l1
Xqo_n_w0p42_l1 qm_n_w0p42_l1 q_n_w0p42_l1 0 0 u_n_w0p42_l1
XQc_n_w0p42_l1 qo_n_w0p42_l1 qg_n_w0p42_l1 qm_n_w0p42_l1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l1 qg_n_w0p42_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l1)-v(qm_n_w0p42_l1))/(0.5*v(vdd))))
Vq_n_w0p42_l1 swn qo_n_w0p42_l1 0
Iq_n_w0p42_l2 vdd q_n_w0p42_l2 2.41e-06
Xqi_n_w0p42_l2 q_n_w0p42_l2 q_n_w0p42_l2 0 0 u_n_w0p42_l2
Xqo_n_w0p42_l2 qm_n_w0p42_l2 q_n_w0p42_l2 0 0 u_n_w0p42_l2
XQc_n_w0p42_l2 qo_n_w0p42_l2 qg_n_w0p42_l2 qm_n_w0p42_l2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l2 qg_n_w0p42_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l2)-v(qm_n_w0p42_l2))/(0.5*v(vdd))))
Vq_n_w0p42_l2 swn qo_n_w0p42_l2 0
Iq_n_w0p42_l4 vdd q_n_w0p42_l4 2.41e-06
Xqi_n_w0p42_l4 q_n_w0p42_l4 q_n_w0p42_l4 0 0 u_n_w0p42_l4
Xqo_n_w0p42_l4 qm_n_w0p42_l4 q_n_w0p42_l4 0 0 u_n_w0p42_l4
XQc_n_w0p42_l4 qo_n_w0p42_l4 qg_n_w0p42_l4 qm_n_w0p42_l4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l4 qg_n_w0p42_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l4)-v(qm_n_w0p42_l4))/(0.5*v(vdd))))
Vq_n_w0p42_l4 swn qo_n_w0p42_l4 0
Iq_n_w0p42_l8 vdd q_n_w0p42_l8 2.41e-06
Xqi_n_w0p42_l8 q_n_w0p42_l8 q_n_w0p42_l8 0 0 u_n_w0p42_l8
Xqo_n_w0p42_l8 qm_n_w0p42_l8 q_n_w0p42_l8 0 0 u_n_w0p42_l8
XQc_n_w0p42_l8 qo_n_w0p42_l8 qg_n_w0p42_l8 qm_n_w0p42_l8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l8 qg_n_w0p42_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l8)-v(qm_n_w0p42_l8))/(0.5*v(vdd))))
Vq_n_w0p42_l8 swn qo_n_w0p42_l8 0
Iq_n_w0p42_l15 vdd q_n_w0p42_l15 2.41e-06
Xqi_n_w0p42_l15 q_n_w0p42_l15 q_n_w0p42_l15 0 0 u_n_w0p42_l15
Xqo_n_w0p42_l15 qm_n_w0p42_l15 q_n_w0p42_l15 0 0 u_n_w0p42_l15
XQc_n_w0p42_l15 qo_n_w0p42_l15 qg_n_w0p42_l15 qm_n_w0p42_l15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l15 qg_n_w0p42_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l15)-v(qm_n_w0p42_l15))/(0.5*v(vdd))))
Vq_n_w0p42_l15 swn qo_n_w0p42_l15 0
Iq_n_w1_l0p15 vdd q_n_w1_l0p15 2.41e-06
Xqi_n_w1_l0p15 q_n_w1_l0p15 q_n_w1_l0p15 0 0 u_n_w1_l0p15
Xqo_n_w1_l0p15 qm_n_w1_l0p15 q_n_w1_l0p15 0 0 u_n_w1_l0p15
XQc_n_w1_l0p15 qo_n_w1_l0p15 qg_n_w1_l0p15 qm_n_w1_l0p15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l0p15 qg_n_w1_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l0p15)-v(qm_n_w1_l0p15))/(0.5*v(vdd))))
Vq_n_w1_l0p15 swn qo_n_w1_l0p15 0
Iq_n_w1_l0p5 vdd q_n_w1_l0p5 2.41e-06
Xqi_n_w1_l0p5 q_n_w1_l0p5 q_n_w1_l0p5 0 0 u_n_w1_l0p5
Xqo_n_w1_l0p5 qm_n_w1_l0p5 q_n_w1_l0p5 0 0 u_n_w1_l0p5
XQc_n_w1_l0p5 qo_n_w1_l0p5 qg_n_w1_l0p5 qm_n_w1_l0p5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l0p5 qg_n_w1_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l0p5)-v(qm_n_w1_l0p5))/(0.5*v(vdd))))
Vq_n_w1_l0p5 swn qo_n_w1_l0p5 0
Iq_n_w1_l1 vdd q_n_w1_l1 2.41e-06
Xqi_n_w1_l1 q_n_w1_l1 q_n_w1_l1 0 0 u_n_w1_l1
Xqo_n_w1_l1 qm_n_w1_l1 q_n_w1_l1 0 0 u_n_w1_l1
XQc_n_w1_l1 qo_n_w1_l1 qg_n_w1_l1 qm_n_w1_l1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l1 qg_n_w1_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l1)-v(qm_n_w1_l1))/(0.5*v(vdd))))
Vq_n_w1_l1 swn qo_n_w1_l1 0
Iq_n_w1_l2 vdd q_n_w1_l2 2.41e-06
Xqi_n_w1_l2 q_n_w1_l2 q_n_w1_l2 0 0 u_n_w1_l2
Xqo_n_w1_l2 qm_n_w1_l2 q_n_w1_l2 0 0 u_n_w1_l2
XQc_n_w1_l2 qo_n_w1_l2 qg_n_w1_l2 qm_n_w1_l2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l2 qg_n_w1_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l2)-v(qm_n_w1_l2))/(0.5*v(vdd))))
Vq_n_w1_l2 swn qo_n_w1_l2 0
Iq_n_w1_l4 vdd q_n_w1_l4 2.41e-06
Xqi_n_w1_l4 q_n_w1_l4 q_n_w1_l4 0 0 u_n_w1_l4
Xqo_n_w1_l4 qm_n_w1_l4 q_n_w1_l4 0 0 u_n_w1_l4
XQc_n_w1_l4 qo_n_w1_l4 qg_n_w1_l4 qm_n_w1_l4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l4 qg_n_w1_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l4)-v(qm_n_w1_l4))/(0.5*v(vdd))))
Vq_n_w1_l4 swn qo_n_w1_l4 0
Iq_n_w1_l8 vdd q_n_w1_l8 2.41e-06
Xqi_n_w1_l8 q_n_w1_l8 q_n_w1_l8 0 0 u_n_w1_l8
Xqo_n_w1_l8 qm_n_w1_l8 q_n_w1_l8 0 0 u_n_w1_l8
XQc_n_w1_l8 qo_n_w1_l8 qg_n_w1_l8 qm_n_w1_l8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l8 qg_n_w1_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l8)-v(qm_n_w1_l8))/(0.5*v(vdd))))
Vq_n_w1_l8 swn qo_n_w1_l8 0
Iq_n_w1_l15 vdd q_n_w1_l15 2.41e-06
Xqi_n_w1_l15 q_n_w1_l15 q_n_w1_l15 0 0 u_n_w1_l15
Xqo_n_w1_l15 qm_n_w1_l15 q_n_w1_l15 0 0 u_n_w1_l15
XQc_n_w1_l15 qo_n_w1_l15 qg_n_w1_l15 qm_n_w1_l15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w1_l15 qg_n_w1_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w1_l15)-v(qm_n_w1_l15))/(0.5*v(vdd))))
Vq_n_w1_l15 swn qo_n_w1_l15 0
Iq_n_w4_l0p15 vdd q_n_w4_l0p15 2.41e-06
Xqi_n_w4_l0p15 q_n_w4_l0p15 q_n_w4_l0p15 0 0 u_n_w4_l0p15
Xqo_n_w4_l0p15 qm_n_w4_l0p15 q_n_w4_l0p15 0 0 u_n_w4_l0p15
XQc_n_w4_l0p15 qo_n_w4_l0p15 qg_n_w4_l0p15 qm_n_w4_l0p15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l0p15 qg_n_w4_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l0p15)-v(qm_n_w4_l0p15))/(0.5*v(vdd))))
Vq_n_w4_l0p15 swn qo_n_w4_l0p15 0
Iq_n_w4_l0p5 vdd q_n_w4_l0p5 2.41e-06
Xqi_n_w4_l0p5 q_n_w4_l0p5 q_n_w4_l0p5 0 0 u_n_w4_l0p5
Xqo_n_w4_l0p5 qm_n_w4_l0p5 q_n_w4_l0p5 0 0 u_n_w4_l0p5
XQc_n_w4_l0p5 qo_n_w4_l0p5 qg_n_w4_l0p5 qm_n_w4_l0p5 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l0p5 qg_n_w4_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l0p5)-v(qm_n_w4_l0p5))/(0.5*v(vdd))))
Vq_n_w4_l0p5 swn qo_n_w4_l0p5 0
Iq_n_w4_l1 vdd q_n_w4_l1 2.41e-06
Xqi_n_w4_l1 q_n_w4_l1 q_n_w4_l1 0 0 u_n_w4_l1
Xqo_n_w4_l1 qm_n_w4_l1 q_n_w4_l1 0 0 u_n_w4_l1
XQc_n_w4_l1 qo_n_w4_l1 qg_n_w4_l1 qm_n_w4_l1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l1 qg_n_w4_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l1)-v(qm_n_w4_l1))/(0.5*v(vdd))))
Vq_n_w4_l1 swn qo_n_w4_l1 0
Iq_n_w4_l2 vdd q_n_w4_l2 2.41e-06
Xqi_n_w4_l2 q_n_w4_l2 q_n_w4_l2 0 0 u_n_w4_l2
Xqo_n_w4_l2 qm_n_w4_l2 q_n_w4_l2 0 0 u_n_w4_l2
XQc_n_w4_l2 qo_n_w4_l2 qg_n_w4_l2 qm_n_w4_l2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l2 qg_n_w4_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l2)-v(qm_n_w4_l2))/(0.5*v(vdd))))
Vq_n_w4_l2 swn qo_n_w4_l2 0
Iq_n_w4_l4 vdd q_n_w4_l4 2.41e-06
Xqi_n_w4_l4 q_n_w4_l4 q_n_w4_l4 0 0 u_n_w4_l4
Xqo_n_w4_l4 qm_n_w4_l4 q_n_w4_l4 0 0 u_n_w4_l4
XQc_n_w4_l4 qo_n_w4_l4 qg_n_w4_l4 qm_n_w4_l4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l4 qg_n_w4_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l4)-v(qm_n_w4_l4))/(0.5*v(vdd))))
Vq_n_w4_l4 swn qo_n_w4_l4 0
Iq_n_w4_l8 vdd q_n_w4_l8 2.41e-06
Xqi_n_w4_l8 q_n_w4_l8 q_n_w4_l8 0 0 u_n_w4_l8
Xqo_n_w4_l8 qm_n_w4_l8 q_n_w4_l8 0 0 u_n_w4_l8
XQc_n_w4_l8 qo_n_w4_l8 qg_n_w4_l8 qm_n_w4_l8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l8 qg_n_w4_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l8)-v(qm_n_w4_l8))/(0.5*v(vdd))))
Vq_n_w4_l8 swn qo_n_w4_l8 0
Iq_n_w4_l15 vdd q_n_w4_l15 2.41e-06
Xqi_n_w4_l15 q_n_w4_l15 q_n_w4_l15 0 0 u_n_w4_l15
Xqo_n_w4_l15 qm_n_w4_l15 q_n_w4_l15 0 0 u_n_w4_l15
XQc_n_w4_l15 qo_n_w4_l15 qg_n_w4_l15 qm_n_w4_l15 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w4_l15 qg_n_w4_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w4_l15)-v(qm_n_w4_l15))/(0.5*v(vdd))))
Vq_n_w4_l15 swn qo_n_w4_l15 0
Iq_n_w0p42_l0p15_k2 vdd q_n_w0p42_l0p15_k2 2.41e-06
Xqi_n_w0p42_l0p15_k2 q_n_w0p42_l0p15_k2 q_n_w0p42_l0p15_k2 0 0 u_n_w0p42_l0p15_k2
Xqo_n_w0p42_l0p15_k2 qm_n_w0p42_l0p15_k2 q_n_w0p42_l0p15_k2 0 0 u_n_w0p42_l0p15_k2
XQc_n_w0p42_l0p15_k2 qo_n_w0p42_l0p15_k2 qg_n_w0p42_l0p15_k2 qm_n_w0p42_l0p15_k2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15_k2 qg_n_w0p42_l0p15_k2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15_k2)-v(qm_n_w0p42_l0p15_k2))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15_k2 swn qo_n_w0p42_l0p15_k2 0
Iq_n_w0p42_l0p15_k4 vdd q_n_w0p42_l0p15_k4 2.41e-06
Xqi_n_w0p42_l0p15_k4 q_n_w0p42_l0p15_k4 q_n_w0p42_l0p15_k4 0 0 u_n_w0p42_l0p15_k4
Xqo_n_w0p42_l0p15_k4 qm_n_w0p42_l0p15_k4 q_n_w0p42_l0p15_k4 0 0 u_n_w0p42_l0p15_k4
XQc_n_w0p42_l0p15_k4 qo_n_w0p42_l0p15_k4 qg_n_w0p42_l0p15_k4 qm_n_w0p42_l0p15_k4 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15_k4 qg_n_w0p42_l0p15_k4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15_k4)-v(qm_n_w0p42_l0p15_k4))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15_k4 swn qo_n_w0p42_l0p15_k4 0
Iq_n_w0p42_l0p15_k8 vdd q_n_w0p42_l0p15_k8 2.41e-06
Xqi_n_w0p42_l0p15_k8 q_n_w0p42_l0p15_k8 q_n_w0p42_l0p15_k8 0 0 u_n_w0p42_l0p15_k8
Xqo_n_w0p42_l0p15_k8 qm_n_w0p42_l0p15_k8 q_n_w0p42_l0p15_k8 0 0 u_n_w0p42_l0p15_k8
XQc_n_w0p42_l0p15_k8 qo_n_w0p42_l0p15_k8 qg_n_w0p42_l0p15_k8 qm_n_w0p42_l0p15_k8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15_k8 qg_n_w0p42_l0p15_k8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15_k8)-v(qm_n_w0p42_l0p15_k8))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15_k8 swn qo_n_w0p42_l0p15_k8 0
Iq_n_w0p42_l0p15_k16 vdd q_n_w0p42_l0p15_k16 2.41e-06
Xqi_n_w0p42_l0p15_k16 q_n_w0p42_l0p15_k16 q_n_w0p42_l0p15_k16 0 0 u_n_w0p42_l0p15_k16
Xqo_n_w0p42_l0p15_k16 qm_n_w0p42_l0p15_k16 q_n_w0p42_l0p15_k16 0 0 u_n_w0p42_l0p15_k16
XQc_n_w0p42_l0p15_k16 qo_n_w0p42_l0p15_k16 qg_n_w0p42_l0p15_k16 qm_n_w0p42_l0p15_k16 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15_k16 qg_n_w0p42_l0p15_k16 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15_k16)-v(qm_n_w0p42_l0p15_k16))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15_k16 swn qo_n_w0p42_l0p15_k16 0
Iq_n_w0p42_l0p15_k32 vdd q_n_w0p42_l0p15_k32 2.41e-06
Xqi_n_w0p42_l0p15_k32 q_n_w0p42_l0p15_k32 q_n_w0p42_l0p15_k32 0 0 u_n_w0p42_l0p15_k32
Xqo_n_w0p42_l0p15_k32 qm_n_w0p42_l0p15_k32 q_n_w0p42_l0p15_k32 0 0 u_n_w0p42_l0p15_k32
XQc_n_w0p42_l0p15_k32 qo_n_w0p42_l0p15_k32 qg_n_w0p42_l0p15_k32 qm_n_w0p42_l0p15_k32 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_w0p42_l0p15_k32 qg_n_w0p42_l0p15_k32 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_w0p42_l0p15_k32)-v(qm_n_w0p42_l0p15_k32))/(0.5*v(vdd))))
Vq_n_w0p42_l0p15_k32 swn qo_n_w0p42_l0p15_k32 0
Iq_n_drawn vdd q_n_drawn 2.41e-06
Xqi_n_drawn q_n_drawn q_n_drawn 0 0 u_n_drawn
Xqo_n_drawn qm_n_drawn q_n_drawn 0 0 u_n_drawn
XQc_n_drawn qo_n_drawn qg_n_drawn qm_n_drawn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_n_drawn qg_n_drawn 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_n_drawn)-v(qm_n_drawn))/(0.5*v(vdd))))
Vq_n_drawn swn qo_n_drawn 0
Iq_p_w0p42_l0p15 q_p_w0p42_l0p15 0 2.41e-06
Xqi_p_w0p42_l0p15 q_p_w0p42_l0p15 q_p_w0p42_l0p15 vdd vdd u_p_w0p42_l0p15
Xqo_p_w0p42_l0p15 qm_p_w0p42_l0p15 q_p_w0p42_l0p15 vdd vdd u_p_w0p42_l0p15
XQc_p_w0p42_l0p15 qo_p_w0p42_l0p15 qg_p_w0p42_l0p15 qm_p_w0p42_l0p15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15 qg_p_w0p42_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15)-v(qm_p_w0p42_l0p15))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15 qo_p_w0p42_l0p15 swp 0
Iq_p_w0p42_l0p5 q_p_w0p42_l0p5 0 2.41e-06
Xqi_p_w0p42_l0p5 q_p_w0p42_l0p5 q_p_w0p42_l0p5 vdd vdd u_p_w0p42_l0p5
Xqo_p_w0p42_l0p5 qm_p_w0p42_l0p5 q_p_w0p42_l0p5 vdd vdd u_p_w0p42_l0p5
XQc_p_w0p42_l0p5 qo_p_w0p42_l0p5 qg_p_w0p42_l0p5 qm_p_w0p42_l0p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p5 qg_p_w0p42_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p5)-v(qm_p_w0p42_l0p5))/(0.5*v(vdd))))
Vq_p_w0p42_l0p5 qo_p_w0p42_l0p5 swp 0
Iq_p_w0p42_l1 q_p_w0p42_l1 0 2.41e-06
Xqi_p_w0p42_l1 q_p_w0p42_l1 q_p_w0p42_l1 vdd vdd u_p_w0p42_l1
Xqo_p_w0p42_l1 qm_p_w0p42_l1 q_p_w0p42_l1 vdd vdd u_p_w0p42_l1
XQc_p_w0p42_l1 qo_p_w0p42_l1 qg_p_w0p42_l1 qm_p_w0p42_l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l1 qg_p_w0p42_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l1)-v(qm_p_w0p42_l1))/(0.5*v(vdd))))
Vq_p_w0p42_l1 qo_p_w0p42_l1 swp 0
Iq_p_w0p42_l2 q_p_w0p42_l2 0 2.41e-06
Xqi_p_w0p42_l2 q_p_w0p42_l2 q_p_w0p42_l2 vdd vdd u_p_w0p42_l2
Xqo_p_w0p42_l2 qm_p_w0p42_l2 q_p_w0p42_l2 vdd vdd u_p_w0p42_l2
XQc_p_w0p42_l2 qo_p_w0p42_l2 qg_p_w0p42_l2 qm_p_w0p42_l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l2 qg_p_w0p42_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l2)-v(qm_p_w0p42_l2))/(0.5*v(vdd))))
Vq_p_w0p42_l2 qo_p_w0p42_l2 swp 0
Iq_p_w0p42_l4 q_p_w0p42_l4 0 2.41e-06
Xqi_p_w0p42_l4 q_p_w0p42_l4 q_p_w0p42_l4 vdd vdd u_p_w0p42_l4
Xqo_p_w0p42_l4 qm_p_w0p42_l4 q_p_w0p42_l4 vdd vdd u_p_w0p42_l4
XQc_p_w0p42_l4 qo_p_w0p42_l4 qg_p_w0p42_l4 qm_p_w0p42_l4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l4 qg_p_w0p42_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l4)-v(qm_p_w0p42_l4))/(0.5*v(vdd))))
Vq_p_w0p42_l4 qo_p_w0p42_l4 swp 0
Iq_p_w0p42_l8 q_p_w0p42_l8 0 2.41e-06
Xqi_p_w0p42_l8 q_p_w0p42_l8 q_p_w0p42_l8 vdd vdd u_p_w0p42_l8
Xqo_p_w0p42_l8 qm_p_w0p42_l8 q_p_w0p42_l8 vdd vdd u_p_w0p42_l8
XQc_p_w0p42_l8 qo_p_w0p42_l8 qg_p_w0p42_l8 qm_p_w0p42_l8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l8 qg_p_w0p42_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l8)-v(qm_p_w0p42_l8))/(0.5*v(vdd))))
Vq_p_w0p42_l8 qo_p_w0p42_l8 swp 0
Iq_p_w0p42_l15 q_p_w0p42_l15 0 2.41e-06
Xqi_p_w0p42_l15 q_p_w0p42_l15 q_p_w0p42_l15 vdd vdd u_p_w0p42_l15
Xqo_p_w0p42_l15 qm_p_w0p42_l15 q_p_w0p42_l15 vdd vdd u_p_w0p42_l15
XQc_p_w0p42_l15 qo_p_w0p42_l15 qg_p_w0p42_l15 qm_p_w0p42_l15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l15 qg_p_w0p42_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l15)-v(qm_p_w0p42_l15))/(0.5*v(vdd))))
Vq_p_w0p42_l15 qo_p_w0p42_l15 swp 0
Iq_p_w1_l0p15 q_p_w1_l0p15 0 2.41e-06
Xqi_p_w1_l0p15 q_p_w1_l0p15 q_p_w1_l0p15 vdd vdd u_p_w1_l0p15
Xqo_p_w1_l0p15 qm_p_w1_l0p15 q_p_w1_l0p15 vdd vdd u_p_w1_l0p15
XQc_p_w1_l0p15 qo_p_w1_l0p15 qg_p_w1_l0p15 qm_p_w1_l0p15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l0p15 qg_p_w1_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l0p15)-v(qm_p_w1_l0p15))/(0.5*v(vdd))))
Vq_p_w1_l0p15 qo_p_w1_l0p15 swp 0
Iq_p_w1_l0p5 q_p_w1_l0p5 0 2.41e-06
Xqi_p_w1_l0p5 q_p_w1_l0p5 q_p_w1_l0p5 vdd vdd u_p_w1_l0p5
Xqo_p_w1_l0p5 qm_p_w1_l0p5 q_p_w1_l0p5 vdd vdd u_p_w1_l0p5
XQc_p_w1_l0p5 qo_p_w1_l0p5 qg_p_w1_l0p5 qm_p_w1_l0p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l0p5 qg_p_w1_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l0p5)-v(qm_p_w1_l0p5))/(0.5*v(vdd))))
Vq_p_w1_l0p5 qo_p_w1_l0p5 swp 0
Iq_p_w1_l1 q_p_w1_l1 0 2.41e-06
Xqi_p_w1_l1 q_p_w1_l1 q_p_w1_l1 vdd vdd u_p_w1_l1
Xqo_p_w1_l1 qm_p_w1_l1 q_p_w1_l1 vdd vdd u_p_w1_l1
XQc_p_w1_l1 qo_p_w1_l1 qg_p_w1_l1 qm_p_w1_l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l1 qg_p_w1_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l1)-v(qm_p_w1_l1))/(0.5*v(vdd))))
Vq_p_w1_l1 qo_p_w1_l1 swp 0
Iq_p_w1_l2 q_p_w1_l2 0 2.41e-06
Xqi_p_w1_l2 q_p_w1_l2 q_p_w1_l2 vdd vdd u_p_w1_l2
Xqo_p_w1_l2 qm_p_w1_l2 q_p_w1_l2 vdd vdd u_p_w1_l2
XQc_p_w1_l2 qo_p_w1_l2 qg_p_w1_l2 qm_p_w1_l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l2 qg_p_w1_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l2)-v(qm_p_w1_l2))/(0.5*v(vdd))))
Vq_p_w1_l2 qo_p_w1_l2 swp 0
Iq_p_w1_l4 q_p_w1_l4 0 2.41e-06
Xqi_p_w1_l4 q_p_w1_l4 q_p_w1_l4 vdd vdd u_p_w1_l4
Xqo_p_w1_l4 qm_p_w1_l4 q_p_w1_l4 vdd vdd u_p_w1_l4
XQc_p_w1_l4 qo_p_w1_l4 qg_p_w1_l4 qm_p_w1_l4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l4 qg_p_w1_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l4)-v(qm_p_w1_l4))/(0.5*v(vdd))))
Vq_p_w1_l4 qo_p_w1_l4 swp 0
Iq_p_w1_l8 q_p_w1_l8 0 2.41e-06
Xqi_p_w1_l8 q_p_w1_l8 q_p_w1_l8 vdd vdd u_p_w1_l8
Xqo_p_w1_l8 qm_p_w1_l8 q_p_w1_l8 vdd vdd u_p_w1_l8
XQc_p_w1_l8 qo_p_w1_l8 qg_p_w1_l8 qm_p_w1_l8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l8 qg_p_w1_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l8)-v(qm_p_w1_l8))/(0.5*v(vdd))))
Vq_p_w1_l8 qo_p_w1_l8 swp 0
Iq_p_w1_l15 q_p_w1_l15 0 2.41e-06
Xqi_p_w1_l15 q_p_w1_l15 q_p_w1_l15 vdd vdd u_p_w1_l15
Xqo_p_w1_l15 qm_p_w1_l15 q_p_w1_l15 vdd vdd u_p_w1_l15
XQc_p_w1_l15 qo_p_w1_l15 qg_p_w1_l15 qm_p_w1_l15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w1_l15 qg_p_w1_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w1_l15)-v(qm_p_w1_l15))/(0.5*v(vdd))))
Vq_p_w1_l15 qo_p_w1_l15 swp 0
Iq_p_w4_l0p15 q_p_w4_l0p15 0 2.41e-06
Xqi_p_w4_l0p15 q_p_w4_l0p15 q_p_w4_l0p15 vdd vdd u_p_w4_l0p15
Xqo_p_w4_l0p15 qm_p_w4_l0p15 q_p_w4_l0p15 vdd vdd u_p_w4_l0p15
XQc_p_w4_l0p15 qo_p_w4_l0p15 qg_p_w4_l0p15 qm_p_w4_l0p15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l0p15 qg_p_w4_l0p15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l0p15)-v(qm_p_w4_l0p15))/(0.5*v(vdd))))
Vq_p_w4_l0p15 qo_p_w4_l0p15 swp 0
Iq_p_w4_l0p5 q_p_w4_l0p5 0 2.41e-06
Xqi_p_w4_l0p5 q_p_w4_l0p5 q_p_w4_l0p5 vdd vdd u_p_w4_l0p5
Xqo_p_w4_l0p5 qm_p_w4_l0p5 q_p_w4_l0p5 vdd vdd u_p_w4_l0p5
XQc_p_w4_l0p5 qo_p_w4_l0p5 qg_p_w4_l0p5 qm_p_w4_l0p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l0p5 qg_p_w4_l0p5 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l0p5)-v(qm_p_w4_l0p5))/(0.5*v(vdd))))
Vq_p_w4_l0p5 qo_p_w4_l0p5 swp 0
Iq_p_w4_l1 q_p_w4_l1 0 2.41e-06
Xqi_p_w4_l1 q_p_w4_l1 q_p_w4_l1 vdd vdd u_p_w4_l1
Xqo_p_w4_l1 qm_p_w4_l1 q_p_w4_l1 vdd vdd u_p_w4_l1
XQc_p_w4_l1 qo_p_w4_l1 qg_p_w4_l1 qm_p_w4_l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l1 qg_p_w4_l1 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l1)-v(qm_p_w4_l1))/(0.5*v(vdd))))
Vq_p_w4_l1 qo_p_w4_l1 swp 0
Iq_p_w4_l2 q_p_w4_l2 0 2.41e-06
Xqi_p_w4_l2 q_p_w4_l2 q_p_w4_l2 vdd vdd u_p_w4_l2
Xqo_p_w4_l2 qm_p_w4_l2 q_p_w4_l2 vdd vdd u_p_w4_l2
XQc_p_w4_l2 qo_p_w4_l2 qg_p_w4_l2 qm_p_w4_l2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l2 qg_p_w4_l2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l2)-v(qm_p_w4_l2))/(0.5*v(vdd))))
Vq_p_w4_l2 qo_p_w4_l2 swp 0
Iq_p_w4_l4 q_p_w4_l4 0 2.41e-06
Xqi_p_w4_l4 q_p_w4_l4 q_p_w4_l4 vdd vdd u_p_w4_l4
Xqo_p_w4_l4 qm_p_w4_l4 q_p_w4_l4 vdd vdd u_p_w4_l4
XQc_p_w4_l4 qo_p_w4_l4 qg_p_w4_l4 qm_p_w4_l4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l4 qg_p_w4_l4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l4)-v(qm_p_w4_l4))/(0.5*v(vdd))))
Vq_p_w4_l4 qo_p_w4_l4 swp 0
Iq_p_w4_l8 q_p_w4_l8 0 2.41e-06
Xqi_p_w4_l8 q_p_w4_l8 q_p_w4_l8 vdd vdd u_p_w4_l8
Xqo_p_w4_l8 qm_p_w4_l8 q_p_w4_l8 vdd vdd u_p_w4_l8
XQc_p_w4_l8 qo_p_w4_l8 qg_p_w4_l8 qm_p_w4_l8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l8 qg_p_w4_l8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l8)-v(qm_p_w4_l8))/(0.5*v(vdd))))
Vq_p_w4_l8 qo_p_w4_l8 swp 0
Iq_p_w4_l15 q_p_w4_l15 0 2.41e-06
Xqi_p_w4_l15 q_p_w4_l15 q_p_w4_l15 vdd vdd u_p_w4_l15
Xqo_p_w4_l15 qm_p_w4_l15 q_p_w4_l15 vdd vdd u_p_w4_l15
XQc_p_w4_l15 qo_p_w4_l15 qg_p_w4_l15 qm_p_w4_l15 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w4_l15 qg_p_w4_l15 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w4_l15)-v(qm_p_w4_l15))/(0.5*v(vdd))))
Vq_p_w4_l15 qo_p_w4_l15 swp 0
Iq_p_w0p42_l0p15_k2 q_p_w0p42_l0p15_k2 0 2.41e-06
Xqi_p_w0p42_l0p15_k2 q_p_w0p42_l0p15_k2 q_p_w0p42_l0p15_k2 vdd vdd u_p_w0p42_l0p15_k2
Xqo_p_w0p42_l0p15_k2 qm_p_w0p42_l0p15_k2 q_p_w0p42_l0p15_k2 vdd vdd u_p_w0p42_l0p15_k2
XQc_p_w0p42_l0p15_k2 qo_p_w0p42_l0p15_k2 qg_p_w0p42_l0p15_k2 qm_p_w0p42_l0p15_k2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15_k2 qg_p_w0p42_l0p15_k2 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15_k2)-v(qm_p_w0p42_l0p15_k2))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15_k2 qo_p_w0p42_l0p15_k2 swp 0
Iq_p_w0p42_l0p15_k4 q_p_w0p42_l0p15_k4 0 2.41e-06
Xqi_p_w0p42_l0p15_k4 q_p_w0p42_l0p15_k4 q_p_w0p42_l0p15_k4 vdd vdd u_p_w0p42_l0p15_k4
Xqo_p_w0p42_l0p15_k4 qm_p_w0p42_l0p15_k4 q_p_w0p42_l0p15_k4 vdd vdd u_p_w0p42_l0p15_k4
XQc_p_w0p42_l0p15_k4 qo_p_w0p42_l0p15_k4 qg_p_w0p42_l0p15_k4 qm_p_w0p42_l0p15_k4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15_k4 qg_p_w0p42_l0p15_k4 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15_k4)-v(qm_p_w0p42_l0p15_k4))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15_k4 qo_p_w0p42_l0p15_k4 swp 0
Iq_p_w0p42_l0p15_k8 q_p_w0p42_l0p15_k8 0 2.41e-06
Xqi_p_w0p42_l0p15_k8 q_p_w0p42_l0p15_k8 q_p_w0p42_l0p15_k8 vdd vdd u_p_w0p42_l0p15_k8
Xqo_p_w0p42_l0p15_k8 qm_p_w0p42_l0p15_k8 q_p_w0p42_l0p15_k8 vdd vdd u_p_w0p42_l0p15_k8
XQc_p_w0p42_l0p15_k8 qo_p_w0p42_l0p15_k8 qg_p_w0p42_l0p15_k8 qm_p_w0p42_l0p15_k8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15_k8 qg_p_w0p42_l0p15_k8 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15_k8)-v(qm_p_w0p42_l0p15_k8))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15_k8 qo_p_w0p42_l0p15_k8 swp 0
Iq_p_w0p42_l0p15_k16 q_p_w0p42_l0p15_k16 0 2.41e-06
Xqi_p_w0p42_l0p15_k16 q_p_w0p42_l0p15_k16 q_p_w0p42_l0p15_k16 vdd vdd u_p_w0p42_l0p15_k16
Xqo_p_w0p42_l0p15_k16 qm_p_w0p42_l0p15_k16 q_p_w0p42_l0p15_k16 vdd vdd u_p_w0p42_l0p15_k16
XQc_p_w0p42_l0p15_k16 qo_p_w0p42_l0p15_k16 qg_p_w0p42_l0p15_k16 qm_p_w0p42_l0p15_k16 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15_k16 qg_p_w0p42_l0p15_k16 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15_k16)-v(qm_p_w0p42_l0p15_k16))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15_k16 qo_p_w0p42_l0p15_k16 swp 0
Iq_p_w0p42_l0p15_k32 q_p_w0p42_l0p15_k32 0 2.41e-06
Xqi_p_w0p42_l0p15_k32 q_p_w0p42_l0p15_k32 q_p_w0p42_l0p15_k32 vdd vdd u_p_w0p42_l0p15_k32
Xqo_p_w0p42_l0p15_k32 qm_p_w0p42_l0p15_k32 q_p_w0p42_l0p15_k32 vdd vdd u_p_w0p42_l0p15_k32
XQc_p_w0p42_l0p15_k32 qo_p_w0p42_l0p15_k32 qg_p_w0p42_l0p15_k32 qm_p_w0p42_l0p15_k32 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_w0p42_l0p15_k32 qg_p_w0p42_l0p15_k32 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_w0p42_l0p15_k32)-v(qm_p_w0p42_l0p15_k32))/(0.5*v(vdd))))
Vq_p_w0p42_l0p15_k32 qo_p_w0p42_l0p15_k32 swp 0
Iq_p_drawn q_p_drawn 0 2.41e-06
Xqi_p_drawn q_p_drawn q_p_drawn vdd vdd u_p_drawn
Xqo_p_drawn qm_p_drawn q_p_drawn vdd vdd u_p_drawn
XQc_p_drawn qo_p_drawn qg_p_drawn qm_p_drawn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 ad=0.56 as=0.56 pd=4.28 ps=4.28
Bq_p_drawn qg_p_drawn 0 V=0.5*v(vdd)*(1+tanh(1000*(v(q_p_drawn)-v(qm_p_drawn))/(0.5*v(vdd))))
Vq_p_drawn qo_p_drawn swp 0
