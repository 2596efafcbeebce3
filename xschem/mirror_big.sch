v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  mirror_big.sch       mirror of 48 fingers
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=D1}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
T {Device 0} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0
W=16
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM0_g lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM0_d lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM0_s lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM0_b lab=VSS}
T {Device 1} 220 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M1
W=32
L=0.5
nf=32
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lM1_g lab=G}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lM1_d lab=D1}
C {devices/lab_pin.sym} 280 30 0 1 {name=lM1_s lab=S}
C {devices/lab_pin.sym} 280 0 0 1 {name=lM1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MDE
W=2
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=lMDE_g lab=VSS}
C {devices/lab_pin.sym} 540 -30 0 1 {name=lMDE_d lab=S}
C {devices/lab_pin.sym} 540 30 0 1 {name=lMDE_s lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=lMDE_b lab=VSS}
