12:17 range-end probe on sky130A, corner {CORNER}
* The test writes cells.spice beside this deck: the library's unit mirrors, and the unit sizes and
* junctions per finger as parameters, so no size is typed here.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}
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

* ONE UNIT, GATE ON ITS SOURCE RAIL
.subckt punit d VDD
XB x VDD VDD VDD sky130_fd_pr__pfet_01v8 w={p_bottom_w} l={p_bottom_l} m={p_bottom_m} ad={p_bottom_ad} as={p_bottom_as} pd={p_bottom_pd} ps={p_bottom_ps}
XT d VDD x VDD sky130_fd_pr__pfet_01v8 w={p_top_w} l={p_top_l} m={p_top_m} ad={p_top_ad} as={p_top_as} pd={p_top_pd} ps={p_top_ps}
.ends punit

.subckt nunit d VSS
XB x VSS VSS VSS sky130_fd_pr__nfet_01v8 w={n_bottom_w} l={n_bottom_l} m={n_bottom_m} ad={n_bottom_ad} as={n_bottom_as} pd={n_bottom_pd} ps={n_bottom_ps}
XT d VSS x VSS sky130_fd_pr__nfet_01v8 w={n_top_w} l={n_top_l} m={n_top_m} ad={n_top_ad} as={n_top_as} pd={n_top_pd} ps={n_top_ps}
.ends nunit

Vdd VDD 0 {VDD}
Vss VSS 0 0

* PMOS 12:17, driven by the unit NMOS mirror, into the unit NMOS diode
Irefp VDD pdrv 10n
Xpdrv pdrv pdrv_out VDD VSS unit_nmirror
Vpi pin pdrv_out 0
Xpdut pin pout VDD VSS pmirror1217
Vpo pout pload 0
Xpload pload pload_out VDD VSS unit_nmirror
Vppark pload_out VSS {VMID}

* NMOS 12:17, driven by the unit PMOS mirror, into the unit PMOS diode
Irefn ndrv VSS 10n
Xndrv ndrv ndrv_out VDD VSS unit_pmirror
Vni ndrv_out nin 0
Xndut nin nout VDD VSS nmirror1217
Vno nload nout 0
Xnload nload nload_out VDD VSS unit_pmirror
Vnpark nload_out VSS {VMID}

* off current, drain on the other rail
Xpoff poff VDD punit
Vpoff poff VSS 0
Xnoff noff VSS nunit
Vnoff VDD noff 0

.control
set num_threads=1

* 10 nA at 125 C, then 2.41 uA at -40 C where the corner asks for it
* Every point is solved twice: at ngspice's default gmin, as signoff ran its benches before its
* configurations set gmin, and at 1e-15, as they set it now. The default 1 pS is stamped on every finger's junctions, and hundreds of fingers carry
* a share of a 10 nA signal.
let points = 1 + {COLD}
let k = 0
while k < points
  if k eq 0
    set point = hot
    option temp=125
    let iref = 10n
  else
    set point = cold
    option temp=-40
    let iref = 2.41u
  end
  alter irefp dc = $&iref
  alter irefn dc = $&iref

  let j = 0
  while j < 2
    if j eq 0
      set solve = g12
      option gmin=1e-12
    else
      set solve = g15
      option gmin=1e-15
    end
    op

    let p_weight = i(vpo) / i(vpi)
    let p_err_ratio_pct = (p_weight * 17 / 12 - 1) * 100
    let p_err_target_pct = (p_weight / 0.70711 - 1) * 100
    let p_drive_err_pct = (i(vpi) / iref - 1) * 100
    let p_vin_v = v(pin)
    let p_vout_v = v(pout)
    let p_vmid_v = v(xpdut.xi)
    let p_ioff_na = i(vpoff) * 1e9
    echo "{$point}_{$solve}_p_weight = $&p_weight"
    echo "{$point}_{$solve}_p_err_ratio_pct = $&p_err_ratio_pct"
    echo "{$point}_{$solve}_p_err_target_pct = $&p_err_target_pct"
    echo "{$point}_{$solve}_p_drive_err_pct = $&p_drive_err_pct"
    echo "{$point}_{$solve}_p_vin_v = $&p_vin_v"
    echo "{$point}_{$solve}_p_vout_v = $&p_vout_v"
    echo "{$point}_{$solve}_p_vmid_v = $&p_vmid_v"
    echo "{$point}_{$solve}_p_ioff_na = $&p_ioff_na"

    let n_weight = i(vno) / i(vni)
    let n_err_ratio_pct = (n_weight * 17 / 12 - 1) * 100
    let n_err_target_pct = (n_weight / 0.70711 - 1) * 100
    let n_drive_err_pct = (i(vni) / iref - 1) * 100
    let n_vin_v = v(nin)
    let n_vout_v = v(nout)
    let n_vmid_v = v(xndut.xi)
    let n_ioff_na = i(vnoff) * 1e9
    echo "{$point}_{$solve}_n_weight = $&n_weight"
    echo "{$point}_{$solve}_n_err_ratio_pct = $&n_err_ratio_pct"
    echo "{$point}_{$solve}_n_err_target_pct = $&n_err_target_pct"
    echo "{$point}_{$solve}_n_drive_err_pct = $&n_drive_err_pct"
    echo "{$point}_{$solve}_n_vin_v = $&n_vin_v"
    echo "{$point}_{$solve}_n_vout_v = $&n_vout_v"
    echo "{$point}_{$solve}_n_vmid_v = $&n_vmid_v"
    echo "{$point}_{$solve}_n_ioff_na = $&n_ioff_na"

    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
