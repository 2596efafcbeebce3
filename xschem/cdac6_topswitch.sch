v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_topswitch.sch   top-plate sampling switch and driver
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=SAMPLE_TOP}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {Top-plate switch to VCM} -100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MSW
W=32
L=0.5
nf=16
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l7 lab=TOP}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 lab=VCM}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l9 lab=VSS}
T {Gate driver} -400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 80 0 0 {name=MDRV1_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 80 0 0 {name=l10 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} -360 50 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -360 110 0 1 {name=l12 lab=GATEB}
C {devices/lab_pin.sym} -360 80 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 200 0 0 {name=MDRV1_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 200 0 0 {name=l14 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} -360 170 0 1 {name=l15 lab=GATEB}
C {devices/lab_pin.sym} -360 230 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -360 200 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 80 0 0 {name=MDRV2_P
W=4
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 80 0 0 {name=l18 lab=GATEB}
C {devices/lab_pin.sym} -160 50 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -160 110 0 1 {name=l20 lab=GATE}
C {devices/lab_pin.sym} -160 80 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -180 200 0 0 {name=MDRV2_N
W=2
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 200 0 0 {name=l22 lab=GATEB}
C {devices/lab_pin.sym} -160 170 0 1 {name=l23 lab=GATE}
C {devices/lab_pin.sym} -160 230 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -160 200 0 1 {name=l25 lab=VSS}
