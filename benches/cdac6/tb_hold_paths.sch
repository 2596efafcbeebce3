v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_hold_paths.sch     hold leakage of TOP by path
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {cdac6.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=VCM}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 lab=VREFP}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 lab=VREFN}
C {devices/lab_pin.sym} -120 20 0 0 {name=l5 lab=VSUB}
C {devices/lab_pin.sym} -120 60 0 0 {name=l6 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} -120 100 0 0 {name=l7 lab=SAMPLE}
C {devices/lab_pin.sym} -120 140 0 0 {name=l8 lab=DH[31:0],DL[30:0]}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 120 140 0 1 {name=l11 lab=0}
C {devices/vsource.sym} -1200 -400 0 0 {name=VDD value="\{vdd\}"}
C {devices/lab_pin.sym} -1200 -430 0 0 {name=lp0 lab=VDD}
C {devices/gnd.sym} -1200 -370 0 0 {name=lg0}
C {devices/vsource.sym} -1040 -400 0 0 {name=VREFP value="\{vdd\}"}
C {devices/lab_pin.sym} -1040 -430 0 0 {name=lp1 lab=VREFP}
C {devices/gnd.sym} -1040 -370 0 0 {name=lg1}
C {devices/vsource.sym} -880 -400 0 0 {name=VREFN value="0"}
C {devices/lab_pin.sym} -880 -430 0 0 {name=lp2 lab=VREFN}
C {devices/gnd.sym} -880 -370 0 0 {name=lg2}
C {devices/vsource.sym} -720 -400 0 0 {name=VSUB value="0"}
C {devices/lab_pin.sym} -720 -430 0 0 {name=lp3 lab=VSUB}
C {devices/gnd.sym} -720 -370 0 0 {name=lg3}
C {devices/vsource.sym} -560 -400 0 0 {name=VCM value="\{vdd/2\}"}
C {devices/lab_pin.sym} -560 -430 0 0 {name=lp4 lab=VCM}
C {devices/gnd.sym} -560 -370 0 0 {name=lg4}
C {devices/vsource.sym} -400 -400 0 0 {name=VIN value="\{vdd/2\}"}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lp5 lab=VIN}
C {devices/gnd.sym} -400 -370 0 0 {name=lg5}
C {devices/vsource.sym} -1200 -200 0 0 {name=VSAMPLE_TOP value="0"}
C {devices/lab_pin.sym} -1200 -230 0 0 {name=lp6 lab=SAMPLE_TOP}
C {devices/gnd.sym} -1200 -170 0 0 {name=lg6}
C {devices/vsource.sym} -1040 -200 0 0 {name=VSAMPLE value="0"}
C {devices/lab_pin.sym} -1040 -230 0 0 {name=lp7 lab=SAMPLE}
C {devices/gnd.sym} -1040 -170 0 0 {name=lg7}
C {devices/vsource.sym} -880 -200 0 0 {name=VDH[31:0] value="\{vdd\}"}
C {devices/lab_pin.sym} -880 -230 0 0 {name=lp8 lab=DH[31:0]}
C {devices/gnd.sym} -880 -170 0 0 {name=lg8}
C {devices/vsource.sym} -720 -200 0 0 {name=VDL[30:0] value="0"}
C {devices/lab_pin.sym} -720 -230 0 0 {name=lp9 lab=DL[30:0]}
C {devices/gnd.sym} -720 -170 0 0 {name=lg9}
C {devices/vsource.sym} -560 -200 0 0 {name=VFORCE value="dc \{vdd/2\} ac 1"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=lp10 lab=TOP}
C {devices/gnd.sym} -560 -170 0 0 {name=lg10}
C {devices/code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".option reltol=1e-6 abstol=1e-16 gmin=1e-15
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
.csparam vdd_c=\{vdd\}
.control
set num_threads=1

* TOP capacitance
ac lin 1 1meg 1meg
let c_top = abs(imag(i(vforce))) / (2 * pi * 1meg)

* Leakage paths at the three held levels
let supply = vdd_c
let level_high = supply / 2 + 0.45 * supply
let level_mid = supply / 2
let level_low = supply / 2 - 0.45 * supply
let level_ground = 0
let level = ac1.level_high
alter vforce dc = $&level
op
let channel = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[id]
let junction = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[ibd]
let gidl = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[igidl]
let level = ac1.level_mid
alter vforce dc = $&level
op
let channel = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[id]
let junction = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[ibd]
let gidl = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[igidl]
let level = ac1.level_low
alter vforce dc = $&level
op
let channel = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[id]
let junction = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[ibd]
let gidl = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[igidl]

let level = ac1.level_ground
alter vforce dc = $&level
op
let channel = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[id]
let junction = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[ibd]
let gidl = @m.xdut.xtop.xmsw.msky130_fd_pr__nfet_01v8[igidl]

* Figures
unlet top_high_v
let top_high_v = op1.v(top)
print top_high_v
unlet leak_high_pa
let leak_high_pa = -op1.i(vforce) * 1e12
print leak_high_pa
unlet channel_high_pa
let channel_high_pa = op1.channel * 1e12
print channel_high_pa
unlet junction_high_pa
let junction_high_pa = op1.junction * 1e12
print junction_high_pa
unlet gidl_high_pa
let gidl_high_pa = op1.gidl * 1e12
print gidl_high_pa
unlet droop_high_uv
let droop_high_uv = -op1.i(vforce) * 1u / ac1.c_top * 1e6
print droop_high_uv
unlet top_mid_v
let top_mid_v = op2.v(top)
print top_mid_v
unlet leak_mid_pa
let leak_mid_pa = -op2.i(vforce) * 1e12
print leak_mid_pa
unlet channel_mid_pa
let channel_mid_pa = op2.channel * 1e12
print channel_mid_pa
unlet junction_mid_pa
let junction_mid_pa = op2.junction * 1e12
print junction_mid_pa
unlet gidl_mid_pa
let gidl_mid_pa = op2.gidl * 1e12
print gidl_mid_pa
unlet droop_mid_uv
let droop_mid_uv = -op2.i(vforce) * 1u / ac1.c_top * 1e6
print droop_mid_uv
unlet top_low_v
let top_low_v = op3.v(top)
print top_low_v
unlet leak_low_pa
let leak_low_pa = -op3.i(vforce) * 1e12
print leak_low_pa
unlet channel_low_pa
let channel_low_pa = op3.channel * 1e12
print channel_low_pa
unlet junction_low_pa
let junction_low_pa = op3.junction * 1e12
print junction_low_pa
unlet gidl_low_pa
let gidl_low_pa = op3.gidl * 1e12
print gidl_low_pa
unlet droop_low_uv
let droop_low_uv = -op3.i(vforce) * 1u / ac1.c_top * 1e6
print droop_low_uv
unlet top_ground_v
let top_ground_v = op4.v(top)
print top_ground_v
unlet leak_ground_pa
let leak_ground_pa = -op4.i(vforce) * 1e12
print leak_ground_pa
unlet channel_ground_pa
let channel_ground_pa = op4.channel * 1e12
print channel_ground_pa
unlet junction_ground_pa
let junction_ground_pa = op4.junction * 1e12
print junction_ground_pa
unlet gidl_ground_pa
let gidl_ground_pa = op4.gidl * 1e12
print gidl_ground_pa
unlet droop_ground_uv
let droop_ground_uv = -op4.i(vforce) * 1u / ac1.c_top * 1e6
print droop_ground_uv
unlet c_top_pf
let c_top_pf = ac1.c_top * 1e12
print c_top_pf
.endc
"}
