pmirror_dc: unit PMOS mirror, gain error at 1 uA and over 10 nA to 1 uA
Vdd VDD 0 {vdd}
Vss VSS 0 0

* driver: unit NMOS mirror
Iref VDD ndrv 1u
Xdrv ndrv ndrv_out VDD VSS unit_nmirror
Vmi pin ndrv_out 0

* DUT into the next cell's NMOS diode
Xdut pin pout VDD VSS unit_pmirror
Vmo pout nload 0
Xload nload nload_out VDD VSS unit_nmirror
Vpark nload_out VSS {vdd/2}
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
let vin_v = v(pin)
let vout_v = v(pout)
echo "iin_ua = $&iin_ua"
echo "vin_v = $&vin_v"
echo "vout_v = $&vout_v"
echo "gain_err_pct = $&gerr"
echo "gain_err_range_pct = $&worst"
.endc
.end
