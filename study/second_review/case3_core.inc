* case3_core: buffered-gate NMOS twiddle 17:(4 x 12), the lead's probe of the plan, section 2.1
* unit sky130_fd_pr__nfet_01v8 W/L = 2/7.5 um; input X (drain of the 17 units), gate node G
* driven by an NMOS source follower (nfet 2/1 um, drain VDD, gate X, source G, 10 uA ideal
* bias from G to ground); 0.5 pF MIM (sky130_fd_pr__cap_mim_m3_1 15.66 x 15.66 um) at X;
* four 12-unit output branches, each into vob (0.9 V) through its own 0 V ammeter va1..va4.
*   d V(X)/dt = (Iin - I_M1(V(G))) / C_X          (integrator, gm1/C_X)
*   V(G) follows V(X) - VGS_f with pole gm_f/C_G   (C_G: 65 unit gates)
.param ib=10u cx_w=15.66 fw=2 fl=1
.subckt tw x g vdd vob lbk=1e-12 cbk=1e-18 acinj=0
Xmi x g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=17
Xo1 o1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=12
Xo2 o2 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=12
Xo3 o3 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=12
Xo4 o4 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=12
Va1 vob o1 0
Va2 vob o2 0
Va3 vob o3 0
Va4 vob o4 0
Xmf vdd xf g 0 sky130_fd_pr__nfet_01v8 w={fw} l={fl} m=1
* loop-break point for the AC loop gain: the follower's gate xf, joined to x at DC
Lbk x xf {lbk}
Cbk xf inj {cbk}
Vinj inj 0 dc 0 ac {acinj}
Ib g 0 {ib}
Xcx x 0 sky130_fd_pr__cap_mim_m3_1 w={cx_w} l={cx_w} mult=1
.ends
