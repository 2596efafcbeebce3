v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  sa_reset.sch         comparator reset devices
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=D0}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=D1}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=D2}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=D3}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
T {Device 0} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0
W=2
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM0_g lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM0_s lab=S}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM0_d lab=D0}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM0_b lab=VDD}
T {Device 1} 220 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1
W=2
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lM1_g lab=G}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lM1_s lab=S}
C {devices/lab_pin.sym} 280 30 0 1 {name=lM1_d lab=D1}
C {devices/lab_pin.sym} 280 0 0 1 {name=lM1_b lab=VDD}
T {Device 2} 480 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2
W=2
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=lM2_g lab=G}
C {devices/lab_pin.sym} 540 -30 0 1 {name=lM2_s lab=S}
C {devices/lab_pin.sym} 540 30 0 1 {name=lM2_d lab=D2}
C {devices/lab_pin.sym} 540 0 0 1 {name=lM2_b lab=VDD}
T {Device 3} 740 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M3
W=2
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 0 0 0 {name=lM3_g lab=G}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lM3_s lab=S}
C {devices/lab_pin.sym} 800 30 0 1 {name=lM3_d lab=D3}
C {devices/lab_pin.sym} 800 0 0 1 {name=lM3_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MDE
W=1
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 0 0 0 {name=lMDE_g lab=VDD}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=lMDE_s lab=VDD}
C {devices/lab_pin.sym} 1060 30 0 1 {name=lMDE_d lab=S}
C {devices/lab_pin.sym} 1060 0 0 1 {name=lMDE_b lab=VDD}
