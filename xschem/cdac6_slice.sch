v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_slice.sch       bottom-plate switch slice of one unit
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=B}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=SAMPLE}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
T {VIN gate and reference switches} -100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MVINP
W=2
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=TGP}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MVINN
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l13 lab=TGN}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l14 lab=B}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l15 lab=VIN}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=MREFP
W=4
L=0.25
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l17 lab=PG}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l18 lab=VREFP}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l19 lab=B}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -180 0 0 {name=MREFN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l22 lab=B}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l23 lab=VREFN}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l24 lab=VSS}
T {Switch sequencing} -400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 80 0 0 {name=MPG_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 0 {name=l49 lab=REN}
C {devices/lab_pin.sym} 160 50 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 160 110 0 1 {name=l51 lab=PG}
C {devices/lab_pin.sym} 160 80 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 0 0 {name=MPG_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 80 0 0 {name=l53 lab=D}
C {devices/lab_pin.sym} 280 50 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 280 110 0 1 {name=l55 lab=PG}
C {devices/lab_pin.sym} 280 80 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 0 {name=MPG_P3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 80 0 0 {name=l57 lab=NGBD}
C {devices/lab_pin.sym} 400 50 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 400 110 0 1 {name=l59 lab=PG}
C {devices/lab_pin.sym} 400 80 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MPG_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 200 0 0 {name=l61 lab=REN}
C {devices/lab_pin.sym} 160 170 0 1 {name=l62 lab=PG_N1}
C {devices/lab_pin.sym} 160 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MPG_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 200 0 0 {name=l65 lab=D}
C {devices/lab_pin.sym} 280 170 0 1 {name=l66 lab=PG_N2}
C {devices/lab_pin.sym} 280 230 0 1 {name=l67 lab=PG_N1}
C {devices/lab_pin.sym} 280 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MPG_N3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 200 0 0 {name=l69 lab=NGBD}
C {devices/lab_pin.sym} 400 170 0 1 {name=l70 lab=PG}
C {devices/lab_pin.sym} 400 230 0 1 {name=l71 lab=PG_N2}
C {devices/lab_pin.sym} 400 200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 420 0 0 {name=MNGB1_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 420 0 0 {name=l105 lab=NG}
C {devices/lab_pin.sym} -360 390 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -360 450 0 1 {name=l107 lab=NGB1}
C {devices/lab_pin.sym} -360 420 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 540 0 0 {name=MNGB1_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 540 0 0 {name=l109 lab=NG}
C {devices/lab_pin.sym} -360 510 0 1 {name=l110 lab=NGB1}
C {devices/lab_pin.sym} -360 570 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -360 540 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 420 0 0 {name=MNGB2_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 420 0 0 {name=l113 lab=NGB1}
C {devices/lab_pin.sym} -160 390 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} -160 450 0 1 {name=l115 lab=NGB2}
C {devices/lab_pin.sym} -160 420 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -180 540 0 0 {name=MNGB2_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -200 540 0 0 {name=l117 lab=NGB1}
C {devices/lab_pin.sym} -160 510 0 1 {name=l118 lab=NGB2}
C {devices/lab_pin.sym} -160 570 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} -160 540 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 20 420 0 0 {name=MNGBD_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 420 0 0 {name=l121 lab=NGB2}
C {devices/lab_pin.sym} 40 390 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 40 450 0 1 {name=l123 lab=NGBD}
C {devices/lab_pin.sym} 40 420 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 20 540 0 0 {name=MNGBD_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 540 0 0 {name=l125 lab=NGB2}
C {devices/lab_pin.sym} 40 510 0 1 {name=l126 lab=NGBD}
C {devices/lab_pin.sym} 40 570 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 40 540 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 420 0 0 {name=MTGN_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 420 0 0 {name=l153 lab=TGP}
C {devices/lab_pin.sym} 680 390 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 680 450 0 1 {name=l155 lab=TGN}
C {devices/lab_pin.sym} 680 420 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 540 0 0 {name=MTGN_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 540 0 0 {name=l157 lab=TGP}
C {devices/lab_pin.sym} 680 510 0 1 {name=l158 lab=TGN}
C {devices/lab_pin.sym} 680 570 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 680 540 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 80 0 0 {name=MNG_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 80 0 0 {name=l169 lab=NGB}
C {devices/lab_pin.sym} 600 50 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 600 110 0 1 {name=l171 lab=NG}
C {devices/lab_pin.sym} 600 80 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=MNG_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 200 0 0 {name=l173 lab=NGB}
C {devices/lab_pin.sym} 600 170 0 1 {name=l174 lab=NG}
C {devices/lab_pin.sym} 600 230 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 600 200 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 80 0 0 {name=MNGB_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 80 0 0 {name=l177 lab=REN}
C {devices/lab_pin.sym} 800 50 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 800 110 0 1 {name=l179 lab=NGB}
C {devices/lab_pin.sym} 800 80 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MNGB_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 80 0 0 {name=l181 lab=DBL}
C {devices/lab_pin.sym} 920 50 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 920 110 0 1 {name=l183 lab=NGB}
C {devices/lab_pin.sym} 920 80 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1020 80 0 0 {name=MNGB_P3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l185 lab=PG}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l187 lab=NGB}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNGB_N1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 200 0 0 {name=l189 lab=REN}
C {devices/lab_pin.sym} 800 170 0 1 {name=l190 lab=NGB_N1}
C {devices/lab_pin.sym} 800 230 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 800 200 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNGB_N2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 200 0 0 {name=l193 lab=DBL}
C {devices/lab_pin.sym} 920 170 0 1 {name=l194 lab=NGB_N2}
C {devices/lab_pin.sym} 920 230 0 1 {name=l195 lab=NGB_N1}
C {devices/lab_pin.sym} 920 200 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MNGB_N3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l197 lab=PG}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l198 lab=NGB}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l199 lab=NGB_N2}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MDBL_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 420 0 0 {name=l201 lab=D}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l203 lab=DBL}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MDBL_N1
W=0.42
L=1.35
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 660 0 0 {name=l205 lab=D}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l206 lab=DBL_N1}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MDBL_N2
W=0.42
L=1.35
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 540 0 0 {name=l404 lab=VDD}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l405 lab=DBL}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l406 lab=DBL_N1}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 80 0 0 {name=MHOLDB_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 80 0 0 {name=l301 lab=TGN}
C {devices/lab_pin.sym} -360 50 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} -360 110 0 1 {name=l303 lab=HOLDB}
C {devices/lab_pin.sym} -360 80 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -260 80 0 0 {name=MHOLDB_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 80 0 0 {name=l305 lab=PG}
C {devices/lab_pin.sym} -240 50 0 1 {name=l306 lab=VDD}
C {devices/lab_pin.sym} -240 110 0 1 {name=l307 lab=HOLDB}
C {devices/lab_pin.sym} -240 80 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -140 80 0 0 {name=MHOLDB_P3
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -160 80 0 0 {name=l309 lab=NGBD}
C {devices/lab_pin.sym} -120 50 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} -120 110 0 1 {name=l311 lab=HOLDB}
C {devices/lab_pin.sym} -120 80 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 200 0 0 {name=MHOLDB_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 200 0 0 {name=l313 lab=TGN}
C {devices/lab_pin.sym} -360 170 0 1 {name=l314 lab=HOLDB_N1}
C {devices/lab_pin.sym} -360 230 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} -360 200 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 200 0 0 {name=MHOLDB_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 200 0 0 {name=l317 lab=PG}
C {devices/lab_pin.sym} -240 170 0 1 {name=l318 lab=HOLDB_N2}
C {devices/lab_pin.sym} -240 230 0 1 {name=l319 lab=HOLDB_N1}
C {devices/lab_pin.sym} -240 200 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 200 0 0 {name=MHOLDB_N3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -160 200 0 0 {name=l321 lab=NGBD}
C {devices/lab_pin.sym} -120 170 0 1 {name=l322 lab=HOLDB_N3}
C {devices/lab_pin.sym} -120 230 0 1 {name=l323 lab=HOLDB_N2}
C {devices/lab_pin.sym} -120 200 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -20 80 0 0 {name=MHOLD_P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 80 0 0 {name=l325 lab=HOLDB}
C {devices/lab_pin.sym} 0 50 0 1 {name=l326 lab=VDD}
C {devices/lab_pin.sym} 0 110 0 1 {name=l327 lab=HOLD}
C {devices/lab_pin.sym} 0 80 0 1 {name=l328 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=MHOLD_N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 200 0 0 {name=l329 lab=HOLDB}
C {devices/lab_pin.sym} 0 170 0 1 {name=l330 lab=HOLD}
C {devices/lab_pin.sym} 0 230 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 0 200 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 420 0 0 {name=MTGP_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 420 0 0 {name=l333 lab=SAMPLE}
C {devices/lab_pin.sym} 240 390 0 1 {name=l334 lab=VDD}
C {devices/lab_pin.sym} 240 450 0 1 {name=l335 lab=TGP_P1}
C {devices/lab_pin.sym} 240 420 0 1 {name=l336 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 420 0 0 {name=MTGP_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 420 0 0 {name=l337 lab=HOLD}
C {devices/lab_pin.sym} 360 390 0 1 {name=l338 lab=TGP_P1}
C {devices/lab_pin.sym} 360 450 0 1 {name=l339 lab=TGP}
C {devices/lab_pin.sym} 360 420 0 1 {name=l340 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 540 0 0 {name=MTGP_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 540 0 0 {name=l341 lab=SAMPLE}
C {devices/lab_pin.sym} 240 510 0 1 {name=l342 lab=TGP}
C {devices/lab_pin.sym} 240 570 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 240 540 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 540 0 0 {name=MTGP_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 540 0 0 {name=l345 lab=HOLD}
C {devices/lab_pin.sym} 360 510 0 1 {name=l346 lab=TGP}
C {devices/lab_pin.sym} 360 570 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 360 540 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 420 0 0 {name=MREN_P1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 420 0 0 {name=l349 lab=SAMPLE}
C {devices/lab_pin.sym} 800 390 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} 800 450 0 1 {name=l351 lab=REN}
C {devices/lab_pin.sym} 800 420 0 1 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 420 0 0 {name=MREN_P2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 420 0 0 {name=l353 lab=TGN}
C {devices/lab_pin.sym} 900 390 0 1 {name=l354 lab=VDD}
C {devices/lab_pin.sym} 900 450 0 1 {name=l355 lab=REN}
C {devices/lab_pin.sym} 900 420 0 1 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 540 0 0 {name=MREN_N1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 540 0 0 {name=l357 lab=SAMPLE}
C {devices/lab_pin.sym} 800 510 0 1 {name=l358 lab=REN_N1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 800 540 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 540 0 0 {name=MREN_N2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 540 0 0 {name=l361 lab=TGN}
C {devices/lab_pin.sym} 900 510 0 1 {name=l362 lab=REN}
C {devices/lab_pin.sym} 900 570 0 1 {name=l363 lab=REN_N1}
C {devices/lab_pin.sym} 900 540 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 320 0 0 {name=MHOLDB_N4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -160 320 0 0 {name=l400 lab=VDD}
C {devices/lab_pin.sym} -120 290 0 1 {name=l401 lab=HOLDB}
C {devices/lab_pin.sym} -120 350 0 1 {name=l402 lab=HOLDB_N3}
C {devices/lab_pin.sym} -120 320 0 1 {name=l403 lab=VSS}
