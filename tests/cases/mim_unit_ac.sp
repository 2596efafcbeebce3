* mim_unit_ac.sp    one cap_mim_m3_1 unit driven by a 1 V AC source
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
XC1 top 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1
V1 top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cunit = -imag(i(V1))/(2*pi*1e6)
print cunit
.endc
.end
