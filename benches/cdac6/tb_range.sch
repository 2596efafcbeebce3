v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_range.sch         top-plate range over two sampling events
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
C {devices/lab_pin.sym} -120 140 0 0 {name=l8 lab=DH[31:0],DM[15:0],DL[14:0]}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 120 140 0 1 {name=l11 lab=0}
C {devices/vsource.sym} -1200 -400 0 0 {name=VDD value="\{vdd\}"}
C {devices/lab_pin.sym} -1200 -430 0 0 {name=lp0 lab=VDD}
C {devices/gnd.sym} -1200 -370 0 0 {name=lg0}
C {devices/vsource.sym} -1040 -400 0 0 {name=VREFP value="\{vdd\}"}
C {devices/lab_pin.sym} -1040 -430 0 0 {name=lp1 lab=VREFP}
C {devices/gnd.sym} -1040 -370 0 0 {name=lg1}
C {devices/vsource.sym} -880 -400 0 0 {name=VREFN value="dc 0 ac 0"}
C {devices/lab_pin.sym} -880 -430 0 0 {name=lp2 lab=VREFN}
C {devices/gnd.sym} -880 -370 0 0 {name=lg2}
C {devices/vsource.sym} -720 -400 0 0 {name=VSUB value="0"}
C {devices/lab_pin.sym} -720 -430 0 0 {name=lp3 lab=VSUB}
C {devices/gnd.sym} -720 -370 0 0 {name=lg3}
C {devices/vsource.sym} -560 -400 0 0 {name=VCM value="\{vdd/2\}"}
C {devices/lab_pin.sym} -560 -430 0 0 {name=lp4 lab=VCM}
C {devices/gnd.sym} -560 -370 0 0 {name=lg4}
C {devices/vsource.sym} -400 -400 0 0 {name=VIN value="PWL(0 0 2n 0 2.1n \{vdd\} 105n \{vdd\} 105.1n 0)"}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lp5 lab=VIN}
C {devices/gnd.sym} -400 -370 0 0 {name=lg5}
C {devices/vsource.sym} -1200 -200 0 0 {name=VSAMPLE_TOP value="PWL(0 \{vdd\} 2n \{vdd\} 2.1n 0 10n 0 10.1n \{vdd\} 75n \{vdd\} 75.1n 0 135n 0 135.1n \{vdd\} 200n \{vdd\} 200.1n 0)"}
C {devices/lab_pin.sym} -1200 -230 0 0 {name=lp6 lab=SAMPLE_TOP}
C {devices/gnd.sym} -1200 -170 0 0 {name=lg6}
C {devices/vsource.sym} -1040 -200 0 0 {name=VSAMPLE value="PWL(0 0 \{10n+delay\} 0 \{10.1n+delay\} \{vdd\} 85n \{vdd\} 85.1n 0 \{135n+delay\} 0 \{135.1n+delay\} \{vdd\} 210n \{vdd\} 210.1n 0)"}
C {devices/lab_pin.sym} -1040 -230 0 0 {name=lp7 lab=SAMPLE}
C {devices/gnd.sym} -1040 -170 0 0 {name=lg7}
C {devices/vsource.sym} -880 -200 0 0 {name=VDH[31:0] value="PWL(0 0 5n 0 5.1n \{vdd\} 220n \{vdd\} 220.1n 0)"}
C {devices/lab_pin.sym} -880 -230 0 0 {name=lp8 lab=DH[31:0]}
C {devices/gnd.sym} -880 -170 0 0 {name=lg8}
C {devices/vsource.sym} -720 -200 0 0 {name=VDM[15:0] value="PWL(0 0 95n 0 95.1n \{vdd\} 130n \{vdd\} 130.1n 0 220n 0 220.1n \{vdd\} 240n \{vdd\} 240.1n 0)"}
C {devices/lab_pin.sym} -720 -230 0 0 {name=lp9 lab=DM[15:0]}
C {devices/gnd.sym} -720 -170 0 0 {name=lg9}
C {devices/vsource.sym} -560 -200 0 0 {name=VDL[14:0] value="PWL(0 0 115n 0 115.1n \{vdd\} 130n \{vdd\} 130.1n 0)"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=lp10 lab=DL[14:0]}
C {devices/gnd.sym} -560 -170 0 0 {name=lg10}
C {devices/vsource.sym} -400 -200 0 0 {name=VFORCE value="dc 0 ac 1"}
C {devices/lab_pin.sym} -400 -230 0 0 {name=lp11 lab=TOPF}
C {devices/gnd.sym} -400 -170 0 0 {name=lg11}
C {devices/res.sym} 400 -200 0 0 {name=RFORCE value=1e15 m=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=lr1 lab=TOP}
C {devices/lab_pin.sym} 400 -170 0 0 {name=lr2 lab=TOPF}
C {devices/code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value="* SAMPLE follows SAMPLE_TOP by the published delay: the least delay found
* by range_delay on the extracted block (signoff sim at tt, ss, ss_cold
* and ff) was 11.34 ns at ss, and 1.5 times that, rounded up to 0.5 ns, is
* 17.5 ns.
.param delay=17.5n
.option reltol=1e-4
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
.control
set num_threads=1
tran 0.01n 260n 0 0.1n

* Every node goes to stress.py, which reads the held terminal differences
* of every transistor from 2 ns on, the first edge of SAMPLE_TOP.
write stress.raw

* Second method of stress_v at ff: the gate and drain of the worst device
* that stress.py named there (MREFN of unit 52), read by meas at both
* ends of its 100 ps window
meas tran check_gate_start FIND v(xdut.xs[52].ng) AT=28.356879n
meas tran check_drain_start FIND v(xdut.b[52]) AT=28.356879n
meas tran check_gate_end FIND v(xdut.xs[52].ng) AT=28.456879n
meas tran check_drain_end FIND v(xdut.b[52]) AT=28.456879n
let stress_check_start_v = abs(check_gate_start - check_drain_start)
let stress_check_end_v = abs(check_gate_end - check_drain_end)
print stress_check_start_v stress_check_end_v

* Lowest and highest TOP over three parts of each sampling event: the
* step to mid-code, tracking, and the release with one conversion step
let stop = time[length(time) - 1]
compose starts values 5n 10n 75n 130n 135n 200n
compose lengths values 5n 65n 55n 5n 65n 55n
let lows = vector(6) * 0
let highs = vector(6) * 0
let measured = 0
foreach k 0 1 2 3 4 5
  let first = starts[$k]
  let last = first + lengths[$k]
  if stop ge last
    let inside = (time ge first) * (time le last)
    let lows[$k] = vecmin(v(top) * inside + 10 * (1 - inside))
    let highs[$k] = vecmax(v(top) * inside - 10 * (1 - inside))
    let measured = measured + 1
  end
end

* A TOP that never moves stays in range, so an event counts only when it
* swings TOP by more than a quarter of VDD.
let supply = v(vdd)[0]
if measured eq 6
  let swing_up = vecmax(highs[0,2]) - vecmin(lows[0,2])
  let swing_down = vecmax(highs[3,5]) - vecmin(lows[3,5])
  let swing = (swing_up + swing_down - abs(swing_up - swing_down)) / 2
  if swing gt supply / 4

    * Excursion of each part, none when TOP stays in range
    let over = highs - supply
    let under = -lows
    let beyond = (over + under + abs(over - under)) / 2
    let beyond = (beyond + abs(beyond)) / 2
    let by_part = (beyond[0,2] + beyond[3,5] + abs(beyond[0,2] - beyond[3,5])) / 2

    * Input 0 to VDD (up) and VDD to 0 (down)
    let excess = vecmax(beyond)
    let top_min = vecmin(lows)
    let top_max = vecmax(highs)
    let up_excess = vecmax(beyond[0,2])
    let up_min = vecmin(lows[0,2])
    let up_max = vecmax(highs[0,2])
    let down_excess = vecmax(beyond[3,5])
    let down_min = vecmin(lows[3,5])
    let down_max = vecmax(highs[3,5])
    let midcode_excess = by_part[0]
    let track_excess = by_part[1]
    let release_excess = by_part[2]

    * Conversion step at VIN = 0 (bit 5 falls, bit 4 rises at 220 ns)
    let index = vector(length(time))
    let first = 219n
    let after = vecmin(index + length(time) * (time lt first))
    let step_before = v(top)[after - 1] + (v(top)[after] - v(top)[after - 1]) * (first - time[after - 1]) / (time[after] - time[after - 1])
    let first = 239n
    let after = vecmin(index + length(time) * (time lt first))
    let step_after = v(top)[after - 1] + (v(top)[after] - v(top)[after - 1]) * (first - time[after - 1]) / (time[after] - time[after - 1])
    let step_kick = step_after - step_before
    let reference = v(vrefp)[0] - v(vrefn)[0]
  end
end

* Second method: charge-sharing value of the step from the capacitance
* of TOP and of the 63 plates on VREFN
let level = v(vcm)[0]
set level = \\"$&level\\"
alter rforce = 1u
alter vforce dc = $level
ac lin 1 1meg 1meg
let c_top = abs(imag(i(vforce))) / (2 * pi * 1meg)
alter vforce acmag = 0
alter vrefn acmag = 1
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vforce))) / (2 * pi * 1meg) / 63

* Figures
unlet value
let value = tran1.excess * 1000
echo \\"top_excess_mv = $&value\\"
unlet value
let value = tran1.top_min
echo \\"top_min_v = $&value\\"
unlet value
let value = tran1.top_max
echo \\"top_max_v = $&value\\"
unlet value
let value = tran1.up_excess * 1000
echo \\"up_excess_mv = $&value\\"
unlet value
let value = tran1.up_min
echo \\"up_min_v = $&value\\"
unlet value
let value = tran1.up_max
echo \\"up_max_v = $&value\\"
unlet value
let value = tran1.down_excess * 1000
echo \\"down_excess_mv = $&value\\"
unlet value
let value = tran1.down_min
echo \\"down_min_v = $&value\\"
unlet value
let value = tran1.down_max
echo \\"down_max_v = $&value\\"
unlet value
let value = tran1.midcode_excess * 1000
echo \\"midcode_excess_mv = $&value\\"
unlet value
let value = tran1.track_excess * 1000
echo \\"track_excess_mv = $&value\\"
unlet value
let value = tran1.release_excess * 1000
echo \\"release_excess_mv = $&value\\"
unlet value
let value = tran1.step_kick * 1000
echo \\"step_kick_mv = $&value\\"
unlet value
let value = -16 * tran1.reference * ac2.c_unit / ac1.c_top * 1000
echo \\"step_hand_mv = $&value\\"
unlet value
let value = ac1.c_top * 1e12
echo \\"c_top_pf = $&value\\"
unlet value
let value = ac2.c_unit * 1e15
echo \\"c_unit_ff = $&value\\"
.endc
"}
