Reference points of the sizing model on sky130A, tt, 27 C
* The test writes cells.spice beside this deck: the library's unit mirrors, and the unit sizes and
* junctions per finger as parameters, so no size is typed here.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice

* 17:12 MIRRORS OF THE UNIT
.subckt pmirror1217 in out VDD VSS
XMIB xi in VDD VDD sky130_fd_pr__pfet_01v8 w={p_bottom_w} l={p_bottom_l} m={17*p_bottom_m} ad={p_bottom_ad} as={p_bottom_as} pd={p_bottom_pd} ps={p_bottom_ps}
XMIT in in xi VDD sky130_fd_pr__pfet_01v8 w={p_top_w} l={p_top_l} m={17*p_top_m} ad={p_top_ad} as={p_top_as} pd={p_top_pd} ps={p_top_ps}
XMOB xo in VDD VDD sky130_fd_pr__pfet_01v8 w={p_bottom_w} l={p_bottom_l} m={12*p_bottom_m} ad={p_bottom_ad} as={p_bottom_as} pd={p_bottom_pd} ps={p_bottom_ps}
XMOT out in xo VDD sky130_fd_pr__pfet_01v8 w={p_top_w} l={p_top_l} m={12*p_top_m} ad={p_top_ad} as={p_top_as} pd={p_top_pd} ps={p_top_ps}
.ends pmirror1217

.subckt nmirror1217 in out VDD VSS
XMIB xi in VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={17*n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XMIT in in xi VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={17*n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
XMOB xo in VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={12*n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XMOT out in xo VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={12*n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
.ends nmirror1217

* STAGE-2 MIRROR WITH A TEST TAP, 1:1:1
.subckt nmirror_tap in main tap VDD VSS
XMIB xi in VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XMIT in in xi VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
XMOB xo in VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XMOT main in xo VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
XMTB xt in VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XMTT tap in xt VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
.ends nmirror_tap

Vdd VDD 0 {VDD}
Vss VSS 0 0
Vpark park VSS {VMID}

* UNIT NMOS MIRROR, driven by the unit PMOS mirror
Iun un_drv VSS 10n
Xun_drv un_drv un_drv_out VDD VSS unit_pmirror
Vun_in un_drv_out un_in 0
Xun un_in un_out VDD VSS unit_nmirror
Vun_out un_load un_out 0
Xun_load un_load park VDD VSS unit_pmirror

* UNIT PMOS MIRROR, driven by the unit NMOS mirror
Iup VDD up_drv 10n
Xup_drv up_drv up_drv_out VDD VSS unit_nmirror
Vup_in up_in up_drv_out 0
Xup up_in up_out VDD VSS unit_pmirror
Vup_out up_out up_load 0
Xup_load up_load park VDD VSS unit_nmirror

* 17:12 NMOS
Iwn wn_drv VSS 10n
Xwn_drv wn_drv wn_drv_out VDD VSS unit_pmirror
Vwn_in wn_drv_out wn_in 0
Xwn wn_in wn_out VDD VSS nmirror1217
Vwn_out wn_load wn_out 0
Xwn_load wn_load park VDD VSS unit_pmirror

* 17:12 PMOS
Iwp VDD wp_drv 10n
Xwp_drv wp_drv wp_drv_out VDD VSS unit_nmirror
Vwp_in wp_in wp_drv_out 0
Xwp wp_in wp_out VDD VSS pmirror1217
Vwp_out wp_out wp_load 0
Xwp_load wp_load park VDD VSS unit_nmirror

* NEGATIVE CELL, outputs interchanged
Ineg_p VDD neg_drvp 10n
Xneg_drvp neg_drvp neg_drvp_out VDD VSS unit_nmirror
Vneg_inp neg_inp neg_drvp_out 0
Ineg_n VDD neg_drvn 5n
Xneg_drvn neg_drvn neg_drvn_out VDD VSS unit_nmirror
Vneg_inn neg_inn neg_drvn_out 0
Xneg_a neg_inp neg_outn VDD VSS unit_pmirror
Xneg_b neg_inn neg_outp VDD VSS unit_pmirror
Vneg_outp neg_outp neg_loadp 0
Xneg_loadp neg_loadp park VDD VSS unit_nmirror
Vneg_outn neg_outn neg_loadn 0
Xneg_loadn neg_loadn park VDD VSS unit_nmirror

* STAGE-2 MIRROR, driven by the unit PMOS mirror
Itap tap_drv VSS 10n
Xtap_drv tap_drv tap_drv_out VDD VSS unit_pmirror
Vtap_in tap_drv_out tap_in 0
Xtap tap_in tap_main tap_tap VDD VSS nmirror_tap
Vtap_main tap_loadm tap_main 0
Xtap_loadm tap_loadm park VDD VSS unit_pmirror
Vtap_tap tap_loadt tap_tap 0
Xtap_loadt tap_loadt park VDD VSS unit_pmirror

* STEP BENCHES, ideal step on the pin as in benches/nmirror_step.sp and benches/pmirror_step.sp
Isn VDD sn_in PULSE(10n 100n 1u 10n 10n 1 2)
Xsn sn_in sn_out VDD VSS unit_nmirror
Vsn_out sn_load sn_out 0
Xsn_load sn_load park VDD VSS unit_pmirror

Isp sp_in VSS PULSE(10n 100n 1u 10n 10n 1 2)
Xsp sp_in sp_out VDD VSS unit_pmirror
Vsp_out sp_out sp_load 0
Xsp_load sp_load park VDD VSS unit_nmirror

.control
set num_threads=1

* DC POINTS
* gmin as the signoff configurations set it: the default 1 pS is stamped on every finger's
* junctions, a visible share of 10 nA in the 17:12 mirrors.
option gmin=1e-15
foreach point 10n 100n 1u
  let iin = $point
  let half = iin / 2
  alter iun dc = $&iin
  alter iup dc = $&iin
  alter iwn dc = $&iin
  alter iwp dc = $&iin
  alter ineg_p dc = $&iin
  alter ineg_n dc = $&half
  alter itap dc = $&iin
  op

  let unit1_n = i(vun_out) / i(vun_in)
  let vin_n = v(un_in)
  let vout_n = v(un_out)
  echo "unit1_n_{$point} = $&unit1_n"
  echo "vin_n_{$point} = $&vin_n"
  echo "vout_n_{$point} = $&vout_n"

  let unit1_p = i(vup_out) / i(vup_in)
  let vin_p = v(up_in)
  let vout_p = v(up_out)
  echo "unit1_p_{$point} = $&unit1_p"
  echo "vin_p_{$point} = $&vin_p"
  echo "vout_p_{$point} = $&vout_p"

  let w1217_n = i(vwn_out) / i(vwn_in)
  let vin_w1217_n = v(wn_in)
  let vout_w1217_n = v(wn_out)
  echo "w1217_n_{$point} = $&w1217_n"
  echo "vin_w1217_n_{$point} = $&vin_w1217_n"
  echo "vout_w1217_n_{$point} = $&vout_w1217_n"

  let w1217_p = i(vwp_out) / i(vwp_in)
  let vin_w1217_p = v(wp_in)
  let vout_w1217_p = v(wp_out)
  echo "w1217_p_{$point} = $&w1217_p"
  echo "vin_w1217_p_{$point} = $&vin_w1217_p"
  echo "vout_w1217_p_{$point} = $&vout_w1217_p"

  let neg = (i(vneg_outp) - i(vneg_outn)) / (i(vneg_inp) - i(vneg_inn))
  echo "neg_{$point} = $&neg"

  let tap = i(vtap_tap) / i(vtap_in)
  let tap_main = i(vtap_main) / i(vtap_in)
  echo "tap_{$point} = $&tap"
  echo "tap_main_{$point} = $&tap_main"
end

* STEPS
tran 20n 31.005u 0 20n

let io_n = i(vsn_out)
meas tran sn_i0 find io_n at=0.9u
meas tran sn_i1 find io_n at=31.005u
let sn_band = 0.01 * abs(sn_i1 - sn_i0)
let sn_dev = abs(io_n - sn_i1) - sn_band
meas tran sn_tlast when sn_dev=0 cross=last
meas tran sn_vin0 find v(sn_in) at=0.9u
meas tran sn_vin1 find v(sn_in) at=31.005u
meas tran sn_vload0 find v(sn_load) at=0.9u
meas tran sn_vload1 find v(sn_load) at=31.005u
let step_n_settle_us = (sn_tlast - 1.005e-6) * 1e6
echo "step_n_settle_us = $&step_n_settle_us"
echo "step_n_vin_before_v = $&sn_vin0"
echo "step_n_vin_after_v = $&sn_vin1"
echo "step_n_vload_before_v = $&sn_vload0"
echo "step_n_vload_after_v = $&sn_vload1"

let io_p = i(vsp_out)
meas tran sp_i0 find io_p at=0.9u
meas tran sp_i1 find io_p at=31.005u
let sp_band = 0.01 * abs(sp_i1 - sp_i0)
let sp_dev = abs(io_p - sp_i1) - sp_band
meas tran sp_tlast when sp_dev=0 cross=last
meas tran sp_vin0 find v(sp_in) at=0.9u
meas tran sp_vin1 find v(sp_in) at=31.005u
meas tran sp_vload0 find v(sp_load) at=0.9u
meas tran sp_vload1 find v(sp_load) at=31.005u
let step_p_settle_us = (sp_tlast - 1.005e-6) * 1e6
echo "step_p_settle_us = $&step_p_settle_us"
echo "step_p_vin_before_v = $&sp_vin0"
echo "step_p_vin_after_v = $&sp_vin1"
echo "step_p_vload_before_v = $&sp_vload0"
echo "step_p_vload_after_v = $&sp_vload1"
.endc
.end
