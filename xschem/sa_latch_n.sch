v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  sa_latch_n.sch       comparator NMOS latch pair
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
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=SA}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=SB}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {Device A} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA
W=4
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMA_g lab=GA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMA_d lab=DA}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMA_s lab=SA}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMA_b lab=VSS}
T {Device B} 220 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB
W=4
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=lMB_g lab=GB}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lMB_d lab=DB}
C {devices/lab_pin.sym} 280 30 0 1 {name=lMB_s lab=SB}
C {devices/lab_pin.sym} 280 0 0 1 {name=lMB_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MDE
W=2
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=lMDE_g lab=VSS}
C {devices/lab_pin.sym} 540 -30 0 1 {name=lMDE_d lab=SA}
C {devices/lab_pin.sym} 540 30 0 1 {name=lMDE_s lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=lMDE_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MDS
W=2
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 0 0 0 {name=lMDS_g lab=VSS}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lMDS_d lab=SA}
C {devices/lab_pin.sym} 800 30 0 1 {name=lMDS_s lab=SB}
C {devices/lab_pin.sym} 800 0 0 1 {name=lMDS_b lab=VSS}
