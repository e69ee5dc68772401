* Hand-calculation probe, candidate (c) NMOS, tt, 1.8 V, 27 C, 1 uA
* Parameters for the SKY130 unit-mirror topology study, section 5. Same topology as
* tests/cases/handcalc/unit_nmirror_tt.sp.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.temp 27
Vdd VDD 0 1.8
Vss VSS 0 0
* driver, DUT and load
Iref pdrv VSS 1u
Xdrv pdrv pdrv_out VDD VSS unit_pmirror_c
Vmi pdrv_out nin 0
Xdut nin nout VDD VSS unit_nmirror_c
Vmo pload nout 0
Xload pload pload_out VDD VSS unit_pmirror_c
Vpark pload_out VSS 0.9
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15
.control
set num_threads=1
op
* M2 is the bottom output device (gds1 in the formula), M4 the top one (gm3, gmb3, gds3).
let iin = i(vmi)
let iout = i(vmo)
let vin = v(nin)
let vout = v(nout)
let gds1 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]
let gm3 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]
let gmb3 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gmbs]
let gds3 = @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gds]
let gout = gds3*gds1/(gm3+gmb3+gds3+gds1)
let hand_pct = 100*gout*(vout-vin)/iin
let sim_pct = 100*(iout/iin-1)
let vx_in = v(xdut.x1)
let vx_out = v(xdut.x2)
let dvx_sim = vx_out-vx_in
let dvx_hand = (vout-vin)*gds3/(gm3+gmb3+gds3+gds1)
* Only lines of the form "name = value" reach probe.txt.
echo "iin = $&iin"
echo "iout = $&iout"
echo "vin = $&vin"
echo "vout = $&vout"
echo "gds1 = $&gds1"
echo "gm3 = $&gm3"
echo "gmb3 = $&gmb3"
echo "gds3 = $&gds3"
echo "gout = $&gout"
echo "hand_pct = $&hand_pct"
echo "sim_pct = $&sim_pct"
echo "vx_in = $&vx_in"
echo "vx_out = $&vx_out"
echo "dvx_sim = $&dvx_sim"
echo "dvx_hand = $&dvx_hand"
.endc
.end
