pmirror_step: unit PMOS mirror, 1 % settling after a 10 nA to 100 nA input step
Vdd VDD 0 {vdd}
Vss VSS 0 0

* step into the driver, 10 ns edges, midpoint at 1.005 us
Iin VDD ndrv PULSE(10n 100n 1u 10n 10n 1 2)

* driver: unit NMOS mirror
Xdrv ndrv ndrv_out VDD VSS unit_nmirror
Vmi pin ndrv_out 0

* DUT into the next cell's NMOS diode
Xdut pin pout VDD VSS unit_pmirror
Vmo pout nload 0
Xload nload nload_out VDD VSS unit_nmirror
Vpark nload_out VSS {vdd/2}
.control
set num_threads=1

* final value 30 us after the step, six times the limit
tran 20n 31.005u 0 20n
let io = i(vmo)
let ii = i(vmi)
meas tran i0 find io at=0.9u
meas tran i1 find io at=31.005u
meas tran ii0 find ii at=0.9u
meas tran ii1 find ii at=31.005u

* The settling time counts from the step of the source, so the driver's own delay is in it.
* The time from the midpoint of the DUT's input current is printed beside it.
let ihalf = ii - (ii0 + ii1) / 2
meas tran tpin when ihalf=0 cross=1 from=1u

* last exit from the 1 % band
let stp = i1 - i0
let band = 0.01 * abs(stp)
let dev = abs(io - i1) - band
meas tran tlast when dev=0 cross=last
let settle_us = (tlast - 1.005e-6) * 1e6
let settle_pin_us = (tlast - tpin) * 1e6
let band_na = band * 1e9
let step_na = stp * 1e9
let input_step_na = (ii1 - ii0) * 1e9
let window_us = 30
echo "step_na = $&step_na"
echo "input_step_na = $&input_step_na"
echo "band_na = $&band_na"
echo "window_us = $&window_us"
echo "settle_pin_us = $&settle_pin_us"
echo "settle_us = $&settle_us"
.endc
.end
