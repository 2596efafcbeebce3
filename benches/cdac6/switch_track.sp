* cdac6 switches: tracking with the whole array
* ----------------------------------------------------------------------
*  switch_track.sp     input steps during sampling
* ----------------------------------------------------------------------
* Written by benches/cdac6/make_decks.py, which is the file to edit.

.option reltol=1e-5
.param worst=0.56
.csparam vdd_c={vdd}

* Supplies and references
VDD   VDD   0  {vdd}
VREFP VREFP 0  {vdd}
VREFN VREFN 0  0
VSUB  VSUB  0  0
VCM   VCM   0  {vdd/2}

* Mid-code, then sampling to the end
VD5 D5 0 {vdd}
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 0
VSAMPLE_TOP SAMPLE_TOP 0 PWL(0 0 5n 0 5.1n {vdd})
VSAMPLE SAMPLE 0 PWL(0 0 10n 0 10.1n {vdd})

* Full-scale steps with 1 ns edges, then a 10 mV step at the input
* level where the VIN gates conduct least at ss_cold
VIN VIN 0 PWL(0 0 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {worst*vdd} 1600n {worst*vdd} 1601n {worst*vdd+10m})

* Block
Xarray TOP 0 B63 B62 B61 B60 B59 B58 B57 B56 B55 B54 B53 B52 B51 B50 B49 B48 B47 B46 B45 B44 B43 B42 B41 B40 B39 B38 B37 B36 B35 B34 B33 B32 B31 B30 B29 B28 B27 B26 B25 B24 B23 B22 B21 B20 B19 B18 B17 B16 B15 B14 B13 B12 B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 cdac6_array
Xslice0 B0 VIN VREFP VREFN D0 SAMPLE VDD 0 cdac6_slice
Xslice1 B1 VIN VREFP VREFN D1 SAMPLE VDD 0 cdac6_slice
Xslice2 B2 VIN VREFP VREFN D1 SAMPLE VDD 0 cdac6_slice
Xslice3 B3 VIN VREFP VREFN D2 SAMPLE VDD 0 cdac6_slice
Xslice4 B4 VIN VREFP VREFN D2 SAMPLE VDD 0 cdac6_slice
Xslice5 B5 VIN VREFP VREFN D2 SAMPLE VDD 0 cdac6_slice
Xslice6 B6 VIN VREFP VREFN D2 SAMPLE VDD 0 cdac6_slice
Xslice7 B7 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice8 B8 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice9 B9 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice10 B10 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice11 B11 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice12 B12 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice13 B13 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice14 B14 VIN VREFP VREFN D3 SAMPLE VDD 0 cdac6_slice
Xslice15 B15 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice16 B16 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice17 B17 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice18 B18 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice19 B19 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice20 B20 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice21 B21 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice22 B22 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice23 B23 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice24 B24 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice25 B25 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice26 B26 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice27 B27 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice28 B28 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice29 B29 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice30 B30 VIN VREFP VREFN D4 SAMPLE VDD 0 cdac6_slice
Xslice31 B31 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice32 B32 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice33 B33 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice34 B34 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice35 B35 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice36 B36 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice37 B37 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice38 B38 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice39 B39 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice40 B40 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice41 B41 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice42 B42 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice43 B43 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice44 B44 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice45 B45 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice46 B46 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice47 B47 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice48 B48 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice49 B49 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice50 B50 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice51 B51 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice52 B52 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice53 B53 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice54 B54 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice55 B55 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice56 B56 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice57 B57 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice58 B58 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice59 B59 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice60 B60 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice61 B61 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xslice62 B62 VIN VREFP VREFN D5 SAMPLE VDD 0 cdac6_slice
Xterm B63 VIN VSUB SAMPLE VDD 0 cdac6_slice_term
Xtop TOP VCM SAMPLE_TOP VDD 0 cdac6_topswitch

.control
set num_threads=1
tran 0.1n 2000n 0 0.5n

let supply = vdd_c
let tol = supply / 32768
let index = vector(length(time))

* Full-scale steps
let top_rise = 0
foreach node TOP
  let signal = abs(v($node) - supply / 2)
  let above = (signal gt (tol)) * (time ge 400n) * (time le 799n)
  let entered = 400n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 799n
      let entered = 799n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 400n > top_rise
    let top_rise = entered - 400n
  end
end
let plates_rise = 0
foreach node B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 B32 B33 B34 B35 B36 B37 B38 B39 B40 B41 B42 B43 B44 B45 B46 B47 B48 B49 B50 B51 B52 B53 B54 B55 B56 B57 B58 B59 B60 B61 B62 B63
  let signal = abs(v($node) - supply)
  let above = (signal gt (tol)) * (time ge 400n) * (time le 799n)
  let entered = 400n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 799n
      let entered = 799n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 400n > plates_rise
    let plates_rise = entered - 400n
  end
end
let top_fall = 0
foreach node TOP
  let signal = abs(v($node) - supply / 2)
  let above = (signal gt (tol)) * (time ge 800n) * (time le 1199n)
  let entered = 800n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 1199n
      let entered = 1199n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 800n > top_fall
    let top_fall = entered - 800n
  end
end
let plates_fall = 0
foreach node B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 B32 B33 B34 B35 B36 B37 B38 B39 B40 B41 B42 B43 B44 B45 B46 B47 B48 B49 B50 B51 B52 B53 B54 B55 B56 B57 B58 B59 B60 B61 B62 B63
  let signal = abs(v($node) - 0)
  let above = (signal gt (tol)) * (time ge 800n) * (time le 1199n)
  let entered = 800n
  if vecmax(above) > 0.5
    let last = vecmax(index * above)
    if time[last + 1] > 1199n
      let entered = 1199n
    else
      let entered = time[last] + (time[last + 1] - time[last]) * (signal[last] - (tol)) / (signal[last] - signal[last + 1])
    end
  end
  if entered - 800n > plates_fall
    let plates_fall = entered - 800n
  end
end
let track_rise = top_rise
if plates_rise > track_rise
  let track_rise = plates_rise
end
let track_fall = top_fall
if plates_fall > track_fall
  let track_fall = plates_fall
end
let track = track_rise
if track_fall > track
  let track = track_fall
end

* Time constants of the top plate
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (1m)) * (time ge 400n) * (time le 799n)
let tail_high = 400n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 799n
    let tail_high = 799n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (1m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (0.1m)) * (time ge 400n) * (time le 799n)
let tail_low = 400n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 799n
    let tail_low = 799n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.1m)) / (signal[last] - signal[last + 1])
  end
end
let tau_rise = (tail_low - tail_high) / ln(1m / 0.1m)
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (1m)) * (time ge 800n) * (time le 1199n)
let tail_high = 800n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 1199n
    let tail_high = 1199n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (1m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (0.1m)) * (time ge 800n) * (time le 1199n)
let tail_low = 800n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 1199n
    let tail_low = 1199n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.1m)) / (signal[last] - signal[last + 1])
  end
end
let tau_fall = (tail_low - tail_high) / ln(1m / 0.1m)
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (0.5m)) * (time ge 1600n) * (time le 1999n)
let tail_high = 1600n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 1999n
    let tail_high = 1999n
  else
    let tail_high = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.5m)) / (signal[last] - signal[last + 1])
  end
end
let signal = abs(v(TOP) - supply / 2)
let above = (signal gt (0.05m)) * (time ge 1600n) * (time le 1999n)
let tail_low = 1600n
if vecmax(above) > 0.5
  let last = vecmax(index * above)
  if time[last + 1] > 1999n
    let tail_low = 1999n
  else
    let tail_low = time[last] + (time[last + 1] - time[last]) * (signal[last] - (0.05m)) / (signal[last] - signal[last + 1])
  end
end
let tau_small = (tail_low - tail_high) / ln(0.5m / 0.05m)

* Top-plate excursions
let inside = (time ge 400n) * (time le 1200n)
let top_peak = vecmax(v(top) * inside)
let top_dip = vecmin(v(top) * inside + 10 * (1 - inside))

* Figures
unlet value
let value = (track) * 1e9
echo "track_ns = $&value"
unlet value
let value = (track_rise) * 1e9
echo "track_rise_ns = $&value"
unlet value
let value = (track_fall) * 1e9
echo "track_fall_ns = $&value"
unlet value
let value = (top_rise) * 1e9
echo "top_rise_ns = $&value"
unlet value
let value = (top_fall) * 1e9
echo "top_fall_ns = $&value"
unlet value
let value = (plates_rise) * 1e9
echo "plates_rise_ns = $&value"
unlet value
let value = (plates_fall) * 1e9
echo "plates_fall_ns = $&value"
unlet value
let value = (tau_small) * 1e9
echo "tau_top_ns = $&value"
unlet value
let value = (tau_rise) * 1e9
echo "tau_top_rise_ns = $&value"
unlet value
let value = (tau_fall) * 1e9
echo "tau_top_fall_ns = $&value"
unlet value
let value = (top_peak) * 1
echo "top_peak_v = $&value"
unlet value
let value = (top_dip) * 1
echo "top_dip_v = $&value"
.endc
.end
