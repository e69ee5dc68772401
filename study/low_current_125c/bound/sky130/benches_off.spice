* written by write_decks.py; edit that script, not this file
.include units.spice
.include loads.spice
Vdd vdd 0 1
Vhalf half 0 0.5
Vsw swn 0 0
Bswp swp 0 V=v(vdd)-v(swn)
Voff offn 0 0.3
Vpoff vdd offp 0.3
Vprobe probe 0 0.6
Bpprobe pprobe 0 V=v(vdd)-0.6
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15 itl1=1000 klu

* N_W0P42_L0P15
Il1_n_w0p42_l0p15 vdd a1_n_w0p42_l0p15 1e-08
Xl1_n_w0p42_l0p15 a1_n_w0p42_l0p15 o1_n_w0p42_l0p15 vdd 0 m1_n_w0p42_l0p15
Il2_n_w0p42_l0p15 vdd a2_n_w0p42_l0p15 1e-08
Xl2_n_w0p42_l0p15 a2_n_w0p42_l0p15 o2_n_w0p42_l0p15 vdd 0 m1_n_w0p42_l0p15
Il3_n_w0p42_l0p15 vdd a3_n_w0p42_l0p15 1e-08
Xl3_n_w0p42_l0p15 a3_n_w0p42_l0p15 o3_n_w0p42_l0p15 vdd 0 m1_n_w0p42_l0p15
Il4_n_w0p42_l0p15 vdd a4_n_w0p42_l0p15 1e-08
Xl4_n_w0p42_l0p15 a4_n_w0p42_l0p15 o4_n_w0p42_l0p15 vdd 0 m1_n_w0p42_l0p15
V1_n_w0p42_l0p15 c_n_w0p42_l0p15 o1_n_w0p42_l0p15 0
XC_n_w0p42_l0p15 c_n_w0p42_l0p15 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15 e2_n_w0p42_l0p15 0 a2_n_w0p42_l0p15 0 1
V2_n_w0p42_l0p15 e2_n_w0p42_l0p15 o2_n_w0p42_l0p15 0
E3_n_w0p42_l0p15 e3_n_w0p42_l0p15 0 a3_n_w0p42_l0p15 0 1
Vs3_n_w0p42_l0p15 e3x_n_w0p42_l0p15 e3_n_w0p42_l0p15 0.01
V3_n_w0p42_l0p15 e3x_n_w0p42_l0p15 o3_n_w0p42_l0p15 0
V4_n_w0p42_l0p15 probe o4_n_w0p42_l0p15 0
Vx_n_w0p42_l0p15 offn x_n_w0p42_l0p15 0
Xx_n_w0p42_l0p15 x_n_w0p42_l0p15 0 0 0 u_n_w0p42_l0p15

* N_W0P42_L0P5
Il1_n_w0p42_l0p5 vdd a1_n_w0p42_l0p5 1e-08
Xl1_n_w0p42_l0p5 a1_n_w0p42_l0p5 o1_n_w0p42_l0p5 vdd 0 m1_n_w0p42_l0p5
Il2_n_w0p42_l0p5 vdd a2_n_w0p42_l0p5 1e-08
Xl2_n_w0p42_l0p5 a2_n_w0p42_l0p5 o2_n_w0p42_l0p5 vdd 0 m1_n_w0p42_l0p5
Il3_n_w0p42_l0p5 vdd a3_n_w0p42_l0p5 1e-08
Xl3_n_w0p42_l0p5 a3_n_w0p42_l0p5 o3_n_w0p42_l0p5 vdd 0 m1_n_w0p42_l0p5
Il4_n_w0p42_l0p5 vdd a4_n_w0p42_l0p5 1e-08
Xl4_n_w0p42_l0p5 a4_n_w0p42_l0p5 o4_n_w0p42_l0p5 vdd 0 m1_n_w0p42_l0p5
V1_n_w0p42_l0p5 c_n_w0p42_l0p5 o1_n_w0p42_l0p5 0
XC_n_w0p42_l0p5 c_n_w0p42_l0p5 half vdd 0 unit_pmirror
E2_n_w0p42_l0p5 e2_n_w0p42_l0p5 0 a2_n_w0p42_l0p5 0 1
V2_n_w0p42_l0p5 e2_n_w0p42_l0p5 o2_n_w0p42_l0p5 0
E3_n_w0p42_l0p5 e3_n_w0p42_l0p5 0 a3_n_w0p42_l0p5 0 1
Vs3_n_w0p42_l0p5 e3x_n_w0p42_l0p5 e3_n_w0p42_l0p5 0.01
V3_n_w0p42_l0p5 e3x_n_w0p42_l0p5 o3_n_w0p42_l0p5 0
V4_n_w0p42_l0p5 probe o4_n_w0p42_l0p5 0
Vx_n_w0p42_l0p5 offn x_n_w0p42_l0p5 0
Xx_n_w0p42_l0p5 x_n_w0p42_l0p5 0 0 0 u_n_w0p42_l0p5

* N_W0P42_L1
Il1_n_w0p42_l1 vdd a1_n_w0p42_l1 1e-08
Xl1_n_w0p42_l1 a1_n_w0p42_l1 o1_n_w0p42_l1 vdd 0 m1_n_w0p42_l1
Il2_n_w0p42_l1 vdd a2_n_w0p42_l1 1e-08
Xl2_n_w0p42_l1 a2_n_w0p42_l1 o2_n_w0p42_l1 vdd 0 m1_n_w0p42_l1
Il3_n_w0p42_l1 vdd a3_n_w0p42_l1 1e-08
Xl3_n_w0p42_l1 a3_n_w0p42_l1 o3_n_w0p42_l1 vdd 0 m1_n_w0p42_l1
Il4_n_w0p42_l1 vdd a4_n_w0p42_l1 1e-08
Xl4_n_w0p42_l1 a4_n_w0p42_l1 o4_n_w0p42_l1 vdd 0 m1_n_w0p42_l1
V1_n_w0p42_l1 c_n_w0p42_l1 o1_n_w0p42_l1 0
XC_n_w0p42_l1 c_n_w0p42_l1 half vdd 0 unit_pmirror
E2_n_w0p42_l1 e2_n_w0p42_l1 0 a2_n_w0p42_l1 0 1
V2_n_w0p42_l1 e2_n_w0p42_l1 o2_n_w0p42_l1 0
E3_n_w0p42_l1 e3_n_w0p42_l1 0 a3_n_w0p42_l1 0 1
Vs3_n_w0p42_l1 e3x_n_w0p42_l1 e3_n_w0p42_l1 0.01
V3_n_w0p42_l1 e3x_n_w0p42_l1 o3_n_w0p42_l1 0
V4_n_w0p42_l1 probe o4_n_w0p42_l1 0
Vx_n_w0p42_l1 offn x_n_w0p42_l1 0
Xx_n_w0p42_l1 x_n_w0p42_l1 0 0 0 u_n_w0p42_l1

* N_W0P42_L2
Il1_n_w0p42_l2 vdd a1_n_w0p42_l2 1e-08
Xl1_n_w0p42_l2 a1_n_w0p42_l2 o1_n_w0p42_l2 vdd 0 m1_n_w0p42_l2
Il2_n_w0p42_l2 vdd a2_n_w0p42_l2 1e-08
Xl2_n_w0p42_l2 a2_n_w0p42_l2 o2_n_w0p42_l2 vdd 0 m1_n_w0p42_l2
Il3_n_w0p42_l2 vdd a3_n_w0p42_l2 1e-08
Xl3_n_w0p42_l2 a3_n_w0p42_l2 o3_n_w0p42_l2 vdd 0 m1_n_w0p42_l2
Il4_n_w0p42_l2 vdd a4_n_w0p42_l2 1e-08
Xl4_n_w0p42_l2 a4_n_w0p42_l2 o4_n_w0p42_l2 vdd 0 m1_n_w0p42_l2
V1_n_w0p42_l2 c_n_w0p42_l2 o1_n_w0p42_l2 0
XC_n_w0p42_l2 c_n_w0p42_l2 half vdd 0 unit_pmirror
E2_n_w0p42_l2 e2_n_w0p42_l2 0 a2_n_w0p42_l2 0 1
V2_n_w0p42_l2 e2_n_w0p42_l2 o2_n_w0p42_l2 0
E3_n_w0p42_l2 e3_n_w0p42_l2 0 a3_n_w0p42_l2 0 1
Vs3_n_w0p42_l2 e3x_n_w0p42_l2 e3_n_w0p42_l2 0.01
V3_n_w0p42_l2 e3x_n_w0p42_l2 o3_n_w0p42_l2 0
V4_n_w0p42_l2 probe o4_n_w0p42_l2 0
Vx_n_w0p42_l2 offn x_n_w0p42_l2 0
Xx_n_w0p42_l2 x_n_w0p42_l2 0 0 0 u_n_w0p42_l2

* N_W0P42_L4
Il1_n_w0p42_l4 vdd a1_n_w0p42_l4 1e-08
Xl1_n_w0p42_l4 a1_n_w0p42_l4 o1_n_w0p42_l4 vdd 0 m1_n_w0p42_l4
Il2_n_w0p42_l4 vdd a2_n_w0p42_l4 1e-08
Xl2_n_w0p42_l4 a2_n_w0p42_l4 o2_n_w0p42_l4 vdd 0 m1_n_w0p42_l4
Il3_n_w0p42_l4 vdd a3_n_w0p42_l4 1e-08
Xl3_n_w0p42_l4 a3_n_w0p42_l4 o3_n_w0p42_l4 vdd 0 m1_n_w0p42_l4
Il4_n_w0p42_l4 vdd a4_n_w0p42_l4 1e-08
Xl4_n_w0p42_l4 a4_n_w0p42_l4 o4_n_w0p42_l4 vdd 0 m1_n_w0p42_l4
V1_n_w0p42_l4 c_n_w0p42_l4 o1_n_w0p42_l4 0
XC_n_w0p42_l4 c_n_w0p42_l4 half vdd 0 unit_pmirror
E2_n_w0p42_l4 e2_n_w0p42_l4 0 a2_n_w0p42_l4 0 1
V2_n_w0p42_l4 e2_n_w0p42_l4 o2_n_w0p42_l4 0
E3_n_w0p42_l4 e3_n_w0p42_l4 0 a3_n_w0p42_l4 0 1
Vs3_n_w0p42_l4 e3x_n_w0p42_l4 e3_n_w0p42_l4 0.01
V3_n_w0p42_l4 e3x_n_w0p42_l4 o3_n_w0p42_l4 0
V4_n_w0p42_l4 probe o4_n_w0p42_l4 0
Vx_n_w0p42_l4 offn x_n_w0p42_l4 0
Xx_n_w0p42_l4 x_n_w0p42_l4 0 0 0 u_n_w0p42_l4

* N_W0P42_L8
Il1_n_w0p42_l8 vdd a1_n_w0p42_l8 1e-08
Xl1_n_w0p42_l8 a1_n_w0p42_l8 o1_n_w0p42_l8 vdd 0 m1_n_w0p42_l8
Il2_n_w0p42_l8 vdd a2_n_w0p42_l8 1e-08
Xl2_n_w0p42_l8 a2_n_w0p42_l8 o2_n_w0p42_l8 vdd 0 m1_n_w0p42_l8
Il3_n_w0p42_l8 vdd a3_n_w0p42_l8 1e-08
Xl3_n_w0p42_l8 a3_n_w0p42_l8 o3_n_w0p42_l8 vdd 0 m1_n_w0p42_l8
Il4_n_w0p42_l8 vdd a4_n_w0p42_l8 1e-08
Xl4_n_w0p42_l8 a4_n_w0p42_l8 o4_n_w0p42_l8 vdd 0 m1_n_w0p42_l8
V1_n_w0p42_l8 c_n_w0p42_l8 o1_n_w0p42_l8 0
XC_n_w0p42_l8 c_n_w0p42_l8 half vdd 0 unit_pmirror
E2_n_w0p42_l8 e2_n_w0p42_l8 0 a2_n_w0p42_l8 0 1
V2_n_w0p42_l8 e2_n_w0p42_l8 o2_n_w0p42_l8 0
E3_n_w0p42_l8 e3_n_w0p42_l8 0 a3_n_w0p42_l8 0 1
Vs3_n_w0p42_l8 e3x_n_w0p42_l8 e3_n_w0p42_l8 0.01
V3_n_w0p42_l8 e3x_n_w0p42_l8 o3_n_w0p42_l8 0
V4_n_w0p42_l8 probe o4_n_w0p42_l8 0
Vx_n_w0p42_l8 offn x_n_w0p42_l8 0
Xx_n_w0p42_l8 x_n_w0p42_l8 0 0 0 u_n_w0p42_l8

* N_W0P42_L15
Il1_n_w0p42_l15 vdd a1_n_w0p42_l15 1e-08
Xl1_n_w0p42_l15 a1_n_w0p42_l15 o1_n_w0p42_l15 vdd 0 m1_n_w0p42_l15
Il2_n_w0p42_l15 vdd a2_n_w0p42_l15 1e-08
Xl2_n_w0p42_l15 a2_n_w0p42_l15 o2_n_w0p42_l15 vdd 0 m1_n_w0p42_l15
Il3_n_w0p42_l15 vdd a3_n_w0p42_l15 1e-08
Xl3_n_w0p42_l15 a3_n_w0p42_l15 o3_n_w0p42_l15 vdd 0 m1_n_w0p42_l15
Il4_n_w0p42_l15 vdd a4_n_w0p42_l15 1e-08
Xl4_n_w0p42_l15 a4_n_w0p42_l15 o4_n_w0p42_l15 vdd 0 m1_n_w0p42_l15
V1_n_w0p42_l15 c_n_w0p42_l15 o1_n_w0p42_l15 0
XC_n_w0p42_l15 c_n_w0p42_l15 half vdd 0 unit_pmirror
E2_n_w0p42_l15 e2_n_w0p42_l15 0 a2_n_w0p42_l15 0 1
V2_n_w0p42_l15 e2_n_w0p42_l15 o2_n_w0p42_l15 0
E3_n_w0p42_l15 e3_n_w0p42_l15 0 a3_n_w0p42_l15 0 1
Vs3_n_w0p42_l15 e3x_n_w0p42_l15 e3_n_w0p42_l15 0.01
V3_n_w0p42_l15 e3x_n_w0p42_l15 o3_n_w0p42_l15 0
V4_n_w0p42_l15 probe o4_n_w0p42_l15 0
Vx_n_w0p42_l15 offn x_n_w0p42_l15 0
Xx_n_w0p42_l15 x_n_w0p42_l15 0 0 0 u_n_w0p42_l15

* N_W1_L0P15
Il1_n_w1_l0p15 vdd a1_n_w1_l0p15 1e-08
Xl1_n_w1_l0p15 a1_n_w1_l0p15 o1_n_w1_l0p15 vdd 0 m1_n_w1_l0p15
Il2_n_w1_l0p15 vdd a2_n_w1_l0p15 1e-08
Xl2_n_w1_l0p15 a2_n_w1_l0p15 o2_n_w1_l0p15 vdd 0 m1_n_w1_l0p15
Il3_n_w1_l0p15 vdd a3_n_w1_l0p15 1e-08
Xl3_n_w1_l0p15 a3_n_w1_l0p15 o3_n_w1_l0p15 vdd 0 m1_n_w1_l0p15
Il4_n_w1_l0p15 vdd a4_n_w1_l0p15 1e-08
Xl4_n_w1_l0p15 a4_n_w1_l0p15 o4_n_w1_l0p15 vdd 0 m1_n_w1_l0p15
V1_n_w1_l0p15 c_n_w1_l0p15 o1_n_w1_l0p15 0
XC_n_w1_l0p15 c_n_w1_l0p15 half vdd 0 unit_pmirror
E2_n_w1_l0p15 e2_n_w1_l0p15 0 a2_n_w1_l0p15 0 1
V2_n_w1_l0p15 e2_n_w1_l0p15 o2_n_w1_l0p15 0
E3_n_w1_l0p15 e3_n_w1_l0p15 0 a3_n_w1_l0p15 0 1
Vs3_n_w1_l0p15 e3x_n_w1_l0p15 e3_n_w1_l0p15 0.01
V3_n_w1_l0p15 e3x_n_w1_l0p15 o3_n_w1_l0p15 0
V4_n_w1_l0p15 probe o4_n_w1_l0p15 0
Vx_n_w1_l0p15 offn x_n_w1_l0p15 0
Xx_n_w1_l0p15 x_n_w1_l0p15 0 0 0 u_n_w1_l0p15

* N_W1_L0P5
Il1_n_w1_l0p5 vdd a1_n_w1_l0p5 1e-08
Xl1_n_w1_l0p5 a1_n_w1_l0p5 o1_n_w1_l0p5 vdd 0 m1_n_w1_l0p5
Il2_n_w1_l0p5 vdd a2_n_w1_l0p5 1e-08
Xl2_n_w1_l0p5 a2_n_w1_l0p5 o2_n_w1_l0p5 vdd 0 m1_n_w1_l0p5
Il3_n_w1_l0p5 vdd a3_n_w1_l0p5 1e-08
Xl3_n_w1_l0p5 a3_n_w1_l0p5 o3_n_w1_l0p5 vdd 0 m1_n_w1_l0p5
Il4_n_w1_l0p5 vdd a4_n_w1_l0p5 1e-08
Xl4_n_w1_l0p5 a4_n_w1_l0p5 o4_n_w1_l0p5 vdd 0 m1_n_w1_l0p5
V1_n_w1_l0p5 c_n_w1_l0p5 o1_n_w1_l0p5 0
XC_n_w1_l0p5 c_n_w1_l0p5 half vdd 0 unit_pmirror
E2_n_w1_l0p5 e2_n_w1_l0p5 0 a2_n_w1_l0p5 0 1
V2_n_w1_l0p5 e2_n_w1_l0p5 o2_n_w1_l0p5 0
E3_n_w1_l0p5 e3_n_w1_l0p5 0 a3_n_w1_l0p5 0 1
Vs3_n_w1_l0p5 e3x_n_w1_l0p5 e3_n_w1_l0p5 0.01
V3_n_w1_l0p5 e3x_n_w1_l0p5 o3_n_w1_l0p5 0
V4_n_w1_l0p5 probe o4_n_w1_l0p5 0
Vx_n_w1_l0p5 offn x_n_w1_l0p5 0
Xx_n_w1_l0p5 x_n_w1_l0p5 0 0 0 u_n_w1_l0p5

* N_W1_L1
Il1_n_w1_l1 vdd a1_n_w1_l1 1e-08
Xl1_n_w1_l1 a1_n_w1_l1 o1_n_w1_l1 vdd 0 m1_n_w1_l1
Il2_n_w1_l1 vdd a2_n_w1_l1 1e-08
Xl2_n_w1_l1 a2_n_w1_l1 o2_n_w1_l1 vdd 0 m1_n_w1_l1
Il3_n_w1_l1 vdd a3_n_w1_l1 1e-08
Xl3_n_w1_l1 a3_n_w1_l1 o3_n_w1_l1 vdd 0 m1_n_w1_l1
Il4_n_w1_l1 vdd a4_n_w1_l1 1e-08
Xl4_n_w1_l1 a4_n_w1_l1 o4_n_w1_l1 vdd 0 m1_n_w1_l1
V1_n_w1_l1 c_n_w1_l1 o1_n_w1_l1 0
XC_n_w1_l1 c_n_w1_l1 half vdd 0 unit_pmirror
E2_n_w1_l1 e2_n_w1_l1 0 a2_n_w1_l1 0 1
V2_n_w1_l1 e2_n_w1_l1 o2_n_w1_l1 0
E3_n_w1_l1 e3_n_w1_l1 0 a3_n_w1_l1 0 1
Vs3_n_w1_l1 e3x_n_w1_l1 e3_n_w1_l1 0.01
V3_n_w1_l1 e3x_n_w1_l1 o3_n_w1_l1 0
V4_n_w1_l1 probe o4_n_w1_l1 0
Vx_n_w1_l1 offn x_n_w1_l1 0
Xx_n_w1_l1 x_n_w1_l1 0 0 0 u_n_w1_l1

* N_W1_L2
Il1_n_w1_l2 vdd a1_n_w1_l2 1e-08
Xl1_n_w1_l2 a1_n_w1_l2 o1_n_w1_l2 vdd 0 m1_n_w1_l2
Il2_n_w1_l2 vdd a2_n_w1_l2 1e-08
Xl2_n_w1_l2 a2_n_w1_l2 o2_n_w1_l2 vdd 0 m1_n_w1_l2
Il3_n_w1_l2 vdd a3_n_w1_l2 1e-08
Xl3_n_w1_l2 a3_n_w1_l2 o3_n_w1_l2 vdd 0 m1_n_w1_l2
Il4_n_w1_l2 vdd a4_n_w1_l2 1e-08
Xl4_n_w1_l2 a4_n_w1_l2 o4_n_w1_l2 vdd 0 m1_n_w1_l2
V1_n_w1_l2 c_n_w1_l2 o1_n_w1_l2 0
XC_n_w1_l2 c_n_w1_l2 half vdd 0 unit_pmirror
E2_n_w1_l2 e2_n_w1_l2 0 a2_n_w1_l2 0 1
V2_n_w1_l2 e2_n_w1_l2 o2_n_w1_l2 0
E3_n_w1_l2 e3_n_w1_l2 0 a3_n_w1_l2 0 1
Vs3_n_w1_l2 e3x_n_w1_l2 e3_n_w1_l2 0.01
V3_n_w1_l2 e3x_n_w1_l2 o3_n_w1_l2 0
V4_n_w1_l2 probe o4_n_w1_l2 0
Vx_n_w1_l2 offn x_n_w1_l2 0
Xx_n_w1_l2 x_n_w1_l2 0 0 0 u_n_w1_l2

* N_W1_L4
Il1_n_w1_l4 vdd a1_n_w1_l4 1e-08
Xl1_n_w1_l4 a1_n_w1_l4 o1_n_w1_l4 vdd 0 m1_n_w1_l4
Il2_n_w1_l4 vdd a2_n_w1_l4 1e-08
Xl2_n_w1_l4 a2_n_w1_l4 o2_n_w1_l4 vdd 0 m1_n_w1_l4
Il3_n_w1_l4 vdd a3_n_w1_l4 1e-08
Xl3_n_w1_l4 a3_n_w1_l4 o3_n_w1_l4 vdd 0 m1_n_w1_l4
Il4_n_w1_l4 vdd a4_n_w1_l4 1e-08
Xl4_n_w1_l4 a4_n_w1_l4 o4_n_w1_l4 vdd 0 m1_n_w1_l4
V1_n_w1_l4 c_n_w1_l4 o1_n_w1_l4 0
XC_n_w1_l4 c_n_w1_l4 half vdd 0 unit_pmirror
E2_n_w1_l4 e2_n_w1_l4 0 a2_n_w1_l4 0 1
V2_n_w1_l4 e2_n_w1_l4 o2_n_w1_l4 0
E3_n_w1_l4 e3_n_w1_l4 0 a3_n_w1_l4 0 1
Vs3_n_w1_l4 e3x_n_w1_l4 e3_n_w1_l4 0.01
V3_n_w1_l4 e3x_n_w1_l4 o3_n_w1_l4 0
V4_n_w1_l4 probe o4_n_w1_l4 0
Vx_n_w1_l4 offn x_n_w1_l4 0
Xx_n_w1_l4 x_n_w1_l4 0 0 0 u_n_w1_l4

* N_W1_L8
Il1_n_w1_l8 vdd a1_n_w1_l8 1e-08
Xl1_n_w1_l8 a1_n_w1_l8 o1_n_w1_l8 vdd 0 m1_n_w1_l8
Il2_n_w1_l8 vdd a2_n_w1_l8 1e-08
Xl2_n_w1_l8 a2_n_w1_l8 o2_n_w1_l8 vdd 0 m1_n_w1_l8
Il3_n_w1_l8 vdd a3_n_w1_l8 1e-08
Xl3_n_w1_l8 a3_n_w1_l8 o3_n_w1_l8 vdd 0 m1_n_w1_l8
Il4_n_w1_l8 vdd a4_n_w1_l8 1e-08
Xl4_n_w1_l8 a4_n_w1_l8 o4_n_w1_l8 vdd 0 m1_n_w1_l8
V1_n_w1_l8 c_n_w1_l8 o1_n_w1_l8 0
XC_n_w1_l8 c_n_w1_l8 half vdd 0 unit_pmirror
E2_n_w1_l8 e2_n_w1_l8 0 a2_n_w1_l8 0 1
V2_n_w1_l8 e2_n_w1_l8 o2_n_w1_l8 0
E3_n_w1_l8 e3_n_w1_l8 0 a3_n_w1_l8 0 1
Vs3_n_w1_l8 e3x_n_w1_l8 e3_n_w1_l8 0.01
V3_n_w1_l8 e3x_n_w1_l8 o3_n_w1_l8 0
V4_n_w1_l8 probe o4_n_w1_l8 0
Vx_n_w1_l8 offn x_n_w1_l8 0
Xx_n_w1_l8 x_n_w1_l8 0 0 0 u_n_w1_l8

* N_W1_L15
Il1_n_w1_l15 vdd a1_n_w1_l15 1e-08
Xl1_n_w1_l15 a1_n_w1_l15 o1_n_w1_l15 vdd 0 m1_n_w1_l15
Il2_n_w1_l15 vdd a2_n_w1_l15 1e-08
Xl2_n_w1_l15 a2_n_w1_l15 o2_n_w1_l15 vdd 0 m1_n_w1_l15
Il3_n_w1_l15 vdd a3_n_w1_l15 1e-08
Xl3_n_w1_l15 a3_n_w1_l15 o3_n_w1_l15 vdd 0 m1_n_w1_l15
Il4_n_w1_l15 vdd a4_n_w1_l15 1e-08
Xl4_n_w1_l15 a4_n_w1_l15 o4_n_w1_l15 vdd 0 m1_n_w1_l15
V1_n_w1_l15 c_n_w1_l15 o1_n_w1_l15 0
XC_n_w1_l15 c_n_w1_l15 half vdd 0 unit_pmirror
E2_n_w1_l15 e2_n_w1_l15 0 a2_n_w1_l15 0 1
V2_n_w1_l15 e2_n_w1_l15 o2_n_w1_l15 0
E3_n_w1_l15 e3_n_w1_l15 0 a3_n_w1_l15 0 1
Vs3_n_w1_l15 e3x_n_w1_l15 e3_n_w1_l15 0.01
V3_n_w1_l15 e3x_n_w1_l15 o3_n_w1_l15 0
V4_n_w1_l15 probe o4_n_w1_l15 0
Vx_n_w1_l15 offn x_n_w1_l15 0
Xx_n_w1_l15 x_n_w1_l15 0 0 0 u_n_w1_l15

* N_W4_L0P15
Il1_n_w4_l0p15 vdd a1_n_w4_l0p15 1e-08
Xl1_n_w4_l0p15 a1_n_w4_l0p15 o1_n_w4_l0p15 vdd 0 m1_n_w4_l0p15
Il2_n_w4_l0p15 vdd a2_n_w4_l0p15 1e-08
Xl2_n_w4_l0p15 a2_n_w4_l0p15 o2_n_w4_l0p15 vdd 0 m1_n_w4_l0p15
Il3_n_w4_l0p15 vdd a3_n_w4_l0p15 1e-08
Xl3_n_w4_l0p15 a3_n_w4_l0p15 o3_n_w4_l0p15 vdd 0 m1_n_w4_l0p15
Il4_n_w4_l0p15 vdd a4_n_w4_l0p15 1e-08
Xl4_n_w4_l0p15 a4_n_w4_l0p15 o4_n_w4_l0p15 vdd 0 m1_n_w4_l0p15
V1_n_w4_l0p15 c_n_w4_l0p15 o1_n_w4_l0p15 0
XC_n_w4_l0p15 c_n_w4_l0p15 half vdd 0 unit_pmirror
E2_n_w4_l0p15 e2_n_w4_l0p15 0 a2_n_w4_l0p15 0 1
V2_n_w4_l0p15 e2_n_w4_l0p15 o2_n_w4_l0p15 0
E3_n_w4_l0p15 e3_n_w4_l0p15 0 a3_n_w4_l0p15 0 1
Vs3_n_w4_l0p15 e3x_n_w4_l0p15 e3_n_w4_l0p15 0.01
V3_n_w4_l0p15 e3x_n_w4_l0p15 o3_n_w4_l0p15 0
V4_n_w4_l0p15 probe o4_n_w4_l0p15 0
Vx_n_w4_l0p15 offn x_n_w4_l0p15 0
Xx_n_w4_l0p15 x_n_w4_l0p15 0 0 0 u_n_w4_l0p15

* N_W4_L0P5
Il1_n_w4_l0p5 vdd a1_n_w4_l0p5 1e-08
Xl1_n_w4_l0p5 a1_n_w4_l0p5 o1_n_w4_l0p5 vdd 0 m1_n_w4_l0p5
Il2_n_w4_l0p5 vdd a2_n_w4_l0p5 1e-08
Xl2_n_w4_l0p5 a2_n_w4_l0p5 o2_n_w4_l0p5 vdd 0 m1_n_w4_l0p5
Il3_n_w4_l0p5 vdd a3_n_w4_l0p5 1e-08
Xl3_n_w4_l0p5 a3_n_w4_l0p5 o3_n_w4_l0p5 vdd 0 m1_n_w4_l0p5
Il4_n_w4_l0p5 vdd a4_n_w4_l0p5 1e-08
Xl4_n_w4_l0p5 a4_n_w4_l0p5 o4_n_w4_l0p5 vdd 0 m1_n_w4_l0p5
V1_n_w4_l0p5 c_n_w4_l0p5 o1_n_w4_l0p5 0
XC_n_w4_l0p5 c_n_w4_l0p5 half vdd 0 unit_pmirror
E2_n_w4_l0p5 e2_n_w4_l0p5 0 a2_n_w4_l0p5 0 1
V2_n_w4_l0p5 e2_n_w4_l0p5 o2_n_w4_l0p5 0
E3_n_w4_l0p5 e3_n_w4_l0p5 0 a3_n_w4_l0p5 0 1
Vs3_n_w4_l0p5 e3x_n_w4_l0p5 e3_n_w4_l0p5 0.01
V3_n_w4_l0p5 e3x_n_w4_l0p5 o3_n_w4_l0p5 0
V4_n_w4_l0p5 probe o4_n_w4_l0p5 0
Vx_n_w4_l0p5 offn x_n_w4_l0p5 0
Xx_n_w4_l0p5 x_n_w4_l0p5 0 0 0 u_n_w4_l0p5

* N_W4_L1
Il1_n_w4_l1 vdd a1_n_w4_l1 1e-08
Xl1_n_w4_l1 a1_n_w4_l1 o1_n_w4_l1 vdd 0 m1_n_w4_l1
Il2_n_w4_l1 vdd a2_n_w4_l1 1e-08
Xl2_n_w4_l1 a2_n_w4_l1 o2_n_w4_l1 vdd 0 m1_n_w4_l1
Il3_n_w4_l1 vdd a3_n_w4_l1 1e-08
Xl3_n_w4_l1 a3_n_w4_l1 o3_n_w4_l1 vdd 0 m1_n_w4_l1
Il4_n_w4_l1 vdd a4_n_w4_l1 1e-08
Xl4_n_w4_l1 a4_n_w4_l1 o4_n_w4_l1 vdd 0 m1_n_w4_l1
V1_n_w4_l1 c_n_w4_l1 o1_n_w4_l1 0
XC_n_w4_l1 c_n_w4_l1 half vdd 0 unit_pmirror
E2_n_w4_l1 e2_n_w4_l1 0 a2_n_w4_l1 0 1
V2_n_w4_l1 e2_n_w4_l1 o2_n_w4_l1 0
E3_n_w4_l1 e3_n_w4_l1 0 a3_n_w4_l1 0 1
Vs3_n_w4_l1 e3x_n_w4_l1 e3_n_w4_l1 0.01
V3_n_w4_l1 e3x_n_w4_l1 o3_n_w4_l1 0
V4_n_w4_l1 probe o4_n_w4_l1 0
Vx_n_w4_l1 offn x_n_w4_l1 0
Xx_n_w4_l1 x_n_w4_l1 0 0 0 u_n_w4_l1

* N_W4_L2
Il1_n_w4_l2 vdd a1_n_w4_l2 1e-08
Xl1_n_w4_l2 a1_n_w4_l2 o1_n_w4_l2 vdd 0 m1_n_w4_l2
Il2_n_w4_l2 vdd a2_n_w4_l2 1e-08
Xl2_n_w4_l2 a2_n_w4_l2 o2_n_w4_l2 vdd 0 m1_n_w4_l2
Il3_n_w4_l2 vdd a3_n_w4_l2 1e-08
Xl3_n_w4_l2 a3_n_w4_l2 o3_n_w4_l2 vdd 0 m1_n_w4_l2
Il4_n_w4_l2 vdd a4_n_w4_l2 1e-08
Xl4_n_w4_l2 a4_n_w4_l2 o4_n_w4_l2 vdd 0 m1_n_w4_l2
V1_n_w4_l2 c_n_w4_l2 o1_n_w4_l2 0
XC_n_w4_l2 c_n_w4_l2 half vdd 0 unit_pmirror
E2_n_w4_l2 e2_n_w4_l2 0 a2_n_w4_l2 0 1
V2_n_w4_l2 e2_n_w4_l2 o2_n_w4_l2 0
E3_n_w4_l2 e3_n_w4_l2 0 a3_n_w4_l2 0 1
Vs3_n_w4_l2 e3x_n_w4_l2 e3_n_w4_l2 0.01
V3_n_w4_l2 e3x_n_w4_l2 o3_n_w4_l2 0
V4_n_w4_l2 probe o4_n_w4_l2 0
Vx_n_w4_l2 offn x_n_w4_l2 0
Xx_n_w4_l2 x_n_w4_l2 0 0 0 u_n_w4_l2

* N_W4_L4
Il1_n_w4_l4 vdd a1_n_w4_l4 1e-08
Xl1_n_w4_l4 a1_n_w4_l4 o1_n_w4_l4 vdd 0 m1_n_w4_l4
Il2_n_w4_l4 vdd a2_n_w4_l4 1e-08
Xl2_n_w4_l4 a2_n_w4_l4 o2_n_w4_l4 vdd 0 m1_n_w4_l4
Il3_n_w4_l4 vdd a3_n_w4_l4 1e-08
Xl3_n_w4_l4 a3_n_w4_l4 o3_n_w4_l4 vdd 0 m1_n_w4_l4
Il4_n_w4_l4 vdd a4_n_w4_l4 1e-08
Xl4_n_w4_l4 a4_n_w4_l4 o4_n_w4_l4 vdd 0 m1_n_w4_l4
V1_n_w4_l4 c_n_w4_l4 o1_n_w4_l4 0
XC_n_w4_l4 c_n_w4_l4 half vdd 0 unit_pmirror
E2_n_w4_l4 e2_n_w4_l4 0 a2_n_w4_l4 0 1
V2_n_w4_l4 e2_n_w4_l4 o2_n_w4_l4 0
E3_n_w4_l4 e3_n_w4_l4 0 a3_n_w4_l4 0 1
Vs3_n_w4_l4 e3x_n_w4_l4 e3_n_w4_l4 0.01
V3_n_w4_l4 e3x_n_w4_l4 o3_n_w4_l4 0
V4_n_w4_l4 probe o4_n_w4_l4 0
Vx_n_w4_l4 offn x_n_w4_l4 0
Xx_n_w4_l4 x_n_w4_l4 0 0 0 u_n_w4_l4

* N_W4_L8
Il1_n_w4_l8 vdd a1_n_w4_l8 1e-08
Xl1_n_w4_l8 a1_n_w4_l8 o1_n_w4_l8 vdd 0 m1_n_w4_l8
Il2_n_w4_l8 vdd a2_n_w4_l8 1e-08
Xl2_n_w4_l8 a2_n_w4_l8 o2_n_w4_l8 vdd 0 m1_n_w4_l8
Il3_n_w4_l8 vdd a3_n_w4_l8 1e-08
Xl3_n_w4_l8 a3_n_w4_l8 o3_n_w4_l8 vdd 0 m1_n_w4_l8
Il4_n_w4_l8 vdd a4_n_w4_l8 1e-08
Xl4_n_w4_l8 a4_n_w4_l8 o4_n_w4_l8 vdd 0 m1_n_w4_l8
V1_n_w4_l8 c_n_w4_l8 o1_n_w4_l8 0
XC_n_w4_l8 c_n_w4_l8 half vdd 0 unit_pmirror
E2_n_w4_l8 e2_n_w4_l8 0 a2_n_w4_l8 0 1
V2_n_w4_l8 e2_n_w4_l8 o2_n_w4_l8 0
E3_n_w4_l8 e3_n_w4_l8 0 a3_n_w4_l8 0 1
Vs3_n_w4_l8 e3x_n_w4_l8 e3_n_w4_l8 0.01
V3_n_w4_l8 e3x_n_w4_l8 o3_n_w4_l8 0
V4_n_w4_l8 probe o4_n_w4_l8 0
Vx_n_w4_l8 offn x_n_w4_l8 0
Xx_n_w4_l8 x_n_w4_l8 0 0 0 u_n_w4_l8

* N_W4_L15
Il1_n_w4_l15 vdd a1_n_w4_l15 1e-08
Xl1_n_w4_l15 a1_n_w4_l15 o1_n_w4_l15 vdd 0 m1_n_w4_l15
Il2_n_w4_l15 vdd a2_n_w4_l15 1e-08
Xl2_n_w4_l15 a2_n_w4_l15 o2_n_w4_l15 vdd 0 m1_n_w4_l15
Il3_n_w4_l15 vdd a3_n_w4_l15 1e-08
Xl3_n_w4_l15 a3_n_w4_l15 o3_n_w4_l15 vdd 0 m1_n_w4_l15
Il4_n_w4_l15 vdd a4_n_w4_l15 1e-08
Xl4_n_w4_l15 a4_n_w4_l15 o4_n_w4_l15 vdd 0 m1_n_w4_l15
V1_n_w4_l15 c_n_w4_l15 o1_n_w4_l15 0
XC_n_w4_l15 c_n_w4_l15 half vdd 0 unit_pmirror
E2_n_w4_l15 e2_n_w4_l15 0 a2_n_w4_l15 0 1
V2_n_w4_l15 e2_n_w4_l15 o2_n_w4_l15 0
E3_n_w4_l15 e3_n_w4_l15 0 a3_n_w4_l15 0 1
Vs3_n_w4_l15 e3x_n_w4_l15 e3_n_w4_l15 0.01
V3_n_w4_l15 e3x_n_w4_l15 o3_n_w4_l15 0
V4_n_w4_l15 probe o4_n_w4_l15 0
Vx_n_w4_l15 offn x_n_w4_l15 0
Xx_n_w4_l15 x_n_w4_l15 0 0 0 u_n_w4_l15

* N_W0P42_L0P15_K2
Il1_n_w0p42_l0p15_k2 vdd a1_n_w0p42_l0p15_k2 1e-08
Xl1_n_w0p42_l0p15_k2 a1_n_w0p42_l0p15_k2 o1_n_w0p42_l0p15_k2 vdd 0 m1_n_w0p42_l0p15_k2
Il2_n_w0p42_l0p15_k2 vdd a2_n_w0p42_l0p15_k2 1e-08
Xl2_n_w0p42_l0p15_k2 a2_n_w0p42_l0p15_k2 o2_n_w0p42_l0p15_k2 vdd 0 m1_n_w0p42_l0p15_k2
Il3_n_w0p42_l0p15_k2 vdd a3_n_w0p42_l0p15_k2 1e-08
Xl3_n_w0p42_l0p15_k2 a3_n_w0p42_l0p15_k2 o3_n_w0p42_l0p15_k2 vdd 0 m1_n_w0p42_l0p15_k2
Il4_n_w0p42_l0p15_k2 vdd a4_n_w0p42_l0p15_k2 1e-08
Xl4_n_w0p42_l0p15_k2 a4_n_w0p42_l0p15_k2 o4_n_w0p42_l0p15_k2 vdd 0 m1_n_w0p42_l0p15_k2
V1_n_w0p42_l0p15_k2 c_n_w0p42_l0p15_k2 o1_n_w0p42_l0p15_k2 0
XC_n_w0p42_l0p15_k2 c_n_w0p42_l0p15_k2 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15_k2 e2_n_w0p42_l0p15_k2 0 a2_n_w0p42_l0p15_k2 0 1
V2_n_w0p42_l0p15_k2 e2_n_w0p42_l0p15_k2 o2_n_w0p42_l0p15_k2 0
E3_n_w0p42_l0p15_k2 e3_n_w0p42_l0p15_k2 0 a3_n_w0p42_l0p15_k2 0 1
Vs3_n_w0p42_l0p15_k2 e3x_n_w0p42_l0p15_k2 e3_n_w0p42_l0p15_k2 0.01
V3_n_w0p42_l0p15_k2 e3x_n_w0p42_l0p15_k2 o3_n_w0p42_l0p15_k2 0
V4_n_w0p42_l0p15_k2 probe o4_n_w0p42_l0p15_k2 0
Vx_n_w0p42_l0p15_k2 offn x_n_w0p42_l0p15_k2 0
Xx_n_w0p42_l0p15_k2 x_n_w0p42_l0p15_k2 0 0 0 u_n_w0p42_l0p15_k2

* N_W0P42_L0P15_K4
Il1_n_w0p42_l0p15_k4 vdd a1_n_w0p42_l0p15_k4 1e-08
Xl1_n_w0p42_l0p15_k4 a1_n_w0p42_l0p15_k4 o1_n_w0p42_l0p15_k4 vdd 0 m1_n_w0p42_l0p15_k4
Il2_n_w0p42_l0p15_k4 vdd a2_n_w0p42_l0p15_k4 1e-08
Xl2_n_w0p42_l0p15_k4 a2_n_w0p42_l0p15_k4 o2_n_w0p42_l0p15_k4 vdd 0 m1_n_w0p42_l0p15_k4
Il3_n_w0p42_l0p15_k4 vdd a3_n_w0p42_l0p15_k4 1e-08
Xl3_n_w0p42_l0p15_k4 a3_n_w0p42_l0p15_k4 o3_n_w0p42_l0p15_k4 vdd 0 m1_n_w0p42_l0p15_k4
Il4_n_w0p42_l0p15_k4 vdd a4_n_w0p42_l0p15_k4 1e-08
Xl4_n_w0p42_l0p15_k4 a4_n_w0p42_l0p15_k4 o4_n_w0p42_l0p15_k4 vdd 0 m1_n_w0p42_l0p15_k4
V1_n_w0p42_l0p15_k4 c_n_w0p42_l0p15_k4 o1_n_w0p42_l0p15_k4 0
XC_n_w0p42_l0p15_k4 c_n_w0p42_l0p15_k4 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15_k4 e2_n_w0p42_l0p15_k4 0 a2_n_w0p42_l0p15_k4 0 1
V2_n_w0p42_l0p15_k4 e2_n_w0p42_l0p15_k4 o2_n_w0p42_l0p15_k4 0
E3_n_w0p42_l0p15_k4 e3_n_w0p42_l0p15_k4 0 a3_n_w0p42_l0p15_k4 0 1
Vs3_n_w0p42_l0p15_k4 e3x_n_w0p42_l0p15_k4 e3_n_w0p42_l0p15_k4 0.01
V3_n_w0p42_l0p15_k4 e3x_n_w0p42_l0p15_k4 o3_n_w0p42_l0p15_k4 0
V4_n_w0p42_l0p15_k4 probe o4_n_w0p42_l0p15_k4 0
Vx_n_w0p42_l0p15_k4 offn x_n_w0p42_l0p15_k4 0
Xx_n_w0p42_l0p15_k4 x_n_w0p42_l0p15_k4 0 0 0 u_n_w0p42_l0p15_k4

* N_W0P42_L0P15_K8
Il1_n_w0p42_l0p15_k8 vdd a1_n_w0p42_l0p15_k8 1e-08
Xl1_n_w0p42_l0p15_k8 a1_n_w0p42_l0p15_k8 o1_n_w0p42_l0p15_k8 vdd 0 m1_n_w0p42_l0p15_k8
Il2_n_w0p42_l0p15_k8 vdd a2_n_w0p42_l0p15_k8 1e-08
Xl2_n_w0p42_l0p15_k8 a2_n_w0p42_l0p15_k8 o2_n_w0p42_l0p15_k8 vdd 0 m1_n_w0p42_l0p15_k8
Il3_n_w0p42_l0p15_k8 vdd a3_n_w0p42_l0p15_k8 1e-08
Xl3_n_w0p42_l0p15_k8 a3_n_w0p42_l0p15_k8 o3_n_w0p42_l0p15_k8 vdd 0 m1_n_w0p42_l0p15_k8
Il4_n_w0p42_l0p15_k8 vdd a4_n_w0p42_l0p15_k8 1e-08
Xl4_n_w0p42_l0p15_k8 a4_n_w0p42_l0p15_k8 o4_n_w0p42_l0p15_k8 vdd 0 m1_n_w0p42_l0p15_k8
V1_n_w0p42_l0p15_k8 c_n_w0p42_l0p15_k8 o1_n_w0p42_l0p15_k8 0
XC_n_w0p42_l0p15_k8 c_n_w0p42_l0p15_k8 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15_k8 e2_n_w0p42_l0p15_k8 0 a2_n_w0p42_l0p15_k8 0 1
V2_n_w0p42_l0p15_k8 e2_n_w0p42_l0p15_k8 o2_n_w0p42_l0p15_k8 0
E3_n_w0p42_l0p15_k8 e3_n_w0p42_l0p15_k8 0 a3_n_w0p42_l0p15_k8 0 1
Vs3_n_w0p42_l0p15_k8 e3x_n_w0p42_l0p15_k8 e3_n_w0p42_l0p15_k8 0.01
V3_n_w0p42_l0p15_k8 e3x_n_w0p42_l0p15_k8 o3_n_w0p42_l0p15_k8 0
V4_n_w0p42_l0p15_k8 probe o4_n_w0p42_l0p15_k8 0
Vx_n_w0p42_l0p15_k8 offn x_n_w0p42_l0p15_k8 0
Xx_n_w0p42_l0p15_k8 x_n_w0p42_l0p15_k8 0 0 0 u_n_w0p42_l0p15_k8

* N_W0P42_L0P15_K16
Il1_n_w0p42_l0p15_k16 vdd a1_n_w0p42_l0p15_k16 1e-08
Xl1_n_w0p42_l0p15_k16 a1_n_w0p42_l0p15_k16 o1_n_w0p42_l0p15_k16 vdd 0 m1_n_w0p42_l0p15_k16
Il2_n_w0p42_l0p15_k16 vdd a2_n_w0p42_l0p15_k16 1e-08
Xl2_n_w0p42_l0p15_k16 a2_n_w0p42_l0p15_k16 o2_n_w0p42_l0p15_k16 vdd 0 m1_n_w0p42_l0p15_k16
Il3_n_w0p42_l0p15_k16 vdd a3_n_w0p42_l0p15_k16 1e-08
Xl3_n_w0p42_l0p15_k16 a3_n_w0p42_l0p15_k16 o3_n_w0p42_l0p15_k16 vdd 0 m1_n_w0p42_l0p15_k16
Il4_n_w0p42_l0p15_k16 vdd a4_n_w0p42_l0p15_k16 1e-08
Xl4_n_w0p42_l0p15_k16 a4_n_w0p42_l0p15_k16 o4_n_w0p42_l0p15_k16 vdd 0 m1_n_w0p42_l0p15_k16
V1_n_w0p42_l0p15_k16 c_n_w0p42_l0p15_k16 o1_n_w0p42_l0p15_k16 0
XC_n_w0p42_l0p15_k16 c_n_w0p42_l0p15_k16 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15_k16 e2_n_w0p42_l0p15_k16 0 a2_n_w0p42_l0p15_k16 0 1
V2_n_w0p42_l0p15_k16 e2_n_w0p42_l0p15_k16 o2_n_w0p42_l0p15_k16 0
E3_n_w0p42_l0p15_k16 e3_n_w0p42_l0p15_k16 0 a3_n_w0p42_l0p15_k16 0 1
Vs3_n_w0p42_l0p15_k16 e3x_n_w0p42_l0p15_k16 e3_n_w0p42_l0p15_k16 0.01
V3_n_w0p42_l0p15_k16 e3x_n_w0p42_l0p15_k16 o3_n_w0p42_l0p15_k16 0
V4_n_w0p42_l0p15_k16 probe o4_n_w0p42_l0p15_k16 0
Vx_n_w0p42_l0p15_k16 offn x_n_w0p42_l0p15_k16 0
Xx_n_w0p42_l0p15_k16 x_n_w0p42_l0p15_k16 0 0 0 u_n_w0p42_l0p15_k16

* N_W0P42_L0P15_K32
Il1_n_w0p42_l0p15_k32 vdd a1_n_w0p42_l0p15_k32 1e-08
Xl1_n_w0p42_l0p15_k32 a1_n_w0p42_l0p15_k32 o1_n_w0p42_l0p15_k32 vdd 0 m1_n_w0p42_l0p15_k32
Il2_n_w0p42_l0p15_k32 vdd a2_n_w0p42_l0p15_k32 1e-08
Xl2_n_w0p42_l0p15_k32 a2_n_w0p42_l0p15_k32 o2_n_w0p42_l0p15_k32 vdd 0 m1_n_w0p42_l0p15_k32
Il3_n_w0p42_l0p15_k32 vdd a3_n_w0p42_l0p15_k32 1e-08
Xl3_n_w0p42_l0p15_k32 a3_n_w0p42_l0p15_k32 o3_n_w0p42_l0p15_k32 vdd 0 m1_n_w0p42_l0p15_k32
Il4_n_w0p42_l0p15_k32 vdd a4_n_w0p42_l0p15_k32 1e-08
Xl4_n_w0p42_l0p15_k32 a4_n_w0p42_l0p15_k32 o4_n_w0p42_l0p15_k32 vdd 0 m1_n_w0p42_l0p15_k32
V1_n_w0p42_l0p15_k32 c_n_w0p42_l0p15_k32 o1_n_w0p42_l0p15_k32 0
XC_n_w0p42_l0p15_k32 c_n_w0p42_l0p15_k32 half vdd 0 unit_pmirror
E2_n_w0p42_l0p15_k32 e2_n_w0p42_l0p15_k32 0 a2_n_w0p42_l0p15_k32 0 1
V2_n_w0p42_l0p15_k32 e2_n_w0p42_l0p15_k32 o2_n_w0p42_l0p15_k32 0
E3_n_w0p42_l0p15_k32 e3_n_w0p42_l0p15_k32 0 a3_n_w0p42_l0p15_k32 0 1
Vs3_n_w0p42_l0p15_k32 e3x_n_w0p42_l0p15_k32 e3_n_w0p42_l0p15_k32 0.01
V3_n_w0p42_l0p15_k32 e3x_n_w0p42_l0p15_k32 o3_n_w0p42_l0p15_k32 0
V4_n_w0p42_l0p15_k32 probe o4_n_w0p42_l0p15_k32 0
Vx_n_w0p42_l0p15_k32 offn x_n_w0p42_l0p15_k32 0
Xx_n_w0p42_l0p15_k32 x_n_w0p42_l0p15_k32 0 0 0 u_n_w0p42_l0p15_k32

* N_DRAWN
Il1_n_drawn vdd a1_n_drawn 1e-08
Xl1_n_drawn a1_n_drawn o1_n_drawn vdd 0 m1_n_drawn
Il2_n_drawn vdd a2_n_drawn 1e-08
Xl2_n_drawn a2_n_drawn o2_n_drawn vdd 0 m1_n_drawn
Il3_n_drawn vdd a3_n_drawn 1e-08
Xl3_n_drawn a3_n_drawn o3_n_drawn vdd 0 m1_n_drawn
Il4_n_drawn vdd a4_n_drawn 1e-08
Xl4_n_drawn a4_n_drawn o4_n_drawn vdd 0 m1_n_drawn
V1_n_drawn c_n_drawn o1_n_drawn 0
XC_n_drawn c_n_drawn half vdd 0 unit_pmirror
E2_n_drawn e2_n_drawn 0 a2_n_drawn 0 1
V2_n_drawn e2_n_drawn o2_n_drawn 0
E3_n_drawn e3_n_drawn 0 a3_n_drawn 0 1
Vs3_n_drawn e3x_n_drawn e3_n_drawn 0.01
V3_n_drawn e3x_n_drawn o3_n_drawn 0
V4_n_drawn probe o4_n_drawn 0
Vx_n_drawn offn x_n_drawn 0
Xx_n_drawn x_n_drawn 0 0 0 u_n_drawn

* P_W0P42_L0P15
Il1_p_w0p42_l0p15 a1_p_w0p42_l0p15 0 1e-08
Xl1_p_w0p42_l0p15 a1_p_w0p42_l0p15 o1_p_w0p42_l0p15 vdd 0 m1_p_w0p42_l0p15
Il2_p_w0p42_l0p15 a2_p_w0p42_l0p15 0 1e-08
Xl2_p_w0p42_l0p15 a2_p_w0p42_l0p15 o2_p_w0p42_l0p15 vdd 0 m1_p_w0p42_l0p15
Il3_p_w0p42_l0p15 a3_p_w0p42_l0p15 0 1e-08
Xl3_p_w0p42_l0p15 a3_p_w0p42_l0p15 o3_p_w0p42_l0p15 vdd 0 m1_p_w0p42_l0p15
Il4_p_w0p42_l0p15 a4_p_w0p42_l0p15 0 1e-08
Xl4_p_w0p42_l0p15 a4_p_w0p42_l0p15 o4_p_w0p42_l0p15 vdd 0 m1_p_w0p42_l0p15
V1_p_w0p42_l0p15 o1_p_w0p42_l0p15 c_p_w0p42_l0p15 0
XC_p_w0p42_l0p15 c_p_w0p42_l0p15 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15 e2_p_w0p42_l0p15 0 a2_p_w0p42_l0p15 0 1
V2_p_w0p42_l0p15 o2_p_w0p42_l0p15 e2_p_w0p42_l0p15 0
E3_p_w0p42_l0p15 e3_p_w0p42_l0p15 0 a3_p_w0p42_l0p15 0 1
Vs3_p_w0p42_l0p15 e3_p_w0p42_l0p15 e3x_p_w0p42_l0p15 0.01
V3_p_w0p42_l0p15 o3_p_w0p42_l0p15 e3x_p_w0p42_l0p15 0
V4_p_w0p42_l0p15 o4_p_w0p42_l0p15 pprobe 0
Vx_p_w0p42_l0p15 x_p_w0p42_l0p15 offp 0
Xx_p_w0p42_l0p15 x_p_w0p42_l0p15 vdd vdd vdd u_p_w0p42_l0p15

* P_W0P42_L0P5
Il1_p_w0p42_l0p5 a1_p_w0p42_l0p5 0 1e-08
Xl1_p_w0p42_l0p5 a1_p_w0p42_l0p5 o1_p_w0p42_l0p5 vdd 0 m1_p_w0p42_l0p5
Il2_p_w0p42_l0p5 a2_p_w0p42_l0p5 0 1e-08
Xl2_p_w0p42_l0p5 a2_p_w0p42_l0p5 o2_p_w0p42_l0p5 vdd 0 m1_p_w0p42_l0p5
Il3_p_w0p42_l0p5 a3_p_w0p42_l0p5 0 1e-08
Xl3_p_w0p42_l0p5 a3_p_w0p42_l0p5 o3_p_w0p42_l0p5 vdd 0 m1_p_w0p42_l0p5
Il4_p_w0p42_l0p5 a4_p_w0p42_l0p5 0 1e-08
Xl4_p_w0p42_l0p5 a4_p_w0p42_l0p5 o4_p_w0p42_l0p5 vdd 0 m1_p_w0p42_l0p5
V1_p_w0p42_l0p5 o1_p_w0p42_l0p5 c_p_w0p42_l0p5 0
XC_p_w0p42_l0p5 c_p_w0p42_l0p5 half vdd 0 unit_nmirror
E2_p_w0p42_l0p5 e2_p_w0p42_l0p5 0 a2_p_w0p42_l0p5 0 1
V2_p_w0p42_l0p5 o2_p_w0p42_l0p5 e2_p_w0p42_l0p5 0
E3_p_w0p42_l0p5 e3_p_w0p42_l0p5 0 a3_p_w0p42_l0p5 0 1
Vs3_p_w0p42_l0p5 e3_p_w0p42_l0p5 e3x_p_w0p42_l0p5 0.01
V3_p_w0p42_l0p5 o3_p_w0p42_l0p5 e3x_p_w0p42_l0p5 0
V4_p_w0p42_l0p5 o4_p_w0p42_l0p5 pprobe 0
Vx_p_w0p42_l0p5 x_p_w0p42_l0p5 offp 0
Xx_p_w0p42_l0p5 x_p_w0p42_l0p5 vdd vdd vdd u_p_w0p42_l0p5

* P_W0P42_L1
Il1_p_w0p42_l1 a1_p_w0p42_l1 0 1e-08
Xl1_p_w0p42_l1 a1_p_w0p42_l1 o1_p_w0p42_l1 vdd 0 m1_p_w0p42_l1
Il2_p_w0p42_l1 a2_p_w0p42_l1 0 1e-08
Xl2_p_w0p42_l1 a2_p_w0p42_l1 o2_p_w0p42_l1 vdd 0 m1_p_w0p42_l1
Il3_p_w0p42_l1 a3_p_w0p42_l1 0 1e-08
Xl3_p_w0p42_l1 a3_p_w0p42_l1 o3_p_w0p42_l1 vdd 0 m1_p_w0p42_l1
Il4_p_w0p42_l1 a4_p_w0p42_l1 0 1e-08
Xl4_p_w0p42_l1 a4_p_w0p42_l1 o4_p_w0p42_l1 vdd 0 m1_p_w0p42_l1
V1_p_w0p42_l1 o1_p_w0p42_l1 c_p_w0p42_l1 0
XC_p_w0p42_l1 c_p_w0p42_l1 half vdd 0 unit_nmirror
E2_p_w0p42_l1 e2_p_w0p42_l1 0 a2_p_w0p42_l1 0 1
V2_p_w0p42_l1 o2_p_w0p42_l1 e2_p_w0p42_l1 0
E3_p_w0p42_l1 e3_p_w0p42_l1 0 a3_p_w0p42_l1 0 1
Vs3_p_w0p42_l1 e3_p_w0p42_l1 e3x_p_w0p42_l1 0.01
V3_p_w0p42_l1 o3_p_w0p42_l1 e3x_p_w0p42_l1 0
V4_p_w0p42_l1 o4_p_w0p42_l1 pprobe 0
Vx_p_w0p42_l1 x_p_w0p42_l1 offp 0
Xx_p_w0p42_l1 x_p_w0p42_l1 vdd vdd vdd u_p_w0p42_l1

* P_W0P42_L2
Il1_p_w0p42_l2 a1_p_w0p42_l2 0 1e-08
Xl1_p_w0p42_l2 a1_p_w0p42_l2 o1_p_w0p42_l2 vdd 0 m1_p_w0p42_l2
Il2_p_w0p42_l2 a2_p_w0p42_l2 0 1e-08
Xl2_p_w0p42_l2 a2_p_w0p42_l2 o2_p_w0p42_l2 vdd 0 m1_p_w0p42_l2
Il3_p_w0p42_l2 a3_p_w0p42_l2 0 1e-08
Xl3_p_w0p42_l2 a3_p_w0p42_l2 o3_p_w0p42_l2 vdd 0 m1_p_w0p42_l2
Il4_p_w0p42_l2 a4_p_w0p42_l2 0 1e-08
Xl4_p_w0p42_l2 a4_p_w0p42_l2 o4_p_w0p42_l2 vdd 0 m1_p_w0p42_l2
V1_p_w0p42_l2 o1_p_w0p42_l2 c_p_w0p42_l2 0
XC_p_w0p42_l2 c_p_w0p42_l2 half vdd 0 unit_nmirror
E2_p_w0p42_l2 e2_p_w0p42_l2 0 a2_p_w0p42_l2 0 1
V2_p_w0p42_l2 o2_p_w0p42_l2 e2_p_w0p42_l2 0
E3_p_w0p42_l2 e3_p_w0p42_l2 0 a3_p_w0p42_l2 0 1
Vs3_p_w0p42_l2 e3_p_w0p42_l2 e3x_p_w0p42_l2 0.01
V3_p_w0p42_l2 o3_p_w0p42_l2 e3x_p_w0p42_l2 0
V4_p_w0p42_l2 o4_p_w0p42_l2 pprobe 0
Vx_p_w0p42_l2 x_p_w0p42_l2 offp 0
Xx_p_w0p42_l2 x_p_w0p42_l2 vdd vdd vdd u_p_w0p42_l2

* P_W0P42_L4
Il1_p_w0p42_l4 a1_p_w0p42_l4 0 1e-08
Xl1_p_w0p42_l4 a1_p_w0p42_l4 o1_p_w0p42_l4 vdd 0 m1_p_w0p42_l4
Il2_p_w0p42_l4 a2_p_w0p42_l4 0 1e-08
Xl2_p_w0p42_l4 a2_p_w0p42_l4 o2_p_w0p42_l4 vdd 0 m1_p_w0p42_l4
Il3_p_w0p42_l4 a3_p_w0p42_l4 0 1e-08
Xl3_p_w0p42_l4 a3_p_w0p42_l4 o3_p_w0p42_l4 vdd 0 m1_p_w0p42_l4
Il4_p_w0p42_l4 a4_p_w0p42_l4 0 1e-08
Xl4_p_w0p42_l4 a4_p_w0p42_l4 o4_p_w0p42_l4 vdd 0 m1_p_w0p42_l4
V1_p_w0p42_l4 o1_p_w0p42_l4 c_p_w0p42_l4 0
XC_p_w0p42_l4 c_p_w0p42_l4 half vdd 0 unit_nmirror
E2_p_w0p42_l4 e2_p_w0p42_l4 0 a2_p_w0p42_l4 0 1
V2_p_w0p42_l4 o2_p_w0p42_l4 e2_p_w0p42_l4 0
E3_p_w0p42_l4 e3_p_w0p42_l4 0 a3_p_w0p42_l4 0 1
Vs3_p_w0p42_l4 e3_p_w0p42_l4 e3x_p_w0p42_l4 0.01
V3_p_w0p42_l4 o3_p_w0p42_l4 e3x_p_w0p42_l4 0
V4_p_w0p42_l4 o4_p_w0p42_l4 pprobe 0
Vx_p_w0p42_l4 x_p_w0p42_l4 offp 0
Xx_p_w0p42_l4 x_p_w0p42_l4 vdd vdd vdd u_p_w0p42_l4

* P_W0P42_L8
Il1_p_w0p42_l8 a1_p_w0p42_l8 0 1e-08
Xl1_p_w0p42_l8 a1_p_w0p42_l8 o1_p_w0p42_l8 vdd 0 m1_p_w0p42_l8
Il2_p_w0p42_l8 a2_p_w0p42_l8 0 1e-08
Xl2_p_w0p42_l8 a2_p_w0p42_l8 o2_p_w0p42_l8 vdd 0 m1_p_w0p42_l8
Il3_p_w0p42_l8 a3_p_w0p42_l8 0 1e-08
Xl3_p_w0p42_l8 a3_p_w0p42_l8 o3_p_w0p42_l8 vdd 0 m1_p_w0p42_l8
Il4_p_w0p42_l8 a4_p_w0p42_l8 0 1e-08
Xl4_p_w0p42_l8 a4_p_w0p42_l8 o4_p_w0p42_l8 vdd 0 m1_p_w0p42_l8
V1_p_w0p42_l8 o1_p_w0p42_l8 c_p_w0p42_l8 0
XC_p_w0p42_l8 c_p_w0p42_l8 half vdd 0 unit_nmirror
E2_p_w0p42_l8 e2_p_w0p42_l8 0 a2_p_w0p42_l8 0 1
V2_p_w0p42_l8 o2_p_w0p42_l8 e2_p_w0p42_l8 0
E3_p_w0p42_l8 e3_p_w0p42_l8 0 a3_p_w0p42_l8 0 1
Vs3_p_w0p42_l8 e3_p_w0p42_l8 e3x_p_w0p42_l8 0.01
V3_p_w0p42_l8 o3_p_w0p42_l8 e3x_p_w0p42_l8 0
V4_p_w0p42_l8 o4_p_w0p42_l8 pprobe 0
Vx_p_w0p42_l8 x_p_w0p42_l8 offp 0
Xx_p_w0p42_l8 x_p_w0p42_l8 vdd vdd vdd u_p_w0p42_l8

* P_W0P42_L15
Il1_p_w0p42_l15 a1_p_w0p42_l15 0 1e-08
Xl1_p_w0p42_l15 a1_p_w0p42_l15 o1_p_w0p42_l15 vdd 0 m1_p_w0p42_l15
Il2_p_w0p42_l15 a2_p_w0p42_l15 0 1e-08
Xl2_p_w0p42_l15 a2_p_w0p42_l15 o2_p_w0p42_l15 vdd 0 m1_p_w0p42_l15
Il3_p_w0p42_l15 a3_p_w0p42_l15 0 1e-08
Xl3_p_w0p42_l15 a3_p_w0p42_l15 o3_p_w0p42_l15 vdd 0 m1_p_w0p42_l15
Il4_p_w0p42_l15 a4_p_w0p42_l15 0 1e-08
Xl4_p_w0p42_l15 a4_p_w0p42_l15 o4_p_w0p42_l15 vdd 0 m1_p_w0p42_l15
V1_p_w0p42_l15 o1_p_w0p42_l15 c_p_w0p42_l15 0
XC_p_w0p42_l15 c_p_w0p42_l15 half vdd 0 unit_nmirror
E2_p_w0p42_l15 e2_p_w0p42_l15 0 a2_p_w0p42_l15 0 1
V2_p_w0p42_l15 o2_p_w0p42_l15 e2_p_w0p42_l15 0
E3_p_w0p42_l15 e3_p_w0p42_l15 0 a3_p_w0p42_l15 0 1
Vs3_p_w0p42_l15 e3_p_w0p42_l15 e3x_p_w0p42_l15 0.01
V3_p_w0p42_l15 o3_p_w0p42_l15 e3x_p_w0p42_l15 0
V4_p_w0p42_l15 o4_p_w0p42_l15 pprobe 0
Vx_p_w0p42_l15 x_p_w0p42_l15 offp 0
Xx_p_w0p42_l15 x_p_w0p42_l15 vdd vdd vdd u_p_w0p42_l15

* P_W1_L0P15
Il1_p_w1_l0p15 a1_p_w1_l0p15 0 1e-08
Xl1_p_w1_l0p15 a1_p_w1_l0p15 o1_p_w1_l0p15 vdd 0 m1_p_w1_l0p15
Il2_p_w1_l0p15 a2_p_w1_l0p15 0 1e-08
Xl2_p_w1_l0p15 a2_p_w1_l0p15 o2_p_w1_l0p15 vdd 0 m1_p_w1_l0p15
Il3_p_w1_l0p15 a3_p_w1_l0p15 0 1e-08
Xl3_p_w1_l0p15 a3_p_w1_l0p15 o3_p_w1_l0p15 vdd 0 m1_p_w1_l0p15
Il4_p_w1_l0p15 a4_p_w1_l0p15 0 1e-08
Xl4_p_w1_l0p15 a4_p_w1_l0p15 o4_p_w1_l0p15 vdd 0 m1_p_w1_l0p15
V1_p_w1_l0p15 o1_p_w1_l0p15 c_p_w1_l0p15 0
XC_p_w1_l0p15 c_p_w1_l0p15 half vdd 0 unit_nmirror
E2_p_w1_l0p15 e2_p_w1_l0p15 0 a2_p_w1_l0p15 0 1
V2_p_w1_l0p15 o2_p_w1_l0p15 e2_p_w1_l0p15 0
E3_p_w1_l0p15 e3_p_w1_l0p15 0 a3_p_w1_l0p15 0 1
Vs3_p_w1_l0p15 e3_p_w1_l0p15 e3x_p_w1_l0p15 0.01
V3_p_w1_l0p15 o3_p_w1_l0p15 e3x_p_w1_l0p15 0
V4_p_w1_l0p15 o4_p_w1_l0p15 pprobe 0
Vx_p_w1_l0p15 x_p_w1_l0p15 offp 0
Xx_p_w1_l0p15 x_p_w1_l0p15 vdd vdd vdd u_p_w1_l0p15

* P_W1_L0P5
Il1_p_w1_l0p5 a1_p_w1_l0p5 0 1e-08
Xl1_p_w1_l0p5 a1_p_w1_l0p5 o1_p_w1_l0p5 vdd 0 m1_p_w1_l0p5
Il2_p_w1_l0p5 a2_p_w1_l0p5 0 1e-08
Xl2_p_w1_l0p5 a2_p_w1_l0p5 o2_p_w1_l0p5 vdd 0 m1_p_w1_l0p5
Il3_p_w1_l0p5 a3_p_w1_l0p5 0 1e-08
Xl3_p_w1_l0p5 a3_p_w1_l0p5 o3_p_w1_l0p5 vdd 0 m1_p_w1_l0p5
Il4_p_w1_l0p5 a4_p_w1_l0p5 0 1e-08
Xl4_p_w1_l0p5 a4_p_w1_l0p5 o4_p_w1_l0p5 vdd 0 m1_p_w1_l0p5
V1_p_w1_l0p5 o1_p_w1_l0p5 c_p_w1_l0p5 0
XC_p_w1_l0p5 c_p_w1_l0p5 half vdd 0 unit_nmirror
E2_p_w1_l0p5 e2_p_w1_l0p5 0 a2_p_w1_l0p5 0 1
V2_p_w1_l0p5 o2_p_w1_l0p5 e2_p_w1_l0p5 0
E3_p_w1_l0p5 e3_p_w1_l0p5 0 a3_p_w1_l0p5 0 1
Vs3_p_w1_l0p5 e3_p_w1_l0p5 e3x_p_w1_l0p5 0.01
V3_p_w1_l0p5 o3_p_w1_l0p5 e3x_p_w1_l0p5 0
V4_p_w1_l0p5 o4_p_w1_l0p5 pprobe 0
Vx_p_w1_l0p5 x_p_w1_l0p5 offp 0
Xx_p_w1_l0p5 x_p_w1_l0p5 vdd vdd vdd u_p_w1_l0p5

* P_W1_L1
Il1_p_w1_l1 a1_p_w1_l1 0 1e-08
Xl1_p_w1_l1 a1_p_w1_l1 o1_p_w1_l1 vdd 0 m1_p_w1_l1
Il2_p_w1_l1 a2_p_w1_l1 0 1e-08
Xl2_p_w1_l1 a2_p_w1_l1 o2_p_w1_l1 vdd 0 m1_p_w1_l1
Il3_p_w1_l1 a3_p_w1_l1 0 1e-08
Xl3_p_w1_l1 a3_p_w1_l1 o3_p_w1_l1 vdd 0 m1_p_w1_l1
Il4_p_w1_l1 a4_p_w1_l1 0 1e-08
Xl4_p_w1_l1 a4_p_w1_l1 o4_p_w1_l1 vdd 0 m1_p_w1_l1
V1_p_w1_l1 o1_p_w1_l1 c_p_w1_l1 0
XC_p_w1_l1 c_p_w1_l1 half vdd 0 unit_nmirror
E2_p_w1_l1 e2_p_w1_l1 0 a2_p_w1_l1 0 1
V2_p_w1_l1 o2_p_w1_l1 e2_p_w1_l1 0
E3_p_w1_l1 e3_p_w1_l1 0 a3_p_w1_l1 0 1
Vs3_p_w1_l1 e3_p_w1_l1 e3x_p_w1_l1 0.01
V3_p_w1_l1 o3_p_w1_l1 e3x_p_w1_l1 0
V4_p_w1_l1 o4_p_w1_l1 pprobe 0
Vx_p_w1_l1 x_p_w1_l1 offp 0
Xx_p_w1_l1 x_p_w1_l1 vdd vdd vdd u_p_w1_l1

* P_W1_L2
Il1_p_w1_l2 a1_p_w1_l2 0 1e-08
Xl1_p_w1_l2 a1_p_w1_l2 o1_p_w1_l2 vdd 0 m1_p_w1_l2
Il2_p_w1_l2 a2_p_w1_l2 0 1e-08
Xl2_p_w1_l2 a2_p_w1_l2 o2_p_w1_l2 vdd 0 m1_p_w1_l2
Il3_p_w1_l2 a3_p_w1_l2 0 1e-08
Xl3_p_w1_l2 a3_p_w1_l2 o3_p_w1_l2 vdd 0 m1_p_w1_l2
Il4_p_w1_l2 a4_p_w1_l2 0 1e-08
Xl4_p_w1_l2 a4_p_w1_l2 o4_p_w1_l2 vdd 0 m1_p_w1_l2
V1_p_w1_l2 o1_p_w1_l2 c_p_w1_l2 0
XC_p_w1_l2 c_p_w1_l2 half vdd 0 unit_nmirror
E2_p_w1_l2 e2_p_w1_l2 0 a2_p_w1_l2 0 1
V2_p_w1_l2 o2_p_w1_l2 e2_p_w1_l2 0
E3_p_w1_l2 e3_p_w1_l2 0 a3_p_w1_l2 0 1
Vs3_p_w1_l2 e3_p_w1_l2 e3x_p_w1_l2 0.01
V3_p_w1_l2 o3_p_w1_l2 e3x_p_w1_l2 0
V4_p_w1_l2 o4_p_w1_l2 pprobe 0
Vx_p_w1_l2 x_p_w1_l2 offp 0
Xx_p_w1_l2 x_p_w1_l2 vdd vdd vdd u_p_w1_l2

* P_W1_L4
Il1_p_w1_l4 a1_p_w1_l4 0 1e-08
Xl1_p_w1_l4 a1_p_w1_l4 o1_p_w1_l4 vdd 0 m1_p_w1_l4
Il2_p_w1_l4 a2_p_w1_l4 0 1e-08
Xl2_p_w1_l4 a2_p_w1_l4 o2_p_w1_l4 vdd 0 m1_p_w1_l4
Il3_p_w1_l4 a3_p_w1_l4 0 1e-08
Xl3_p_w1_l4 a3_p_w1_l4 o3_p_w1_l4 vdd 0 m1_p_w1_l4
Il4_p_w1_l4 a4_p_w1_l4 0 1e-08
Xl4_p_w1_l4 a4_p_w1_l4 o4_p_w1_l4 vdd 0 m1_p_w1_l4
V1_p_w1_l4 o1_p_w1_l4 c_p_w1_l4 0
XC_p_w1_l4 c_p_w1_l4 half vdd 0 unit_nmirror
E2_p_w1_l4 e2_p_w1_l4 0 a2_p_w1_l4 0 1
V2_p_w1_l4 o2_p_w1_l4 e2_p_w1_l4 0
E3_p_w1_l4 e3_p_w1_l4 0 a3_p_w1_l4 0 1
Vs3_p_w1_l4 e3_p_w1_l4 e3x_p_w1_l4 0.01
V3_p_w1_l4 o3_p_w1_l4 e3x_p_w1_l4 0
V4_p_w1_l4 o4_p_w1_l4 pprobe 0
Vx_p_w1_l4 x_p_w1_l4 offp 0
Xx_p_w1_l4 x_p_w1_l4 vdd vdd vdd u_p_w1_l4

* P_W1_L8
Il1_p_w1_l8 a1_p_w1_l8 0 1e-08
Xl1_p_w1_l8 a1_p_w1_l8 o1_p_w1_l8 vdd 0 m1_p_w1_l8
Il2_p_w1_l8 a2_p_w1_l8 0 1e-08
Xl2_p_w1_l8 a2_p_w1_l8 o2_p_w1_l8 vdd 0 m1_p_w1_l8
Il3_p_w1_l8 a3_p_w1_l8 0 1e-08
Xl3_p_w1_l8 a3_p_w1_l8 o3_p_w1_l8 vdd 0 m1_p_w1_l8
Il4_p_w1_l8 a4_p_w1_l8 0 1e-08
Xl4_p_w1_l8 a4_p_w1_l8 o4_p_w1_l8 vdd 0 m1_p_w1_l8
V1_p_w1_l8 o1_p_w1_l8 c_p_w1_l8 0
XC_p_w1_l8 c_p_w1_l8 half vdd 0 unit_nmirror
E2_p_w1_l8 e2_p_w1_l8 0 a2_p_w1_l8 0 1
V2_p_w1_l8 o2_p_w1_l8 e2_p_w1_l8 0
E3_p_w1_l8 e3_p_w1_l8 0 a3_p_w1_l8 0 1
Vs3_p_w1_l8 e3_p_w1_l8 e3x_p_w1_l8 0.01
V3_p_w1_l8 o3_p_w1_l8 e3x_p_w1_l8 0
V4_p_w1_l8 o4_p_w1_l8 pprobe 0
Vx_p_w1_l8 x_p_w1_l8 offp 0
Xx_p_w1_l8 x_p_w1_l8 vdd vdd vdd u_p_w1_l8

* P_W1_L15
Il1_p_w1_l15 a1_p_w1_l15 0 1e-08
Xl1_p_w1_l15 a1_p_w1_l15 o1_p_w1_l15 vdd 0 m1_p_w1_l15
Il2_p_w1_l15 a2_p_w1_l15 0 1e-08
Xl2_p_w1_l15 a2_p_w1_l15 o2_p_w1_l15 vdd 0 m1_p_w1_l15
Il3_p_w1_l15 a3_p_w1_l15 0 1e-08
Xl3_p_w1_l15 a3_p_w1_l15 o3_p_w1_l15 vdd 0 m1_p_w1_l15
Il4_p_w1_l15 a4_p_w1_l15 0 1e-08
Xl4_p_w1_l15 a4_p_w1_l15 o4_p_w1_l15 vdd 0 m1_p_w1_l15
V1_p_w1_l15 o1_p_w1_l15 c_p_w1_l15 0
XC_p_w1_l15 c_p_w1_l15 half vdd 0 unit_nmirror
E2_p_w1_l15 e2_p_w1_l15 0 a2_p_w1_l15 0 1
V2_p_w1_l15 o2_p_w1_l15 e2_p_w1_l15 0
E3_p_w1_l15 e3_p_w1_l15 0 a3_p_w1_l15 0 1
Vs3_p_w1_l15 e3_p_w1_l15 e3x_p_w1_l15 0.01
V3_p_w1_l15 o3_p_w1_l15 e3x_p_w1_l15 0
V4_p_w1_l15 o4_p_w1_l15 pprobe 0
Vx_p_w1_l15 x_p_w1_l15 offp 0
Xx_p_w1_l15 x_p_w1_l15 vdd vdd vdd u_p_w1_l15

* P_W4_L0P15
Il1_p_w4_l0p15 a1_p_w4_l0p15 0 1e-08
Xl1_p_w4_l0p15 a1_p_w4_l0p15 o1_p_w4_l0p15 vdd 0 m1_p_w4_l0p15
Il2_p_w4_l0p15 a2_p_w4_l0p15 0 1e-08
Xl2_p_w4_l0p15 a2_p_w4_l0p15 o2_p_w4_l0p15 vdd 0 m1_p_w4_l0p15
Il3_p_w4_l0p15 a3_p_w4_l0p15 0 1e-08
Xl3_p_w4_l0p15 a3_p_w4_l0p15 o3_p_w4_l0p15 vdd 0 m1_p_w4_l0p15
Il4_p_w4_l0p15 a4_p_w4_l0p15 0 1e-08
Xl4_p_w4_l0p15 a4_p_w4_l0p15 o4_p_w4_l0p15 vdd 0 m1_p_w4_l0p15
V1_p_w4_l0p15 o1_p_w4_l0p15 c_p_w4_l0p15 0
XC_p_w4_l0p15 c_p_w4_l0p15 half vdd 0 unit_nmirror
E2_p_w4_l0p15 e2_p_w4_l0p15 0 a2_p_w4_l0p15 0 1
V2_p_w4_l0p15 o2_p_w4_l0p15 e2_p_w4_l0p15 0
E3_p_w4_l0p15 e3_p_w4_l0p15 0 a3_p_w4_l0p15 0 1
Vs3_p_w4_l0p15 e3_p_w4_l0p15 e3x_p_w4_l0p15 0.01
V3_p_w4_l0p15 o3_p_w4_l0p15 e3x_p_w4_l0p15 0
V4_p_w4_l0p15 o4_p_w4_l0p15 pprobe 0
Vx_p_w4_l0p15 x_p_w4_l0p15 offp 0
Xx_p_w4_l0p15 x_p_w4_l0p15 vdd vdd vdd u_p_w4_l0p15

* P_W4_L0P5
Il1_p_w4_l0p5 a1_p_w4_l0p5 0 1e-08
Xl1_p_w4_l0p5 a1_p_w4_l0p5 o1_p_w4_l0p5 vdd 0 m1_p_w4_l0p5
Il2_p_w4_l0p5 a2_p_w4_l0p5 0 1e-08
Xl2_p_w4_l0p5 a2_p_w4_l0p5 o2_p_w4_l0p5 vdd 0 m1_p_w4_l0p5
Il3_p_w4_l0p5 a3_p_w4_l0p5 0 1e-08
Xl3_p_w4_l0p5 a3_p_w4_l0p5 o3_p_w4_l0p5 vdd 0 m1_p_w4_l0p5
Il4_p_w4_l0p5 a4_p_w4_l0p5 0 1e-08
Xl4_p_w4_l0p5 a4_p_w4_l0p5 o4_p_w4_l0p5 vdd 0 m1_p_w4_l0p5
V1_p_w4_l0p5 o1_p_w4_l0p5 c_p_w4_l0p5 0
XC_p_w4_l0p5 c_p_w4_l0p5 half vdd 0 unit_nmirror
E2_p_w4_l0p5 e2_p_w4_l0p5 0 a2_p_w4_l0p5 0 1
V2_p_w4_l0p5 o2_p_w4_l0p5 e2_p_w4_l0p5 0
E3_p_w4_l0p5 e3_p_w4_l0p5 0 a3_p_w4_l0p5 0 1
Vs3_p_w4_l0p5 e3_p_w4_l0p5 e3x_p_w4_l0p5 0.01
V3_p_w4_l0p5 o3_p_w4_l0p5 e3x_p_w4_l0p5 0
V4_p_w4_l0p5 o4_p_w4_l0p5 pprobe 0
Vx_p_w4_l0p5 x_p_w4_l0p5 offp 0
Xx_p_w4_l0p5 x_p_w4_l0p5 vdd vdd vdd u_p_w4_l0p5

* P_W4_L1
Il1_p_w4_l1 a1_p_w4_l1 0 1e-08
Xl1_p_w4_l1 a1_p_w4_l1 o1_p_w4_l1 vdd 0 m1_p_w4_l1
Il2_p_w4_l1 a2_p_w4_l1 0 1e-08
Xl2_p_w4_l1 a2_p_w4_l1 o2_p_w4_l1 vdd 0 m1_p_w4_l1
Il3_p_w4_l1 a3_p_w4_l1 0 1e-08
Xl3_p_w4_l1 a3_p_w4_l1 o3_p_w4_l1 vdd 0 m1_p_w4_l1
Il4_p_w4_l1 a4_p_w4_l1 0 1e-08
Xl4_p_w4_l1 a4_p_w4_l1 o4_p_w4_l1 vdd 0 m1_p_w4_l1
V1_p_w4_l1 o1_p_w4_l1 c_p_w4_l1 0
XC_p_w4_l1 c_p_w4_l1 half vdd 0 unit_nmirror
E2_p_w4_l1 e2_p_w4_l1 0 a2_p_w4_l1 0 1
V2_p_w4_l1 o2_p_w4_l1 e2_p_w4_l1 0
E3_p_w4_l1 e3_p_w4_l1 0 a3_p_w4_l1 0 1
Vs3_p_w4_l1 e3_p_w4_l1 e3x_p_w4_l1 0.01
V3_p_w4_l1 o3_p_w4_l1 e3x_p_w4_l1 0
V4_p_w4_l1 o4_p_w4_l1 pprobe 0
Vx_p_w4_l1 x_p_w4_l1 offp 0
Xx_p_w4_l1 x_p_w4_l1 vdd vdd vdd u_p_w4_l1

* P_W4_L2
Il1_p_w4_l2 a1_p_w4_l2 0 1e-08
Xl1_p_w4_l2 a1_p_w4_l2 o1_p_w4_l2 vdd 0 m1_p_w4_l2
Il2_p_w4_l2 a2_p_w4_l2 0 1e-08
Xl2_p_w4_l2 a2_p_w4_l2 o2_p_w4_l2 vdd 0 m1_p_w4_l2
Il3_p_w4_l2 a3_p_w4_l2 0 1e-08
Xl3_p_w4_l2 a3_p_w4_l2 o3_p_w4_l2 vdd 0 m1_p_w4_l2
Il4_p_w4_l2 a4_p_w4_l2 0 1e-08
Xl4_p_w4_l2 a4_p_w4_l2 o4_p_w4_l2 vdd 0 m1_p_w4_l2
V1_p_w4_l2 o1_p_w4_l2 c_p_w4_l2 0
XC_p_w4_l2 c_p_w4_l2 half vdd 0 unit_nmirror
E2_p_w4_l2 e2_p_w4_l2 0 a2_p_w4_l2 0 1
V2_p_w4_l2 o2_p_w4_l2 e2_p_w4_l2 0
E3_p_w4_l2 e3_p_w4_l2 0 a3_p_w4_l2 0 1
Vs3_p_w4_l2 e3_p_w4_l2 e3x_p_w4_l2 0.01
V3_p_w4_l2 o3_p_w4_l2 e3x_p_w4_l2 0
V4_p_w4_l2 o4_p_w4_l2 pprobe 0
Vx_p_w4_l2 x_p_w4_l2 offp 0
Xx_p_w4_l2 x_p_w4_l2 vdd vdd vdd u_p_w4_l2

* P_W4_L4
Il1_p_w4_l4 a1_p_w4_l4 0 1e-08
Xl1_p_w4_l4 a1_p_w4_l4 o1_p_w4_l4 vdd 0 m1_p_w4_l4
Il2_p_w4_l4 a2_p_w4_l4 0 1e-08
Xl2_p_w4_l4 a2_p_w4_l4 o2_p_w4_l4 vdd 0 m1_p_w4_l4
Il3_p_w4_l4 a3_p_w4_l4 0 1e-08
Xl3_p_w4_l4 a3_p_w4_l4 o3_p_w4_l4 vdd 0 m1_p_w4_l4
Il4_p_w4_l4 a4_p_w4_l4 0 1e-08
Xl4_p_w4_l4 a4_p_w4_l4 o4_p_w4_l4 vdd 0 m1_p_w4_l4
V1_p_w4_l4 o1_p_w4_l4 c_p_w4_l4 0
XC_p_w4_l4 c_p_w4_l4 half vdd 0 unit_nmirror
E2_p_w4_l4 e2_p_w4_l4 0 a2_p_w4_l4 0 1
V2_p_w4_l4 o2_p_w4_l4 e2_p_w4_l4 0
E3_p_w4_l4 e3_p_w4_l4 0 a3_p_w4_l4 0 1
Vs3_p_w4_l4 e3_p_w4_l4 e3x_p_w4_l4 0.01
V3_p_w4_l4 o3_p_w4_l4 e3x_p_w4_l4 0
V4_p_w4_l4 o4_p_w4_l4 pprobe 0
Vx_p_w4_l4 x_p_w4_l4 offp 0
Xx_p_w4_l4 x_p_w4_l4 vdd vdd vdd u_p_w4_l4

* P_W4_L8
Il1_p_w4_l8 a1_p_w4_l8 0 1e-08
Xl1_p_w4_l8 a1_p_w4_l8 o1_p_w4_l8 vdd 0 m1_p_w4_l8
Il2_p_w4_l8 a2_p_w4_l8 0 1e-08
Xl2_p_w4_l8 a2_p_w4_l8 o2_p_w4_l8 vdd 0 m1_p_w4_l8
Il3_p_w4_l8 a3_p_w4_l8 0 1e-08
Xl3_p_w4_l8 a3_p_w4_l8 o3_p_w4_l8 vdd 0 m1_p_w4_l8
Il4_p_w4_l8 a4_p_w4_l8 0 1e-08
Xl4_p_w4_l8 a4_p_w4_l8 o4_p_w4_l8 vdd 0 m1_p_w4_l8
V1_p_w4_l8 o1_p_w4_l8 c_p_w4_l8 0
XC_p_w4_l8 c_p_w4_l8 half vdd 0 unit_nmirror
E2_p_w4_l8 e2_p_w4_l8 0 a2_p_w4_l8 0 1
V2_p_w4_l8 o2_p_w4_l8 e2_p_w4_l8 0
E3_p_w4_l8 e3_p_w4_l8 0 a3_p_w4_l8 0 1
Vs3_p_w4_l8 e3_p_w4_l8 e3x_p_w4_l8 0.01
V3_p_w4_l8 o3_p_w4_l8 e3x_p_w4_l8 0
V4_p_w4_l8 o4_p_w4_l8 pprobe 0
Vx_p_w4_l8 x_p_w4_l8 offp 0
Xx_p_w4_l8 x_p_w4_l8 vdd vdd vdd u_p_w4_l8

* P_W4_L15
Il1_p_w4_l15 a1_p_w4_l15 0 1e-08
Xl1_p_w4_l15 a1_p_w4_l15 o1_p_w4_l15 vdd 0 m1_p_w4_l15
Il2_p_w4_l15 a2_p_w4_l15 0 1e-08
Xl2_p_w4_l15 a2_p_w4_l15 o2_p_w4_l15 vdd 0 m1_p_w4_l15
Il3_p_w4_l15 a3_p_w4_l15 0 1e-08
Xl3_p_w4_l15 a3_p_w4_l15 o3_p_w4_l15 vdd 0 m1_p_w4_l15
Il4_p_w4_l15 a4_p_w4_l15 0 1e-08
Xl4_p_w4_l15 a4_p_w4_l15 o4_p_w4_l15 vdd 0 m1_p_w4_l15
V1_p_w4_l15 o1_p_w4_l15 c_p_w4_l15 0
XC_p_w4_l15 c_p_w4_l15 half vdd 0 unit_nmirror
E2_p_w4_l15 e2_p_w4_l15 0 a2_p_w4_l15 0 1
V2_p_w4_l15 o2_p_w4_l15 e2_p_w4_l15 0
E3_p_w4_l15 e3_p_w4_l15 0 a3_p_w4_l15 0 1
Vs3_p_w4_l15 e3_p_w4_l15 e3x_p_w4_l15 0.01
V3_p_w4_l15 o3_p_w4_l15 e3x_p_w4_l15 0
V4_p_w4_l15 o4_p_w4_l15 pprobe 0
Vx_p_w4_l15 x_p_w4_l15 offp 0
Xx_p_w4_l15 x_p_w4_l15 vdd vdd vdd u_p_w4_l15

* P_W0P42_L0P15_K2
Il1_p_w0p42_l0p15_k2 a1_p_w0p42_l0p15_k2 0 1e-08
Xl1_p_w0p42_l0p15_k2 a1_p_w0p42_l0p15_k2 o1_p_w0p42_l0p15_k2 vdd 0 m1_p_w0p42_l0p15_k2
Il2_p_w0p42_l0p15_k2 a2_p_w0p42_l0p15_k2 0 1e-08
Xl2_p_w0p42_l0p15_k2 a2_p_w0p42_l0p15_k2 o2_p_w0p42_l0p15_k2 vdd 0 m1_p_w0p42_l0p15_k2
Il3_p_w0p42_l0p15_k2 a3_p_w0p42_l0p15_k2 0 1e-08
Xl3_p_w0p42_l0p15_k2 a3_p_w0p42_l0p15_k2 o3_p_w0p42_l0p15_k2 vdd 0 m1_p_w0p42_l0p15_k2
Il4_p_w0p42_l0p15_k2 a4_p_w0p42_l0p15_k2 0 1e-08
Xl4_p_w0p42_l0p15_k2 a4_p_w0p42_l0p15_k2 o4_p_w0p42_l0p15_k2 vdd 0 m1_p_w0p42_l0p15_k2
V1_p_w0p42_l0p15_k2 o1_p_w0p42_l0p15_k2 c_p_w0p42_l0p15_k2 0
XC_p_w0p42_l0p15_k2 c_p_w0p42_l0p15_k2 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15_k2 e2_p_w0p42_l0p15_k2 0 a2_p_w0p42_l0p15_k2 0 1
V2_p_w0p42_l0p15_k2 o2_p_w0p42_l0p15_k2 e2_p_w0p42_l0p15_k2 0
E3_p_w0p42_l0p15_k2 e3_p_w0p42_l0p15_k2 0 a3_p_w0p42_l0p15_k2 0 1
Vs3_p_w0p42_l0p15_k2 e3_p_w0p42_l0p15_k2 e3x_p_w0p42_l0p15_k2 0.01
V3_p_w0p42_l0p15_k2 o3_p_w0p42_l0p15_k2 e3x_p_w0p42_l0p15_k2 0
V4_p_w0p42_l0p15_k2 o4_p_w0p42_l0p15_k2 pprobe 0
Vx_p_w0p42_l0p15_k2 x_p_w0p42_l0p15_k2 offp 0
Xx_p_w0p42_l0p15_k2 x_p_w0p42_l0p15_k2 vdd vdd vdd u_p_w0p42_l0p15_k2

* P_W0P42_L0P15_K4
Il1_p_w0p42_l0p15_k4 a1_p_w0p42_l0p15_k4 0 1e-08
Xl1_p_w0p42_l0p15_k4 a1_p_w0p42_l0p15_k4 o1_p_w0p42_l0p15_k4 vdd 0 m1_p_w0p42_l0p15_k4
Il2_p_w0p42_l0p15_k4 a2_p_w0p42_l0p15_k4 0 1e-08
Xl2_p_w0p42_l0p15_k4 a2_p_w0p42_l0p15_k4 o2_p_w0p42_l0p15_k4 vdd 0 m1_p_w0p42_l0p15_k4
Il3_p_w0p42_l0p15_k4 a3_p_w0p42_l0p15_k4 0 1e-08
Xl3_p_w0p42_l0p15_k4 a3_p_w0p42_l0p15_k4 o3_p_w0p42_l0p15_k4 vdd 0 m1_p_w0p42_l0p15_k4
Il4_p_w0p42_l0p15_k4 a4_p_w0p42_l0p15_k4 0 1e-08
Xl4_p_w0p42_l0p15_k4 a4_p_w0p42_l0p15_k4 o4_p_w0p42_l0p15_k4 vdd 0 m1_p_w0p42_l0p15_k4
V1_p_w0p42_l0p15_k4 o1_p_w0p42_l0p15_k4 c_p_w0p42_l0p15_k4 0
XC_p_w0p42_l0p15_k4 c_p_w0p42_l0p15_k4 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15_k4 e2_p_w0p42_l0p15_k4 0 a2_p_w0p42_l0p15_k4 0 1
V2_p_w0p42_l0p15_k4 o2_p_w0p42_l0p15_k4 e2_p_w0p42_l0p15_k4 0
E3_p_w0p42_l0p15_k4 e3_p_w0p42_l0p15_k4 0 a3_p_w0p42_l0p15_k4 0 1
Vs3_p_w0p42_l0p15_k4 e3_p_w0p42_l0p15_k4 e3x_p_w0p42_l0p15_k4 0.01
V3_p_w0p42_l0p15_k4 o3_p_w0p42_l0p15_k4 e3x_p_w0p42_l0p15_k4 0
V4_p_w0p42_l0p15_k4 o4_p_w0p42_l0p15_k4 pprobe 0
Vx_p_w0p42_l0p15_k4 x_p_w0p42_l0p15_k4 offp 0
Xx_p_w0p42_l0p15_k4 x_p_w0p42_l0p15_k4 vdd vdd vdd u_p_w0p42_l0p15_k4

* P_W0P42_L0P15_K8
Il1_p_w0p42_l0p15_k8 a1_p_w0p42_l0p15_k8 0 1e-08
Xl1_p_w0p42_l0p15_k8 a1_p_w0p42_l0p15_k8 o1_p_w0p42_l0p15_k8 vdd 0 m1_p_w0p42_l0p15_k8
Il2_p_w0p42_l0p15_k8 a2_p_w0p42_l0p15_k8 0 1e-08
Xl2_p_w0p42_l0p15_k8 a2_p_w0p42_l0p15_k8 o2_p_w0p42_l0p15_k8 vdd 0 m1_p_w0p42_l0p15_k8
Il3_p_w0p42_l0p15_k8 a3_p_w0p42_l0p15_k8 0 1e-08
Xl3_p_w0p42_l0p15_k8 a3_p_w0p42_l0p15_k8 o3_p_w0p42_l0p15_k8 vdd 0 m1_p_w0p42_l0p15_k8
Il4_p_w0p42_l0p15_k8 a4_p_w0p42_l0p15_k8 0 1e-08
Xl4_p_w0p42_l0p15_k8 a4_p_w0p42_l0p15_k8 o4_p_w0p42_l0p15_k8 vdd 0 m1_p_w0p42_l0p15_k8
V1_p_w0p42_l0p15_k8 o1_p_w0p42_l0p15_k8 c_p_w0p42_l0p15_k8 0
XC_p_w0p42_l0p15_k8 c_p_w0p42_l0p15_k8 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15_k8 e2_p_w0p42_l0p15_k8 0 a2_p_w0p42_l0p15_k8 0 1
V2_p_w0p42_l0p15_k8 o2_p_w0p42_l0p15_k8 e2_p_w0p42_l0p15_k8 0
E3_p_w0p42_l0p15_k8 e3_p_w0p42_l0p15_k8 0 a3_p_w0p42_l0p15_k8 0 1
Vs3_p_w0p42_l0p15_k8 e3_p_w0p42_l0p15_k8 e3x_p_w0p42_l0p15_k8 0.01
V3_p_w0p42_l0p15_k8 o3_p_w0p42_l0p15_k8 e3x_p_w0p42_l0p15_k8 0
V4_p_w0p42_l0p15_k8 o4_p_w0p42_l0p15_k8 pprobe 0
Vx_p_w0p42_l0p15_k8 x_p_w0p42_l0p15_k8 offp 0
Xx_p_w0p42_l0p15_k8 x_p_w0p42_l0p15_k8 vdd vdd vdd u_p_w0p42_l0p15_k8

* P_W0P42_L0P15_K16
Il1_p_w0p42_l0p15_k16 a1_p_w0p42_l0p15_k16 0 1e-08
Xl1_p_w0p42_l0p15_k16 a1_p_w0p42_l0p15_k16 o1_p_w0p42_l0p15_k16 vdd 0 m1_p_w0p42_l0p15_k16
Il2_p_w0p42_l0p15_k16 a2_p_w0p42_l0p15_k16 0 1e-08
Xl2_p_w0p42_l0p15_k16 a2_p_w0p42_l0p15_k16 o2_p_w0p42_l0p15_k16 vdd 0 m1_p_w0p42_l0p15_k16
Il3_p_w0p42_l0p15_k16 a3_p_w0p42_l0p15_k16 0 1e-08
Xl3_p_w0p42_l0p15_k16 a3_p_w0p42_l0p15_k16 o3_p_w0p42_l0p15_k16 vdd 0 m1_p_w0p42_l0p15_k16
Il4_p_w0p42_l0p15_k16 a4_p_w0p42_l0p15_k16 0 1e-08
Xl4_p_w0p42_l0p15_k16 a4_p_w0p42_l0p15_k16 o4_p_w0p42_l0p15_k16 vdd 0 m1_p_w0p42_l0p15_k16
V1_p_w0p42_l0p15_k16 o1_p_w0p42_l0p15_k16 c_p_w0p42_l0p15_k16 0
XC_p_w0p42_l0p15_k16 c_p_w0p42_l0p15_k16 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15_k16 e2_p_w0p42_l0p15_k16 0 a2_p_w0p42_l0p15_k16 0 1
V2_p_w0p42_l0p15_k16 o2_p_w0p42_l0p15_k16 e2_p_w0p42_l0p15_k16 0
E3_p_w0p42_l0p15_k16 e3_p_w0p42_l0p15_k16 0 a3_p_w0p42_l0p15_k16 0 1
Vs3_p_w0p42_l0p15_k16 e3_p_w0p42_l0p15_k16 e3x_p_w0p42_l0p15_k16 0.01
V3_p_w0p42_l0p15_k16 o3_p_w0p42_l0p15_k16 e3x_p_w0p42_l0p15_k16 0
V4_p_w0p42_l0p15_k16 o4_p_w0p42_l0p15_k16 pprobe 0
Vx_p_w0p42_l0p15_k16 x_p_w0p42_l0p15_k16 offp 0
Xx_p_w0p42_l0p15_k16 x_p_w0p42_l0p15_k16 vdd vdd vdd u_p_w0p42_l0p15_k16

* P_W0P42_L0P15_K32
Il1_p_w0p42_l0p15_k32 a1_p_w0p42_l0p15_k32 0 1e-08
Xl1_p_w0p42_l0p15_k32 a1_p_w0p42_l0p15_k32 o1_p_w0p42_l0p15_k32 vdd 0 m1_p_w0p42_l0p15_k32
Il2_p_w0p42_l0p15_k32 a2_p_w0p42_l0p15_k32 0 1e-08
Xl2_p_w0p42_l0p15_k32 a2_p_w0p42_l0p15_k32 o2_p_w0p42_l0p15_k32 vdd 0 m1_p_w0p42_l0p15_k32
Il3_p_w0p42_l0p15_k32 a3_p_w0p42_l0p15_k32 0 1e-08
Xl3_p_w0p42_l0p15_k32 a3_p_w0p42_l0p15_k32 o3_p_w0p42_l0p15_k32 vdd 0 m1_p_w0p42_l0p15_k32
Il4_p_w0p42_l0p15_k32 a4_p_w0p42_l0p15_k32 0 1e-08
Xl4_p_w0p42_l0p15_k32 a4_p_w0p42_l0p15_k32 o4_p_w0p42_l0p15_k32 vdd 0 m1_p_w0p42_l0p15_k32
V1_p_w0p42_l0p15_k32 o1_p_w0p42_l0p15_k32 c_p_w0p42_l0p15_k32 0
XC_p_w0p42_l0p15_k32 c_p_w0p42_l0p15_k32 half vdd 0 unit_nmirror
E2_p_w0p42_l0p15_k32 e2_p_w0p42_l0p15_k32 0 a2_p_w0p42_l0p15_k32 0 1
V2_p_w0p42_l0p15_k32 o2_p_w0p42_l0p15_k32 e2_p_w0p42_l0p15_k32 0
E3_p_w0p42_l0p15_k32 e3_p_w0p42_l0p15_k32 0 a3_p_w0p42_l0p15_k32 0 1
Vs3_p_w0p42_l0p15_k32 e3_p_w0p42_l0p15_k32 e3x_p_w0p42_l0p15_k32 0.01
V3_p_w0p42_l0p15_k32 o3_p_w0p42_l0p15_k32 e3x_p_w0p42_l0p15_k32 0
V4_p_w0p42_l0p15_k32 o4_p_w0p42_l0p15_k32 pprobe 0
Vx_p_w0p42_l0p15_k32 x_p_w0p42_l0p15_k32 offp 0
Xx_p_w0p42_l0p15_k32 x_p_w0p42_l0p15_k32 vdd vdd vdd u_p_w0p42_l0p15_k32

* P_DRAWN
Il1_p_drawn a1_p_drawn 0 1e-08
Xl1_p_drawn a1_p_drawn o1_p_drawn vdd 0 m1_p_drawn
Il2_p_drawn a2_p_drawn 0 1e-08
Xl2_p_drawn a2_p_drawn o2_p_drawn vdd 0 m1_p_drawn
Il3_p_drawn a3_p_drawn 0 1e-08
Xl3_p_drawn a3_p_drawn o3_p_drawn vdd 0 m1_p_drawn
Il4_p_drawn a4_p_drawn 0 1e-08
Xl4_p_drawn a4_p_drawn o4_p_drawn vdd 0 m1_p_drawn
V1_p_drawn o1_p_drawn c_p_drawn 0
XC_p_drawn c_p_drawn half vdd 0 unit_nmirror
E2_p_drawn e2_p_drawn 0 a2_p_drawn 0 1
V2_p_drawn o2_p_drawn e2_p_drawn 0
E3_p_drawn e3_p_drawn 0 a3_p_drawn 0 1
Vs3_p_drawn e3_p_drawn e3x_p_drawn 0.01
V3_p_drawn o3_p_drawn e3x_p_drawn 0
V4_p_drawn o4_p_drawn pprobe 0
Vx_p_drawn x_p_drawn offp 0
Xx_p_drawn x_p_drawn vdd vdd vdd u_p_drawn

