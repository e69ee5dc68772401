unit NMOS mirror at 1 uA, tt, 27 C: operating point for the hand calculation
* Test input of tests/test_handcalc.py. The schematic netlists of unit_pmirror and
* unit_nmirror are written by the test beside this deck (cells.spice); the deck loads
* the kit's models itself (this is the project's own second simulation, not a bench).
* Topology as benches/nmirror_dc.sp: driver unit_pmirror, DUT unit_nmirror, load
* unit_pmirror (the next cell's input).
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.temp 27
Vdd VDD 0 1.8
Vss VSS 0 0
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
