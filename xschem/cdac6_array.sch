v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_array.sch       unit capacitor array of the 6-bit CDAC
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Active units, one per bottom plate} -60 -160 0 0 0.3 0.3 {}
T {Dummy units, both plates on VSS} 240 -160 0 0 0.3 0.3 {}
N 0 -100 0 -30 {lab=TOP}
N 0 30 0 100 {lab=B[63:0] bus=true}
N 300 -100 300 -30 {lab=VSS}
N 300 30 300 100 {lab=VSS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=B[63:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C[63:0]
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=D[35:0]
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -100 3 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 100 1 0 {name=l2 lab=B[63:0]}
C {devices/lab_pin.sym} 300 -100 3 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 300 100 1 0 {name=l4 lab=VSS}
