nmirror_step: unit NMOS mirror, 1 % settling after a 10 nA to 100 nA input step
* Input: a current step of 10 ns rise at 1 us into the DUT's input. Output: into the
* input diode of a unit PMOS mirror, the next cell's input, through ammeter vmo.
* settle_us: from the step's midpoint until the output current last leaves a band of
* +-1 % of its own step around its final value; final value at the end of a fixed
* 30 us window after the step (6 times the 5 us limit). Band, step and window printed.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD nin PULSE(10n 100n 1u 10n 10n 1 2)
Xdut nin nout VDD VSS unit_nmirror
Vmo pload nout 0
Xload pload pload_out VDD VSS unit_pmirror
Vpark pload_out VSS {vdd/2}
.control
set num_threads=1
tran 20n 31.005u 0 20n
let io = i(vmo)
meas tran i0 find io at=0.9u
meas tran i1 find io at=31.005u
let stp = i1 - i0
let band = 0.01 * abs(stp)
let dev = abs(io - i1) - band
meas tran tlast when dev=0 cross=last
let settle_us = (tlast - 1.005e-6) * 1e6
let band_na = band * 1e9
let step_na = stp * 1e9
let window_us = 30
echo "step_na = $&step_na"
echo "band_na = $&band_na"
echo "window_us = $&window_us"
echo "settle_us = $&settle_us"
.endc
.end
