v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_slice_term.sch  switch slice of the terminating unit
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSUB}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=SAMPLE}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {VIN and VSUB gates} -100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MVINP
W=2
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=VP}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 lab=B}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MVINN
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l11 lab=VN}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l12 lab=B}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MSUBP
W=2
L=3
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l15 lab=SUBP}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l16 lab=VSUB}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l17 lab=B}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -180 0 0 {name=MSUBN
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l19 lab=SUBN}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l20 lab=B}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l21 lab=VSUB}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l22 lab=VSS}
T {Break-before-make sequencing} -400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 80 0 0 {name=MSUBN_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 80 0 0 {name=l23 lab=SAMPLE}
C {devices/lab_pin.sym} -360 50 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -360 110 0 1 {name=l25 lab=SUBN}
C {devices/lab_pin.sym} -360 80 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 200 0 0 {name=MSUBN_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 200 0 0 {name=l27 lab=SAMPLE}
C {devices/lab_pin.sym} -360 170 0 1 {name=l28 lab=SUBN}
C {devices/lab_pin.sym} -360 230 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} -360 200 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 80 0 0 {name=MVN_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 80 0 0 {name=l31 lab=SUBN}
C {devices/lab_pin.sym} -160 50 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} -160 110 0 1 {name=l33 lab=VN_P1}
C {devices/lab_pin.sym} -160 80 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -60 80 0 0 {name=MVN_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 80 0 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} -40 50 0 1 {name=l36 lab=VN_P1}
C {devices/lab_pin.sym} -40 110 0 1 {name=l37 lab=VN}
C {devices/lab_pin.sym} -40 80 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -180 200 0 0 {name=MVN_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 200 0 0 {name=l39 lab=SUBN}
C {devices/lab_pin.sym} -160 170 0 1 {name=l40 lab=VN}
C {devices/lab_pin.sym} -160 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -160 200 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -60 200 0 0 {name=MVN_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 200 0 0 {name=l43 lab=Y}
C {devices/lab_pin.sym} -40 170 0 1 {name=l44 lab=VN}
C {devices/lab_pin.sym} -40 230 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -40 200 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 140 80 0 0 {name=MVP_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 0 {name=l47 lab=VN}
C {devices/lab_pin.sym} 160 50 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 160 110 0 1 {name=l49 lab=VP}
C {devices/lab_pin.sym} 160 80 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MVP_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 200 0 0 {name=l51 lab=VN}
C {devices/lab_pin.sym} 160 170 0 1 {name=l52 lab=VP}
C {devices/lab_pin.sym} 160 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 80 0 0 {name=MY_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 80 0 0 {name=l55 lab=SAMPLE}
C {devices/lab_pin.sym} 360 50 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 360 110 0 1 {name=l57 lab=Y_P1}
C {devices/lab_pin.sym} 360 80 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 80 0 0 {name=MY_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 80 0 0 {name=l59 lab=VN}
C {devices/lab_pin.sym} 480 50 0 1 {name=l60 lab=Y_P1}
C {devices/lab_pin.sym} 480 110 0 1 {name=l61 lab=Y}
C {devices/lab_pin.sym} 480 80 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=MY_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 200 0 0 {name=l63 lab=SAMPLE}
C {devices/lab_pin.sym} 360 170 0 1 {name=l64 lab=Y}
C {devices/lab_pin.sym} 360 230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 360 200 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MY_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 200 0 0 {name=l67 lab=VN}
C {devices/lab_pin.sym} 480 170 0 1 {name=l68 lab=Y}
C {devices/lab_pin.sym} 480 230 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 80 0 0 {name=MSUBP_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 80 0 0 {name=l71 lab=SUBN}
C {devices/lab_pin.sym} 680 50 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 680 110 0 1 {name=l73 lab=SUBP}
C {devices/lab_pin.sym} 680 80 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MSUBP_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 200 0 0 {name=l75 lab=SUBN}
C {devices/lab_pin.sym} 680 170 0 1 {name=l76 lab=SUBP}
C {devices/lab_pin.sym} 680 230 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 680 200 0 1 {name=l78 lab=VSS}
