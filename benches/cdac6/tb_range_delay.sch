v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_range_delay.sch   least SAMPLE_TOP to SAMPLE delay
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
C {devices/code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".param delay=20n
.option reltol=1e-4
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
.control
set num_threads=1
save top vdd

* Bisection of the SAMPLE_TOP to SAMPLE delay over 0.2 ns to 20 ns, held
* to the specification's top_range limit. The first run checks the long
* end, and seven halvings follow. Only the tracking part of each event
* (SAMPLE_TOP high) is judged, because the delay reaches no other part.
set limit = 100
set low = 2e-10
set high = 2e-08
set trial = 2e-08
set found = 1
set count = 0
repeat 8
  alterparam delay = $trial
  reset
  tran 0.01n 205n 0 0.1n

  * Lowest and highest TOP while SAMPLE_TOP is high
  let stop = time[length(time) - 1]
  compose starts values 10n 135n
  let lows = vector(2) * 0
  let highs = vector(2) * 0
  let measured = 0
  foreach k 0 1
    let first = starts[$k]
    let last = first + 65n
    if stop ge last
      let inside = (time ge first) * (time le last)
      let lows[$k] = vecmin(v(top) * inside + 10 * (1 - inside))
      let highs[$k] = vecmax(v(top) * inside - 10 * (1 - inside))
      let measured = measured + 1
    end
  end

  * Excess, counted only for events that swing TOP
  let supply = v(vdd)[0]
  let swings = highs - lows
  let passed = 0
  let excess_mv = 1e3
  if measured eq 2
    if vecmin(swings) gt supply / 4
      let beyond = vector(3) * 0
      let beyond[1] = -vecmin(lows)
      let beyond[2] = vecmax(highs) - supply
      let excess_mv = vecmax(beyond) * 1000
      if excess_mv le $limit
        let passed = 1
      end
    end
  end

  * Next bracket
  if $count eq 0
    if passed eq 0
      set found = 0
      break
    end
    set excess = \\"$&excess_mv\\"
  else
    if passed eq 1
      set high = $trial
      set excess = \\"$&excess_mv\\"
    else
      set low = $trial
    end
  end
  let next = ($low + $high) / 2
  set trial = \\"$&next\\"
  let count = $count + 1
  set count = \\"$&count\\"
  destroy all
end

* Figures
if $found eq 1
  let value = $high * 1e9
  echo \\"delay_min_ns = $&value\\"
  let value = $low * 1e9
  echo \\"delay_low_ns = $&value\\"
  echo \\"excess_at_min_mv = $excess\\"
  echo \\"delay_runs = $count\\"
else
  echo \\"delay_min_ns = \\"
end
.endc
"}
