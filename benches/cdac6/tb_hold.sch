v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_hold.sch           hold droop of the top plate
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
C {devices/vsource.sym} -400 -400 0 0 {name=VIN value="PWL(0 0 1300n 0 1301n \{vdd/2\} 2600n \{vdd/2\} 2601n \{vdd\})"}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lp5 lab=VIN}
C {devices/gnd.sym} -400 -370 0 0 {name=lg5}
C {devices/vsource.sym} -1200 -200 0 0 {name=VSAMPLE_TOP value="PWL(0 0 10n 0 10.1n \{vdd\} 170n \{vdd\} 170.1n 0 1310n 0 1310.1n \{vdd\} 1470n \{vdd\} 1470.1n 0 2610n 0 2610.1n \{vdd\} 2770n \{vdd\} 2770.1n 0)"}
C {devices/lab_pin.sym} -1200 -230 0 0 {name=lp6 lab=SAMPLE_TOP}
C {devices/gnd.sym} -1200 -170 0 0 {name=lg6}
C {devices/vsource.sym} -1040 -200 0 0 {name=VSAMPLE value="PWL(0 0 20n 0 20.1n \{vdd\} 180n \{vdd\} 180.1n 0 1320n 0 1320.1n \{vdd\} 1480n \{vdd\} 1480.1n 0 2620n 0 2620.1n \{vdd\} 2780n \{vdd\} 2780.1n 0)"}
C {devices/lab_pin.sym} -1040 -230 0 0 {name=lp7 lab=SAMPLE}
C {devices/gnd.sym} -1040 -170 0 0 {name=lg7}
C {devices/vsource.sym} -880 -200 0 0 {name=VDH[31:0] value="\{vdd\}"}
C {devices/lab_pin.sym} -880 -230 0 0 {name=lp8 lab=DH[31:0]}
C {devices/gnd.sym} -880 -170 0 0 {name=lg8}
C {devices/vsource.sym} -720 -200 0 0 {name=VDL[30:0] value="0"}
C {devices/lab_pin.sym} -720 -230 0 0 {name=lp9 lab=DL[30:0]}
C {devices/gnd.sym} -720 -170 0 0 {name=lg9}
C {devices/vsource.sym} -560 -200 0 0 {name=VFORCE value="dc 0 ac 1"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=lp10 lab=TOPF}
C {devices/gnd.sym} -560 -170 0 0 {name=lg10}
C {devices/res.sym} 400 -200 0 0 {name=RFORCE value=1e15 m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=lr1 lab=TOP}
C {devices/lab_pin.sym} 400 -170 0 0 {name=lr2 lab=TOPF}
C {devices/code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".option reltol=1e-5 abstol=1e-15 gmin=1e-15
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
BTEMP TEMPC 0 V = temper
.control
set num_threads=1
* The largest step only bounds the quiet intervals, and the truncation
* error sets the step at every edge.
tran 0.1n 3900n 0 10n

* Drift of TOP over one conversion after each sampling event
let index = vector(length(time))
let stop = time[length(time) - 1]
let starts = vector(3) * 1300n + 190n
let levels = vector(3) * 0
let drifts = vector(3) * 0
let measured = 0
foreach k 0 1 2
  let first = starts[$k]
  let second = first + 1u
  if stop ge second
    let after = vecmin(index + length(time) * (time lt first))
    let at_first = v(top)[after - 1] + (v(top)[after] - v(top)[after - 1]) * (first - time[after - 1]) / (time[after] - time[after - 1])
    let after = vecmin(index + length(time) * (time lt second))
    let at_second = v(top)[after - 1] + (v(top)[after] - v(top)[after - 1]) * (second - time[after - 1]) / (time[after] - time[after - 1])
    let levels[$k] = at_first
    let drifts[$k] = at_second - at_first
    let measured = measured + 1
  end
end
if measured eq 3
  let droop = vecmax(abs(drifts))
  let drift_vin0 = drifts[0]
  let drift_mid = drifts[1]
  let drift_vdd = drifts[2]
  let level_vin0 = levels[0]
  let level_mid = levels[1]
  let level_vdd = levels[2]
end
set level0 = \\"$&level_vin0\\"
set level1 = \\"$&level_mid\\"
set level2 = \\"$&level_vdd\\"

* Second method: leakage at the held levels over the TOP capacitance.
* Below 0 C the .op converges only through ngspice's transient fallback,
* which leaves microamperes in the forcing source, so it is not run there.
let celsius = v(tempc)[0]
if celsius gt 0
alter rforce = 1m
ac lin 1 1meg 1meg
let c_top = abs(imag(i(vforce))) / (2 * pi * 1meg)
alter vforce dc = $level0
op
let leak_vin0 = -i(vforce)
alter vforce dc = $level1
op
let leak_mid = -i(vforce)
alter vforce dc = $level2
op
let leak_vdd = -i(vforce)
end

* Figures
unlet droop_uv
let droop_uv = tran1.droop * 1e6
print droop_uv
unlet drift_vin0_uv
let drift_vin0_uv = tran1.drift_vin0 * 1e6
print drift_vin0_uv
unlet drift_mid_uv
let drift_mid_uv = tran1.drift_mid * 1e6
print drift_mid_uv
unlet drift_vdd_uv
let drift_vdd_uv = tran1.drift_vdd * 1e6
print drift_vdd_uv
unlet top_vin0_v
let top_vin0_v = tran1.level_vin0
print top_vin0_v
unlet top_mid_v
let top_mid_v = tran1.level_mid
print top_mid_v
unlet top_vdd_v
let top_vdd_v = tran1.level_vdd
print top_vdd_v
if tran1.celsius gt 0
unlet c_top_pf
let c_top_pf = ac1.c_top * 1e12
print c_top_pf
unlet leak_vin0_pa
let leak_vin0_pa = op1.leak_vin0 * 1e12
print leak_vin0_pa
unlet leak_mid_pa
let leak_mid_pa = op2.leak_mid * 1e12
print leak_mid_pa
unlet leak_vdd_pa
let leak_vdd_pa = op3.leak_vdd * 1e12
print leak_vdd_pa
end
.endc
"}
