cap_check: value of the 0.5 pF kit capacitor used at the input node of both cases
* w and l are in um because the combined library sets scale 1u.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
X1 a 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
V1 a 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_pf = abs(i(V1))/(2*pi*1e6)*1e12
echo "R0 cap_mim_m3_1 15.66 x 15.66 um: C_pF=$&c_pf"
.endc
.end
