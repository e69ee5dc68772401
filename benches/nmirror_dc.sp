nmirror_dc: unit NMOS mirror, gain error at 1 uA and over 10 nA to 1 uA
Vdd VDD 0 {vdd}
Vss VSS 0 0

* driver: unit PMOS mirror
Iref pdrv VSS 1u
Xdrv pdrv pdrv_out VDD VSS unit_pmirror
Vmi pdrv_out nin 0

* DUT into the next cell's PMOS diode
Xdut nin nout VDD VSS unit_nmirror
Vmo pload nout 0
Xload pload pload_out VDD VSS unit_pmirror
Vpark pload_out VSS {vdd/2}
.control
set num_threads=1

* worst signed error over 13 currents, 10 nA to 1 uA
let worst = 0
let k = 0
while k < 13
  let ii = 1e-8 * 10^(k/6)
  alter iref = ii
  op
  let gerr = (i(vmo)/i(vmi) - 1) * 100
  if abs(gerr) gt abs(worst)
    let worst = gerr
  end
  let k = k + 1
end
let points = k
if k ne 13
  echo "error: the sweep ran $&k of 13 points"
  quit 1
end

* figures at 1 uA
alter iref = 1e-6
op
let gerr = (i(vmo)/i(vmi) - 1) * 100
let iin_ua = i(vmi) * 1e6
let vin_v = v(nin)
let vout_v = v(nout)
echo "iin_ua = $&iin_ua"
echo "vin_v = $&vin_v"
echo "vout_v = $&vout_v"
echo "gain_err_pct = $&gerr"
echo "gain_err_range_pct = $&worst"
.endc
.end
