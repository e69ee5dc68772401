unit NMOS mirror at 1 uA, tt, 27 C: operating point for the hand calculation
* Loads the kit's models itself because it is a second simulation, not a signoff bench.
* The test writes cells.spice beside it.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.temp 27
Vdd VDD 0 1.8
Vss VSS 0 0
* driver, DUT and load as in nmirror_dc
Iref pdrv VSS 1u
Xdrv pdrv pdrv_out VDD VSS unit_pmirror
Vmi pdrv_out nin 0
Xdut nin nout VDD VSS unit_nmirror
Vmo pload nout 0
Xload pload pload_out VDD VSS unit_pmirror
Vpark pload_out VSS 0.9
.control
set num_threads=1
op
echo "iin = $&i(vmi)"
echo "iout = $&i(vmo)"
echo "vin = $&v(nin)"
echo "vout = $&v(nout)"
let gds1 = @m.xdut.xmob.msky130_fd_pr__nfet_01v8[gds]
let gm3 = @m.xdut.xmot.msky130_fd_pr__nfet_01v8[gm]
let gmb3 = @m.xdut.xmot.msky130_fd_pr__nfet_01v8[gmbs]
let gds3 = @m.xdut.xmot.msky130_fd_pr__nfet_01v8[gds]
echo "gds1 = $&gds1"
echo "gm3 = $&gm3"
echo "gmb3 = $&gmb3"
echo "gds3 = $&gds3"
.endc
.end
