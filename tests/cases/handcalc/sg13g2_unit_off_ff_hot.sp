NMOS unit mirror off current, ff, 125 C, 1.32 V: second simulation of the SG13G2 study's R1 figure
* Loads the kit's models itself because it is a second simulation, not a signoff bench.
* The test writes cells.spice beside it, from the library's own netlist.
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include cells.spice
Vdd VDD 0 1.32
Vss VSS 0 0

* gates and input on VSS, output on VDD
Xdut VSS dout VDD VSS unit_nmirror
Vmo VDD dout 0
.control
pre_osdi {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
option temp=125
op
let ioff_na = i(vmo) * 1e9
echo "ioff_na = $&ioff_na"
.endc
.end
