v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6.sch             6-bit unit-element main CDAC
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -400 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} -800 -360 0 0 {name=p2 lab=VIN}
C {devices/ipin.sym} -800 -320 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -800 -280 0 0 {name=p4 lab=VREFP}
C {devices/ipin.sym} -800 -240 0 0 {name=p5 lab=VREFN}
C {devices/ipin.sym} -800 -200 0 0 {name=p6 lab=VSUB}
C {devices/ipin.sym} -800 -160 0 0 {name=p7 lab=SAMPLE_TOP}
C {devices/ipin.sym} -800 -120 0 0 {name=p8 lab=SAMPLE}
C {devices/ipin.sym} -800 -80 0 0 {name=p9 lab=D[62:0]}
C {devices/iopin.sym} -800 -40 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -800 0 0 0 {name=p11 lab=VSS}
T {Data slices, slice i on unit i} -420 -420 0 0 0.3 0.3 {}
C {cdac6_slice.sym} -300 -240 0 0 {name=XS[62:0]}
C {devices/lab_pin.sym} -420 -320 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -420 -280 0 0 {name=l2 lab=VREFP}
C {devices/lab_pin.sym} -420 -240 0 0 {name=l3 lab=VREFN}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l4 lab=D[62:0]}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l5 lab=SAMPLE}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l6 lab=B[62:0]}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l8 lab=VSS}
T {Terminating slice} -420 0 0 0 0.3 0.3 {}
C {cdac6_slice_term.sym} -300 120 0 0 {name=XTERM}
C {devices/lab_pin.sym} -420 80 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} -420 120 0 0 {name=l10 lab=VSUB}
C {devices/lab_pin.sym} -420 160 0 0 {name=l11 lab=SAMPLE}
C {devices/lab_pin.sym} -180 80 0 1 {name=l12 lab=B[63]}
C {devices/lab_pin.sym} -180 120 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -180 160 0 1 {name=l14 lab=VSS}
T {Unit array} 100 -420 0 0 0.3 0.3 {}
C {cdac6_array.sym} 200 -300 0 0 {name=XARRAY}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l15 lab=B[63:0]}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l16 lab=TOP}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l17 lab=VSS}
T {Top-plate switch} 100 0 0 0 0.3 0.3 {}
C {cdac6_topswitch.sym} 200 120 0 0 {name=XTOP}
C {devices/lab_pin.sym} 80 80 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 80 120 0 0 {name=l19 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 320 80 0 1 {name=l20 lab=TOP}
C {devices/lab_pin.sym} 320 120 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 320 160 0 1 {name=l22 lab=VSS}
