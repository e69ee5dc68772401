case3_tt_125: buffered NMOS twiddle loop, steps and AC loop gain, tt, 125 C, 1.80 V
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.param vdd=1.8
.include case3_core.inc
.include case3_ctl.inc
.control
set num_threads=1
option reltol=1e-4 abstol=1e-14
echo "R3 corner=tt temp=125 vdd=1.8"
* operating point
op
foreach k 1 2 3
  let vxk = v(xc{$k})
  let vgk = v(gc{$k})
  let iok = i(v.xc{$k}.va1)
  echo "R3 op copy{$k}: vx=$&vxk vg=$&vgk i_branch=$&iok"
end
* loop gain and closed-loop peak
ac dec 40 10 1e9
foreach k 1 2 3
  let t = -v(xl{$k})/v(xl{$k}.xf)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t0db find tdb at=10
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  let pm = 180 + phu
  let h = mag(i(v.xc{$k}.va1))
  meas ac h0 find h at=10
  let hn = db(h/h0)
  meas ac pkdb max hn
  meas ac fpk max_at hn
  echo "R3 ac copy{$k}: T(10Hz)_dB=$&t0db f_unity_Hz=$&fu phase_margin_deg=$&pm closed_loop_peak_dB=$&pkdb at_Hz=$&fpk"
end
* steps for settle.py
tran 1n 31u 0 1n
set wr_singlescale
set wr_vecnames
wrdata case3_tt_125.tmp i(v.xs1.va1) i(v.xs2.va1) i(v.xs3.va1) i(v.xs4.va1)
.endc
.end
