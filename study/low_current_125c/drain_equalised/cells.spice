* written by make_cells.py; edit the sizes there, not this file

* NMOS MIRROR
.subckt lc_nmirror in out ibias VDD VSS
* mirror
XMI10 in in i1_1 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI11 i1_1 in i1_2 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI12 i1_2 in i1_3 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI13 i1_3 in i1_4 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI14 i1_4 in i1_5 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI15 i1_5 in i1_6 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI16 i1_6 in i1_7 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI17 i1_7 in VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO10 xo in o1_1 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO11 o1_1 in o1_2 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO12 o1_2 in o1_3 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO13 o1_3 in o1_4 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO14 o1_4 in o1_5 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO15 o1_5 in o1_6 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO16 o1_6 in o1_7 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO17 o1_7 in VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMC out g xo VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* first stage
XMPA da xo tail VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMPB n1 in tail VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMLA0 da da la_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA1 la_1 da la_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA2 la_2 da la_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA3 la_3 da la_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA4 la_4 da la_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA5 la_5 da la_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA6 la_6 da la_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA7 la_7 da la_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA8 la_8 da la_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA9 la_9 da VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB0 n1 da lb_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB1 lb_1 da lb_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB2 lb_2 da lb_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB3 lb_3 da lb_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB4 lb_4 da lb_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB5 lb_5 da lb_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB6 lb_6 da lb_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB7 lb_7 da lb_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB8 lb_8 da lb_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB9 lb_9 da VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
* second stage
XMSA0 g n1 sa_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA1 sa_1 n1 sa_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA2 sa_2 n1 sa_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA3 sa_3 n1 sa_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA4 sa_4 n1 sa_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA5 sa_5 n1 sa_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA6 sa_6 n1 sa_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA7 sa_7 n1 sa_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA8 sa_8 n1 sa_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA9 sa_9 n1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB0 g n1 sb_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB1 sb_1 n1 sb_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB2 sb_2 n1 sb_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB3 sb_3 n1 sb_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB4 sb_4 n1 sb_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB5 sb_5 n1 sb_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB6 sb_6 n1 sb_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB7 sb_7 n1 sb_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB8 sb_8 n1 sb_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB9 sb_9 n1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XCM n1 g cap_cmim w=20u l=20u
* bias
XMSL g pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMT tail pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBN pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBP pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
.ends lc_nmirror

* PMOS MIRROR
.subckt lc_pmirror in out ibias VDD VSS
* mirror
XMI1 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI2 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI3 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI4 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI5 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI6 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO1 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO2 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO3 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO4 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO5 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO6 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMC out g xo xo sg13_lv_pmos w=1u l=1u ng=1 m=1
* first stage
XMPA0 da xo pa_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 pa_1 xo pa_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA2 pa_2 xo pa_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA3 pa_3 xo pa_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA4 pa_4 xo pa_5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA5 pa_5 xo pa_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA6 pa_6 xo pa_7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA7 pa_7 xo pa_8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA8 pa_8 xo pa_9 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA9 pa_9 xo pa_10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA10 pa_10 xo pa_11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA11 pa_11 xo pa_12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA12 pa_12 xo pa_13 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA13 pa_13 xo pa_14 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA14 pa_14 xo pa_15 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA15 pa_15 xo tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB0 n1 in pb_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB1 pb_1 in pb_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 pb_2 in pb_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB3 pb_3 in pb_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB4 pb_4 in pb_5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB5 pb_5 in pb_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB6 pb_6 in pb_7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB7 pb_7 in pb_8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB8 pb_8 in pb_9 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB9 pb_9 in pb_10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB10 pb_10 in pb_11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB11 pb_11 in pb_12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB12 pb_12 in pb_13 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB13 pb_13 in pb_14 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB14 pb_14 in pb_15 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB15 pb_15 in tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLA da da VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMLB n1 da VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* second stage
XMSA g n1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMSB g n1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XCM n1 g cap_cmim w=20u l=20u
* bias
XMSL g ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMT tail ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends lc_pmirror

* LOOPS OPENED AT THE CASCODE GATE (lf) AND THE AMPLIFIER OUTPUT (lb)
.subckt lc_nmirror_cascode in out ibias VDD VSS lf lb
* mirror
XMI10 in in i1_1 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI11 i1_1 in i1_2 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI12 i1_2 in i1_3 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI13 i1_3 in i1_4 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI14 i1_4 in i1_5 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI15 i1_5 in i1_6 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI16 i1_6 in i1_7 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMI17 i1_7 in VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO10 xo in o1_1 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO11 o1_1 in o1_2 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO12 o1_2 in o1_3 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO13 o1_3 in o1_4 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO14 o1_4 in o1_5 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO15 o1_5 in o1_6 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO16 o1_6 in o1_7 VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMO17 o1_7 in VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XMC out lf xo VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* first stage
XMPA da xo tail VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMPB n1 in tail VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMLA0 da da la_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA1 la_1 da la_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA2 la_2 da la_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA3 la_3 da la_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA4 la_4 da la_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA5 la_5 da la_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA6 la_6 da la_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA7 la_7 da la_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA8 la_8 da la_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLA9 la_9 da VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB0 n1 da lb_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB1 lb_1 da lb_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB2 lb_2 da lb_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB3 lb_3 da lb_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB4 lb_4 da lb_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB5 lb_5 da lb_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB6 lb_6 da lb_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB7 lb_7 da lb_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB8 lb_8 da lb_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMLB9 lb_9 da VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
* second stage
XMSA0 lb n1 sa_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA1 sa_1 n1 sa_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA2 sa_2 n1 sa_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA3 sa_3 n1 sa_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA4 sa_4 n1 sa_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA5 sa_5 n1 sa_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA6 sa_6 n1 sa_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA7 sa_7 n1 sa_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA8 sa_8 n1 sa_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSA9 sa_9 n1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB0 lb n1 sb_1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB1 sb_1 n1 sb_2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB2 sb_2 n1 sb_3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB3 sb_3 n1 sb_4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB4 sb_4 n1 sb_5 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB5 sb_5 n1 sb_6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB6 sb_6 n1 sb_7 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB7 sb_7 n1 sb_8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB8 sb_8 n1 sb_9 VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMSB9 sb_9 n1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XCM n1 lb cap_cmim w=20u l=20u
* bias
XMSL lb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMT tail pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBN pb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBP pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=2
.ends lc_nmirror_cascode

.subckt lc_pmirror_cascode in out ibias VDD VSS lf lb
* mirror
XMI1 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI2 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI3 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI4 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI5 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMI6 in in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO1 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO2 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO3 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO4 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO5 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMO6 xo in VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMC out lf xo xo sg13_lv_pmos w=1u l=1u ng=1 m=1
* first stage
XMPA0 da xo pa_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA1 pa_1 xo pa_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA2 pa_2 xo pa_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA3 pa_3 xo pa_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA4 pa_4 xo pa_5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA5 pa_5 xo pa_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA6 pa_6 xo pa_7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA7 pa_7 xo pa_8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA8 pa_8 xo pa_9 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA9 pa_9 xo pa_10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA10 pa_10 xo pa_11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA11 pa_11 xo pa_12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA12 pa_12 xo pa_13 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA13 pa_13 xo pa_14 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA14 pa_14 xo pa_15 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPA15 pa_15 xo tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB0 n1 in pb_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB1 pb_1 in pb_2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB2 pb_2 in pb_3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB3 pb_3 in pb_4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB4 pb_4 in pb_5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB5 pb_5 in pb_6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB6 pb_6 in pb_7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB7 pb_7 in pb_8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB8 pb_8 in pb_9 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB9 pb_9 in pb_10 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB10 pb_10 in pb_11 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB11 pb_11 in pb_12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB12 pb_12 in pb_13 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB13 pb_13 in pb_14 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB14 pb_14 in pb_15 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB15 pb_15 in tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLA da da VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMLB n1 da VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
* second stage
XMSA lb n1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMSB lb n1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XCM n1 lb cap_cmim w=20u l=20u
* bias
XMSL lb ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMT tail ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMBD ibias ibias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends lc_pmirror_cascode
