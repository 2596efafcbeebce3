v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  sa_latch_p.sch       comparator PMOS latch pair
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=GB}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=DA}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
T {Device A} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
W=8
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMA_g lab=GA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMA_s lab=S}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMA_d lab=DA}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMA_b lab=VDD}
T {Device B} 220 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MB
W=8
L=0.35
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lMB_g lab=GB}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lMB_s lab=S}
C {devices/lab_pin.sym} 280 30 0 1 {name=lMB_d lab=DB}
C {devices/lab_pin.sym} 280 0 0 1 {name=lMB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MDE
W=4
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=lMDE_g lab=VDD}
C {devices/lab_pin.sym} 540 -30 0 1 {name=lMDE_s lab=VDD}
C {devices/lab_pin.sym} 540 30 0 1 {name=lMDE_d lab=S}
C {devices/lab_pin.sym} 540 0 0 1 {name=lMDE_b lab=VDD}
