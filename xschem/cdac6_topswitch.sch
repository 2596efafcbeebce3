v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_topswitch.sch   bootstrapped top-plate switch to VCM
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
T {Switch} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW
W=4
L=0.25
nf=2
ad=1.18
as=2.36
pd=5.18
ps=10.36
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=TOP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Phase inverter} 220 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MI1_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=SB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MI1_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 lab=SB}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {Boot capacitor and its bottom plate} 740 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MCN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 lab=SB}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l14 lab=CN}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN4
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 lab=CN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MCB
W=12
L=2
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 220 0 0 {name=l21 lab=CP}
C {devices/lab_pin.sym} 280 190 0 1 {name=l22 lab=CN}
C {devices/lab_pin.sym} 280 250 0 1 {name=l23 lab=CN}
C {devices/lab_pin.sym} 280 220 0 1 {name=l24 lab=VSS}
T {Boosted well: charge, gate and gate-switch control} 480 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 220 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 540 190 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 540 250 0 1 {name=l27 lab=CP}
C {devices/lab_pin.sym} 540 220 0 1 {name=l28 lab=CP}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 220 0 0 {name=l29 lab=H}
C {devices/lab_pin.sym} 800 190 0 1 {name=l30 lab=CP}
C {devices/lab_pin.sym} 800 250 0 1 {name=l31 lab=G}
C {devices/lab_pin.sym} 800 220 0 1 {name=l32 lab=CP}
T {Gate-switch release} 220 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 440 0 0 {name=l37 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 280 410 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 470 0 1 {name=l39 lab=H4}
C {devices/lab_pin.sym} 280 440 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=MN5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 440 0 0 {name=l41 lab=VX}
C {devices/lab_pin.sym} 540 410 0 1 {name=l42 lab=H}
C {devices/lab_pin.sym} 540 470 0 1 {name=l43 lab=CN}
C {devices/lab_pin.sym} 540 440 0 1 {name=l44 lab=VSS}
T {Gate pull-down with cascode} 740 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 440 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 800 410 0 1 {name=l46 lab=G}
C {devices/lab_pin.sym} 800 470 0 1 {name=l47 lab=X}
C {devices/lab_pin.sym} 800 440 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l49 lab=H}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=CN}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MP4B
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 660 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 280 630 0 1 {name=l54 lab=H4}
C {devices/lab_pin.sym} 280 690 0 1 {name=l55 lab=H}
C {devices/lab_pin.sym} 280 660 0 1 {name=l56 lab=VDD}
T {Lower-plate follower and its gate bias} 480 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MT
W=2
L=0.25
nf=1
ad=1.18
as=1.18
pd=5.18
ps=5.18
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 660 0 0 {name=l57 lab=VT}
C {devices/lab_pin.sym} 540 630 0 1 {name=l58 lab=CN}
C {devices/lab_pin.sym} 540 690 0 1 {name=l59 lab=TOP}
C {devices/lab_pin.sym} 540 660 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 660 0 0 {name=MR
W=4
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 760 660 0 0 {name=l61 lab=VX}
C {devices/lab_pin.sym} 800 630 0 1 {name=l62 lab=VX}
C {devices/lab_pin.sym} 800 690 0 1 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 800 660 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPR
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 880 0 0 {name=l65 lab=SB}
C {devices/lab_pin.sym} 20 850 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=VX}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MXR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 880 0 0 {name=l69 lab=SB}
C {devices/lab_pin.sym} 280 850 0 1 {name=l70 lab=VX}
C {devices/lab_pin.sym} 280 910 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 280 880 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MF
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 880 0 0 {name=l73 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 540 850 0 1 {name=l74 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} 540 910 0 1 {name=l75 lab=VX}
C {devices/lab_pin.sym} 540 880 0 1 {name=l76 lab=VSS}
T {Follower enable, after G} 740 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=ME
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 880 0 0 {name=l77 lab=G}
C {devices/lab_pin.sym} 800 850 0 1 {name=l78 lab=VX}
C {devices/lab_pin.sym} 800 910 0 1 {name=l79 lab=VT}
C {devices/lab_pin.sym} 800 880 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MXT
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l81 lab=H}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l82 lab=VT}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=CN}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MCT
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l85 lab=VT}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 280 1130 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 280 1100 0 1 {name=l88 lab=VSS}
