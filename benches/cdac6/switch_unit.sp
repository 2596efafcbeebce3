* cdac6 switches: one plate with the top plate held
* ----------------------------------------------------------------------
*  switch_unit.sp      plate time constants of each switch
* ----------------------------------------------------------------------
* Written by benches/cdac6/make_decks.py, which is the file to edit.

.option reltol=1e-5
.param worst=0.56
.csparam vdd_c={vdd}
.csparam level_c={worst*vdd+10m}

* Supplies and references
VDD   VDD   0  {vdd}
VREFP VREFP 0  {vdd}
VREFN VREFN 0  0
VSUB  VSUB  0  0
VCM   VCM   0  {vdd/2}

* The top plate is held at VCM, so each plate sees its own unit
Xarray VCM 0 B63 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 B0 cdac6_array
Xslice0 B0 VIN VREFP VREFN D SAMPLE VDD 0 cdac6_slice
Xterm B63 VIN VSUB SAMPLE VDD 0 cdac6_slice_term

* 10 mV input step while sampling, then VREFN, VREFP and VREFN. The
* input is moved to the far rail before each reference is read, so
* that the open VIN gate leaks its most into the plate.
VIN VIN 0 PWL(0 {worst*vdd} 100n {worst*vdd} 101n {worst*vdd+10m} 250n {worst*vdd+10m} 251n 0 450n 0 451n {vdd})
VSAMPLE SAMPLE 0 PWL(0 0 5n 0 5.1n {vdd} 200n {vdd} 200.1n 0)
VD D 0 PWL(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)

.control
set num_threads=1
tran 0.01n 500n 0 0.2n

let supply = vdd_c
let tol = supply / 32768
let index = vector(length(time))

let level = level_c

* Time constants
let signal = abs(v(B0) - level)
let above = (signal gt (0.5m)) * (time ge 100n) * (time le 199n)
let tail_high = 100n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 199n
    let tail_high = 199n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.5m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(B0) - level)
let above = (signal gt (0.05m)) * (time ge 100n) * (time le 199n)
let tail_low = 100n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 199n
    let tail_low = 199n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.05m)) / (signal[last] - signal[last + 1])
  end
end
let tau_vin = (tail_low - tail_high) / ln(0.5m / 0.05m)
let signal = abs(v(B63) - level)
let above = (signal gt (0.5m)) * (time ge 100n) * (time le 199n)
let tail_high = 100n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 199n
    let tail_high = 199n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.5m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(B63) - level)
let above = (signal gt (0.05m)) * (time ge 100n) * (time le 199n)
let tail_low = 100n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 199n
    let tail_low = 199n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.05m)) / (signal[last] - signal[last + 1])
  end
end
let tau_vin_term = (tail_low - tail_high) / ln(0.5m / 0.05m)
let signal = abs(v(B63) - 0)
let above = (signal gt (1m)) * (time ge 200n) * (time le 249n)
let tail_high = 200n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 249n
    let tail_high = 249n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (1m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(B63) - 0)
let above = (signal gt (0.1m)) * (time ge 200n) * (time le 249n)
let tail_low = 200n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 249n
    let tail_low = 249n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.1m)) / (signal[last] - signal[last + 1])
  end
end
let tau_sub = (tail_low - tail_high) / ln(1m / 0.1m)
let signal = abs(v(B0) - supply)
let above = (signal gt (1m)) * (time ge 300n) * (time le 399n)
let tail_high = 300n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 399n
    let tail_high = 399n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (1m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(B0) - supply)
let above = (signal gt (0.1m)) * (time ge 300n) * (time le 399n)
let tail_low = 300n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 399n
    let tail_low = 399n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.1m)) / (signal[last] - signal[last + 1])
  end
end
let tau_refp = (tail_low - tail_high) / ln(1m / 0.1m)
let signal = abs(v(B0) - 0)
let above = (signal gt (1m)) * (time ge 400n) * (time le 449n)
let tail_high = 400n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 449n
    let tail_high = 449n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (1m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(B0) - 0)
let above = (signal gt (0.1m)) * (time ge 400n) * (time le 449n)
let tail_low = 400n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 449n
    let tail_low = 449n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.1m)) / (signal[last] - signal[last + 1])
  end
end
let tau_refn = (tail_low - tail_high) / ln(1m / 0.1m)

* Settling
let settle_vin = 0
foreach node B0 B63
  let signal = abs(v($node) - level)
  let above = (signal gt (tol)) * (time ge 100n) * (time le 199n)
  let entered = 100n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 199n
      let entered = 199n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 100n > settle_vin
    let settle_vin = entered - 100n
  end
end
let settle_refp = 0
foreach node B0
  let signal = abs(v($node) - supply)
  let above = (signal gt (tol)) * (time ge 300n) * (time le 399n)
  let entered = 300n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 399n
      let entered = 399n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 300n > settle_refp
    let settle_refp = entered - 300n
  end
end
let settle_refn = 0
foreach node B0
  let signal = abs(v($node) - 0)
  let above = (signal gt (tol)) * (time ge 400n) * (time le 449n)
  let entered = 400n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 449n
      let entered = 449n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 400n > settle_refn
    let settle_refn = entered - 400n
  end
end

* Plate errors left by the leakage of the open gates
let signal = v(B0)
let position = vecmin(index + length(time) * (time lt 399n))
let plate_refp = signal[position]
let signal = v(B0)
let position = vecmin(index + length(time) * (time lt 499n))
let plate_refn = signal[position]
let signal = v(B63)
let position = vecmin(index + length(time) * (time lt 499n))
let plate_sub = signal[position]

* Figures
unlet value
let value = (tau_vin) * 1e9
echo "tau_vin_ns = $&value"
unlet value
let value = (tau_vin_term) * 1e9
echo "tau_vin_term_ns = $&value"
unlet value
let value = (tau_sub) * 1e9
echo "tau_sub_ns = $&value"
unlet value
let value = (tau_refp) * 1e9
echo "tau_refp_ns = $&value"
unlet value
let value = (tau_refn) * 1e9
echo "tau_refn_ns = $&value"
unlet value
let value = (settle_vin) * 1e9
echo "settle_vin_ns = $&value"
unlet value
let value = (settle_refp) * 1e9
echo "settle_refp_ns = $&value"
unlet value
let value = (settle_refn) * 1e9
echo "settle_refn_ns = $&value"
unlet value
let value = (plate_refp - supply) * 1e6
echo "error_refp_uv = $&value"
unlet value
let value = (plate_refn) * 1e6
echo "error_refn_uv = $&value"
unlet value
let value = (plate_sub) * 1e6
echo "error_sub_uv = $&value"
.endc
.end
