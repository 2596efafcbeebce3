v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_settling.sch       conversion steps and input tracking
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
C {devices/lab_pin.sym} -120 140 0 0 {name=l8 lab=DB5[31:0],DB4[15:0],DB3[7:0],DB2[3:0],DB1[1:0],DB0}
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
C {devices/vsource.sym} -720 -400 0 0 {name=VSUB value="PWL(0 0 1250n 0 1250.1n \{0.5*vdd\} 1400n \{0.5*vdd\} 1400.1n \{0.75*vdd\} 1550n \{0.75*vdd\} 1550.1n \{0.625*vdd\} 1700n \{0.625*vdd\} 1700.1n \{0.5625*vdd\} 1850n \{0.5625*vdd\} 1850.1n \{0.59375*vdd\})"}
C {devices/lab_pin.sym} -720 -430 0 0 {name=lp3 lab=VSUB}
C {devices/gnd.sym} -720 -370 0 0 {name=lg3}
C {devices/vsource.sym} -560 -400 0 0 {name=VCM value="\{vdd/2\}"}
C {devices/lab_pin.sym} -560 -430 0 0 {name=lp4 lab=VCM}
C {devices/gnd.sym} -560 -370 0 0 {name=lg4}
C {devices/vsource.sym} -400 -400 0 0 {name=VIN value="PWL(0 0 100n 0 101n \{vdd\} 300n \{vdd\} 301n 0 500n 0 501n \{0.56*vdd\} 550n \{0.56*vdd\} 551n \{0.56*vdd+10m\})"}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lp5 lab=VIN}
C {devices/gnd.sym} -400 -370 0 0 {name=lg5}
C {devices/vsource.sym} -1200 -200 0 0 {name=VSAMPLE_TOP value="PWL(0 0 10n 0 10.1n \{vdd\} 600n \{vdd\} 600.1n 0)"}
C {devices/lab_pin.sym} -1200 -230 0 0 {name=lp6 lab=SAMPLE_TOP}
C {devices/gnd.sym} -1200 -170 0 0 {name=lg6}
C {devices/vsource.sym} -1040 -200 0 0 {name=VSAMPLE value="PWL(0 0 20n 0 20.1n \{vdd\} 610n \{vdd\} 610.1n 0)"}
C {devices/lab_pin.sym} -1040 -230 0 0 {name=lp7 lab=SAMPLE}
C {devices/gnd.sym} -1040 -170 0 0 {name=lg7}
C {devices/vsource.sym} -880 -200 0 0 {name=VDB5[31:0] value="PWL(0 \{vdd\} 650n \{vdd\} 650.1n 0 800n 0 800.1n \{vdd\} 950n \{vdd\} 950.1n 0 1100n 0 1100.1n \{vdd\})"}
C {devices/lab_pin.sym} -880 -230 0 0 {name=lp8 lab=DB5[31:0]}
C {devices/gnd.sym} -880 -170 0 0 {name=lg8}
C {devices/vsource.sym} -720 -200 0 0 {name=VDB4[15:0] value="PWL(0 0 650n 0 650.1n \{vdd\} 800n \{vdd\} 800.1n 0 950n 0 950.1n \{vdd\} 1100n \{vdd\} 1100.1n 0)"}
C {devices/lab_pin.sym} -720 -230 0 0 {name=lp9 lab=DB4[15:0]}
C {devices/gnd.sym} -720 -170 0 0 {name=lg9}
C {devices/vsource.sym} -560 -200 0 0 {name=VDB3[7:0] value="PWL(0 0 950n 0 950.1n \{vdd\} 1100n \{vdd\} 1100.1n 0)"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=lp10 lab=DB3[7:0]}
C {devices/gnd.sym} -560 -170 0 0 {name=lg10}
C {devices/vsource.sym} -400 -200 0 0 {name=VDB2[3:0] value="PWL(0 0 950n 0 950.1n \{vdd\} 1100n \{vdd\} 1100.1n 0)"}
C {devices/lab_pin.sym} -400 -230 0 0 {name=lp11 lab=DB2[3:0]}
C {devices/gnd.sym} -400 -170 0 0 {name=lg11}
C {devices/vsource.sym} -1200 0 0 0 {name=VDB1[1:0] value="PWL(0 0 950n 0 950.1n \{vdd\} 1100n \{vdd\} 1100.1n 0)"}
C {devices/lab_pin.sym} -1200 -30 0 0 {name=lp12 lab=DB1[1:0]}
C {devices/gnd.sym} -1200 30 0 0 {name=lg12}
C {devices/vsource.sym} -1040 0 0 0 {name=VDB0 value="PWL(0 0 950n 0 950.1n \{vdd\} 1100n \{vdd\} 1100.1n 0)"}
C {devices/lab_pin.sym} -1040 -30 0 0 {name=lp13 lab=DB0}
C {devices/gnd.sym} -1040 30 0 0 {name=lg13}
C {devices/code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".option reltol=1e-5
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
.csparam vdd_c=\{vdd\}
.control
set num_threads=1
tran 0.05n 2000n 0 0.5n

* Every node goes to stress.py, which reads the held terminal differences
* of every transistor from 10 ns on, the first edge of SAMPLE_TOP.
write stress.raw

let supply = vdd_c
let tol = supply / 32768
let index = vector(length(time))
let stop = time[length(time) - 1]

* Tracking: TOP to VCM and every plate to VIN after each input step
let top_rise_ok = 0
let top_rise = 0
let e = abs(v(top) - supply / 2)
let inside = (time ge 100n) * (time le 299n)
if stop ge 299n
  let at_end = vecmin(index + length(time) * (time lt 299n))
  if (vecmax((e gt 100 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let top_rise = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 100n
    let top_rise_ok = 1
  end
end
let plates_rise = 0
let counted = 0
foreach node xdut.b[0] xdut.b[1] xdut.b[2] xdut.b[3] xdut.b[4] xdut.b[5] xdut.b[6] xdut.b[7] xdut.b[8] xdut.b[9] xdut.b[10] xdut.b[11] xdut.b[12] xdut.b[13] xdut.b[14] xdut.b[15] xdut.b[16] xdut.b[17] xdut.b[18] xdut.b[19] xdut.b[20] xdut.b[21] xdut.b[22] xdut.b[23] xdut.b[24] xdut.b[25] xdut.b[26] xdut.b[27] xdut.b[28] xdut.b[29] xdut.b[30] xdut.b[31] xdut.b[32] xdut.b[33] xdut.b[34] xdut.b[35] xdut.b[36] xdut.b[37] xdut.b[38] xdut.b[39] xdut.b[40] xdut.b[41] xdut.b[42] xdut.b[43] xdut.b[44] xdut.b[45] xdut.b[46] xdut.b[47] xdut.b[48] xdut.b[49] xdut.b[50] xdut.b[51] xdut.b[52] xdut.b[53] xdut.b[54] xdut.b[55] xdut.b[56] xdut.b[57] xdut.b[58] xdut.b[59] xdut.b[60] xdut.b[61] xdut.b[62] xdut.b[63]
  let plate_ok = 0
  let plate = 0
  let e = abs(\\"$node\\" - supply)
  let inside = (time ge 100n) * (time le 299n)
  if stop ge 299n
    let at_end = vecmin(index + length(time) * (time lt 299n))
    if (vecmax((e gt 100 * tol) * inside) > 0.5) & (e[at_end] lt tol)
      let last = vecmax(index * (e gt tol) * inside)
      let plate = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 100n
      let plate_ok = 1
    end
  end
  let counted = counted + plate_ok
  if plate > plates_rise
    let plates_rise = plate
  end
end
let plates_rise_ok = counted eq 64
let track_rise = top_rise
let track_rise_ok = top_rise_ok * plates_rise_ok
if plates_rise > track_rise
  let track_rise = plates_rise
end

let top_fall_ok = 0
let top_fall = 0
let e = abs(v(top) - supply / 2)
let inside = (time ge 300n) * (time le 499n)
if stop ge 499n
  let at_end = vecmin(index + length(time) * (time lt 499n))
  if (vecmax((e gt 100 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let top_fall = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 300n
    let top_fall_ok = 1
  end
end
let plates_fall = 0
let counted = 0
foreach node xdut.b[0] xdut.b[1] xdut.b[2] xdut.b[3] xdut.b[4] xdut.b[5] xdut.b[6] xdut.b[7] xdut.b[8] xdut.b[9] xdut.b[10] xdut.b[11] xdut.b[12] xdut.b[13] xdut.b[14] xdut.b[15] xdut.b[16] xdut.b[17] xdut.b[18] xdut.b[19] xdut.b[20] xdut.b[21] xdut.b[22] xdut.b[23] xdut.b[24] xdut.b[25] xdut.b[26] xdut.b[27] xdut.b[28] xdut.b[29] xdut.b[30] xdut.b[31] xdut.b[32] xdut.b[33] xdut.b[34] xdut.b[35] xdut.b[36] xdut.b[37] xdut.b[38] xdut.b[39] xdut.b[40] xdut.b[41] xdut.b[42] xdut.b[43] xdut.b[44] xdut.b[45] xdut.b[46] xdut.b[47] xdut.b[48] xdut.b[49] xdut.b[50] xdut.b[51] xdut.b[52] xdut.b[53] xdut.b[54] xdut.b[55] xdut.b[56] xdut.b[57] xdut.b[58] xdut.b[59] xdut.b[60] xdut.b[61] xdut.b[62] xdut.b[63]
  let plate_ok = 0
  let plate = 0
  let e = abs(\\"$node\\" - 0)
  let inside = (time ge 300n) * (time le 499n)
  if stop ge 499n
    let at_end = vecmin(index + length(time) * (time lt 499n))
    if (vecmax((e gt 100 * tol) * inside) > 0.5) & (e[at_end] lt tol)
      let last = vecmax(index * (e gt tol) * inside)
      let plate = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 300n
      let plate_ok = 1
    end
  end
  let counted = counted + plate_ok
  if plate > plates_fall
    let plates_fall = plate
  end
end
let plates_fall_ok = counted eq 64
let track_fall = top_fall
let track_fall_ok = top_fall_ok * plates_fall_ok
if plates_fall > track_fall
  let track_fall = plates_fall
end

let track = track_rise
let track_ok = track_rise_ok * track_fall_ok
if track_fall > track
  let track = track_fall
end

* Conversion steps: TOP to the value it holds at the end of each step
let steps_ok = 1
let time_worst = 0
let at_final = vecmin(index + length(time) * (time lt 799n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 799n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_mid_down_ok = 0
let step_mid_down = 0
let e = abs(v(top) - final)
let inside = (time ge 650n) * (time le 799n)
if stop ge 799n
  let at_end = vecmin(index + length(time) * (time lt 799n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_mid_down = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 650n
    let step_mid_down_ok = 1
  end
end
let step_mid_down_ok = step_mid_down_ok * still
let steps_ok = steps_ok * step_mid_down_ok
if step_mid_down > time_worst
  let time_worst = step_mid_down
end
let at_final = vecmin(index + length(time) * (time lt 949n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 949n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_mid_up_ok = 0
let step_mid_up = 0
let e = abs(v(top) - final)
let inside = (time ge 800n) * (time le 949n)
if stop ge 949n
  let at_end = vecmin(index + length(time) * (time lt 949n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_mid_up = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 800n
    let step_mid_up_ok = 1
  end
end
let step_mid_up_ok = step_mid_up_ok * still
let steps_ok = steps_ok * step_mid_up_ok
if step_mid_up > time_worst
  let time_worst = step_mid_up
end
let at_final = vecmin(index + length(time) * (time lt 1099n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1099n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_all_down_ok = 0
let step_all_down = 0
let e = abs(v(top) - final)
let inside = (time ge 950n) * (time le 1099n)
if stop ge 1099n
  let at_end = vecmin(index + length(time) * (time lt 1099n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_all_down = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 950n
    let step_all_down_ok = 1
  end
end
let step_all_down_ok = step_all_down_ok * still
let steps_ok = steps_ok * step_all_down_ok
if step_all_down > time_worst
  let time_worst = step_all_down
end
let at_final = vecmin(index + length(time) * (time lt 1249n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1249n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_all_up_ok = 0
let step_all_up = 0
let e = abs(v(top) - final)
let inside = (time ge 1100n) * (time le 1249n)
if stop ge 1249n
  let at_end = vecmin(index + length(time) * (time lt 1249n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_all_up = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1100n
    let step_all_up_ok = 1
  end
end
let step_all_up_ok = step_all_up_ok * still
let steps_ok = steps_ok * step_all_up_ok
if step_all_up > time_worst
  let time_worst = step_all_up
end

* Sub-DAC steps: the terminating plate follows VSUB, the other plates
* stay at code 100000
let at_final = vecmin(index + length(time) * (time lt 1399n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1399n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_sub_half_ok = 0
let step_sub_half = 0
let e = abs(v(top) - final)
let inside = (time ge 1250n) * (time le 1399n)
if stop ge 1399n
  let at_end = vecmin(index + length(time) * (time lt 1399n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_sub_half = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1250n
    let step_sub_half_ok = 1
  end
end
let step_sub_half_ok = step_sub_half_ok * still
let steps_ok = steps_ok * step_sub_half_ok
if step_sub_half > time_worst
  let time_worst = step_sub_half
end

let at_final = vecmin(index + length(time) * (time lt 1549n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1549n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_sub_up_ok = 0
let step_sub_up = 0
let e = abs(v(top) - final)
let inside = (time ge 1400n) * (time le 1549n)
if stop ge 1549n
  let at_end = vecmin(index + length(time) * (time lt 1549n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_sub_up = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1400n
    let step_sub_up_ok = 1
  end
end
let step_sub_up_ok = step_sub_up_ok * still
let steps_ok = steps_ok * step_sub_up_ok
if step_sub_up > time_worst
  let time_worst = step_sub_up
end

let at_final = vecmin(index + length(time) * (time lt 1699n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1699n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_sub_down_ok = 0
let step_sub_down = 0
let e = abs(v(top) - final)
let inside = (time ge 1550n) * (time le 1699n)
if stop ge 1699n
  let at_end = vecmin(index + length(time) * (time lt 1699n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_sub_down = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1550n
    let step_sub_down_ok = 1
  end
end
let step_sub_down_ok = step_sub_down_ok * still
let steps_ok = steps_ok * step_sub_down_ok
if step_sub_down > time_worst
  let time_worst = step_sub_down
end

let at_final = vecmin(index + length(time) * (time lt 1849n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1849n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_sub_mid_ok = 0
let step_sub_mid = 0
let e = abs(v(top) - final)
let inside = (time ge 1700n) * (time le 1849n)
if stop ge 1849n
  let at_end = vecmin(index + length(time) * (time lt 1849n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_sub_mid = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1700n
    let step_sub_mid_ok = 1
  end
end
let step_sub_mid_ok = step_sub_mid_ok * still
let steps_ok = steps_ok * step_sub_mid_ok
if step_sub_mid > time_worst
  let time_worst = step_sub_mid
end

let at_final = vecmin(index + length(time) * (time lt 1999n))
let final = v(top)[at_final]
let at_early = vecmin(index + length(time) * (time lt 1999n - 20n))
let still = abs(final - v(top)[at_early]) lt tol / 4
let step_sub_last_ok = 0
let step_sub_last = 0
let e = abs(v(top) - final)
let inside = (time ge 1850n) * (time le 1999n)
if stop ge 1999n
  let at_end = vecmin(index + length(time) * (time lt 1999n))
  if (vecmax((e gt 10 * tol) * inside) > 0.5) & (e[at_end] lt tol)
    let last = vecmax(index * (e gt tol) * inside)
    let step_sub_last = time[last] + (time[last + 1] - time[last]) * (e[last] - tol) / (e[last] - e[last + 1]) - 1850n
    let step_sub_last_ok = 1
  end
end
let step_sub_last_ok = step_sub_last_ok * still
let steps_ok = steps_ok * step_sub_last_ok
if step_sub_last > time_worst
  let time_worst = step_sub_last
end

* Time constant of TOP on a 10 mV input step at the level where the
* VIN gates conduct least, between 0.5 mV and 0.05 mV
let tail_high_ok = 0
let tail_high = 0
let e = abs(v(top) - supply / 2)
let inside = (time ge 550n) * (time le 599n)
if stop ge 599n
  let at_end = vecmin(index + length(time) * (time lt 599n))
  if (vecmax((e gt 0.5m) * inside) > 0.5) & (e[at_end] lt 0.5m)
    let last = vecmax(index * (e gt 0.5m) * inside)
    let tail_high = time[last] + (time[last + 1] - time[last]) * (e[last] - 0.5m) / (e[last] - e[last + 1]) - 550n
    let tail_high_ok = 1
  end
end
let tail_low_ok = 0
let tail_low = 0
let e = abs(v(top) - supply / 2)
let inside = (time ge 550n) * (time le 599n)
if stop ge 599n
  let at_end = vecmin(index + length(time) * (time lt 599n))
  if (vecmax((e gt 0.5m) * inside) > 0.5) & (e[at_end] lt 0.05m)
    let last = vecmax(index * (e gt 0.05m) * inside)
    let tail_low = time[last] + (time[last + 1] - time[last]) * (e[last] - 0.05m) / (e[last] - e[last + 1]) - 550n
    let tail_low_ok = 1
  end
end
let tau_ok = tail_high_ok * tail_low_ok
let tau = (tail_low - tail_high) / ln(10)

* Figures
unlet time_ns
if steps_ok > 0.5
  let time_ns = time_worst * 1e9
end
print time_ns
unlet step_mid_down_ns
if step_mid_down_ok > 0.5
  let step_mid_down_ns = step_mid_down * 1e9
end
print step_mid_down_ns
unlet step_mid_up_ns
if step_mid_up_ok > 0.5
  let step_mid_up_ns = step_mid_up * 1e9
end
print step_mid_up_ns
unlet step_all_down_ns
if step_all_down_ok > 0.5
  let step_all_down_ns = step_all_down * 1e9
end
print step_all_down_ns
unlet step_all_up_ns
if step_all_up_ok > 0.5
  let step_all_up_ns = step_all_up * 1e9
end
print step_all_up_ns
unlet step_sub_half_ns
if step_sub_half_ok > 0.5
  let step_sub_half_ns = step_sub_half * 1e9
end
print step_sub_half_ns
unlet step_sub_up_ns
if step_sub_up_ok > 0.5
  let step_sub_up_ns = step_sub_up * 1e9
end
print step_sub_up_ns
unlet step_sub_down_ns
if step_sub_down_ok > 0.5
  let step_sub_down_ns = step_sub_down * 1e9
end
print step_sub_down_ns
unlet step_sub_mid_ns
if step_sub_mid_ok > 0.5
  let step_sub_mid_ns = step_sub_mid * 1e9
end
print step_sub_mid_ns
unlet step_sub_last_ns
if step_sub_last_ok > 0.5
  let step_sub_last_ns = step_sub_last * 1e9
end
print step_sub_last_ns
unlet track_ns
if track_ok > 0.5
  let track_ns = track * 1e9
end
print track_ns
unlet track_rise_ns
if track_rise_ok > 0.5
  let track_rise_ns = track_rise * 1e9
end
print track_rise_ns
unlet top_rise_ns
if top_rise_ok > 0.5
  let top_rise_ns = top_rise * 1e9
end
print top_rise_ns
unlet plates_rise_ns
if plates_rise_ok > 0.5
  let plates_rise_ns = plates_rise * 1e9
end
print plates_rise_ns
unlet track_fall_ns
if track_fall_ok > 0.5
  let track_fall_ns = track_fall * 1e9
end
print track_fall_ns
unlet top_fall_ns
if top_fall_ok > 0.5
  let top_fall_ns = top_fall * 1e9
end
print top_fall_ns
unlet plates_fall_ns
if plates_fall_ok > 0.5
  let plates_fall_ns = plates_fall * 1e9
end
print plates_fall_ns
unlet tau_top_ns
if tau_ok > 0.5
  let tau_top_ns = tau * 1e9
end
print tau_top_ns
.endc
"}
