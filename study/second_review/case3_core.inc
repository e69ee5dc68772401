* buffered-gate NMOS twiddle 17:(4 x 12), the architecture, section 2.1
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
* gate follower
Xmf vdd xf g 0 sky130_fd_pr__nfet_01v8 w={fw} l={fl} m=1
* Lbk joins the follower gate xf to x. For the loop gain, Lbk = 1 TH opens the loop at xf for
* AC only, and Vinj injects there through Cbk = 1 F.
Lbk x xf {lbk}
Cbk xf inj {cbk}
Vinj inj 0 dc 0 ac {acinj}
Ib g 0 {ib}
Xcx x 0 sky130_fd_pr__cap_mim_m3_1 w={cx_w} l={cx_w} mult=1
.ends
