case1_headroom: input-node voltage of a buffered 12:17 PMOS twiddle, ss, -40 C, 1.60 V
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.6 ib=10u cx_w=15.66
Vdd vdd 0 {vdd}
Vob vob 0 0.8

* twiddle, 17 in and 12 out
.subckt mir x g vdd vob
Xmi x g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=17
Xmo o g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 m=12
Vam o vob 0
Xcx x 0 sky130_fd_pr__cap_mim_m3_1 w={cx_w} l={cx_w} mult=1
.ends
* GATE DRIVERS
* A and A2 are PMOS followers, B to B3 NMOS followers, C a plain diode (Second-review probes, case 1).
.subckt drv_a x g vdd
Xmf 0 x g vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=1
Ib vdd g {ib}
.ends
.subckt drv_a2 x g vdd
Xmf 0 x g g sky130_fd_pr__pfet_01v8 w=2 l=1 m=1
Ib vdd g {ib}
.ends
.subckt drv_b x g vdd
Xmf vdd x g 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=1
Ib g 0 {ib}
.ends
.subckt drv_b2 x g vdd
Xmf vdd x g 0 sky130_fd_pr__nfet_01v8 w=20 l=1 m=1
Ib g 0 {ib}
.ends
.subckt drv_b3 x g vdd
Xmf vdd x g 0 sky130_fd_pr__nfet_01v8 w=20 l=1 m=1
Ib g 0 2u
.ends
.subckt drv_c x g vdd
Vsh x g 0
.ends
* real sink, 1:1 nfet mirror
.subckt nsink x vdd iref=1u
Ir vdd d {iref}
Xmd d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=1
Xms s d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=1
Vs x s 0
.ends

* IDEAL SINKS
XMa_i xa_i ga_i vdd vob mir
XDa_i xa_i ga_i vdd drv_a
Ia xa_i 0 1u
XMa2_i xa2_i ga2_i vdd vob mir
XDa2_i xa2_i ga2_i vdd drv_a2
Ia2 xa2_i 0 1u
XMb_i xb_i gb_i vdd vob mir
XDb_i xb_i gb_i vdd drv_b
Ib xb_i 0 1u
XMc_i xc_i gc_i vdd vob mir
XDc_i xc_i gc_i vdd drv_c
Ic xc_i 0 1u
XMb2_i xb2_i gb2_i vdd vob mir
XDb2_i xb2_i gb2_i vdd drv_b2
Ib2 xb2_i 0 1u
XMb3_i xb3_i gb3_i vdd vob mir
XDb3_i xb3_i gb3_i vdd drv_b3
Ib3 xb3_i 0 1u
* REAL SINKS
XMa_r xa_r ga_r vdd vob mir
XDa_r xa_r ga_r vdd drv_a
XSa xa_r vdd nsink iref=1u
XMa2_r xa2_r ga2_r vdd vob mir
XDa2_r xa2_r ga2_r vdd drv_a2
XSa2 xa2_r vdd nsink iref=1u
XMb_r xb_r gb_r vdd vob mir
XDb_r xb_r gb_r vdd drv_b
XSb xb_r vdd nsink iref=1u
XMc_r xc_r gc_r vdd vob mir
XDc_r xc_r gc_r vdd drv_c
XSc xc_r vdd nsink iref=1u
XMb2_r xb2_r gb2_r vdd vob mir
XDb2_r xb2_r gb2_r vdd drv_b2
XSb2 xb2_r vdd nsink iref=1u
XMb3_r xb3_r gb3_r vdd vob mir
XDb3_r xb3_r gb3_r vdd drv_b3
XSb3 xb3_r vdd nsink iref=1u
* real sink alone, drain swept
XSt xt vdd nsink iref=1u
Vt xt 0 0.8

.control
set num_threads=1
option gmin=1e-15 reltol=1e-5 abstol=1e-16
echo "R1 case1 ss -40C vdd=1.60 unit pfet 2/8 17:12, follower 2/1 ib=10u, cx=0.5p mim"
* input currents
foreach ii 10e-9 1e-6 2.41e-6
  alter ia dc = $ii
  alter ia2 dc = $ii
  alter ib dc = $ii
  alter ic dc = $ii
  alter ib2 dc = $ii
  alter ib3 dc = $ii
  alter @i.xsb2.ir[dc] = $ii
  alter @i.xsb3.ir[dc] = $ii
  alter @i.xsa.ir[dc] = $ii
  alter @i.xsa2.ir[dc] = $ii
  alter @i.xsb.ir[dc] = $ii
  alter @i.xsc.ir[dc] = $ii
  alter @i.xst.ir[dc] = $ii
  op
  let iin = $ii
  let inna = iin*1e9
  echo "R1 iin_nA= $&inna"
  foreach s a a2 b b2 b3 c
    let vx = v(x{$s}_i)
    let vg = v(g{$s}_i)
    let vsgm = 1.6 - vg
    let drvv = vg - vx
    let rat = i(v.xm{$s}_i.vam)/iin/(12/17) - 1
    let ratp = rat*100
    let vxr = v(x{$s}_r)
    let isr = i(v.xs{$s}.vs)/iin - 1
    let isrp = isr*100
    let ratr = i(v.xm{$s}_r.vam)/iin/(12/17) - 1
    let ratrp = ratr*100
    echo "R1 drv=$s ideal: vx=$&vx vg=$&vg vsg_m=$&vsgm vg-vx=$&drvv wt_err_pct=$&ratp | real sink: vx=$&vxr sink_err_pct=$&isrp wt_err_pct=$&ratrp"
  end
  * lowest output voltage of the real sink
  dc vt 0 0.8 0.001
  let isn = i(v.xst.vs)/$ii
  let ivd = v(xst.d)
  meas dc vgsd find ivd at=0.8
  meas dc r10 find isn at=0.1
  meas dc r20 find isn at=0.2
  meas dc r30 find isn at=0.3
  meas dc r40 find isn at=0.4
  meas dc r80 find isn at=0.8
  let dv = isn - 0.99
  meas dc vmin when dv=0 cross=1
  echo "R1 nsink alone: vgs_diode=$&vgsd iout/iref at vd=0.1,0.2,0.3,0.4,0.8 V: $&r10 $&r20 $&r30 $&r40 $&r80 ; vd at 0.99 iref: $&vmin"
end
.endc
.end
