v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6.sym             6-bit unit-element main CDAC
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 117.5 -142.5 122.5 -137.5 {name=TOP dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VIN dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VCM dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VREFP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VREFN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VSUB dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SAMPLE_TOP dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=SAMPLE dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=D[62:0] dir=in}
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
B 5 117.5 137.5 122.5 142.5 {name=VSS dir=inout}
L 4 -100 -170 100 -170 {}
L 4 -100 170 100 170 {}
L 4 -100 -170 -100 170 {}
L 4 100 -170 100 170 {}
L 4 -120 -140 -100 -140 {}
T {VIN} -95 -144 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {VCM} -95 -104 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {VREFP} -95 -64 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {VREFN} -95 -24 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {VSUB} -95 16 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {SAMPLE_TOP} -95 56 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {SAMPLE} -95 96 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
T {D[62:0]} -95 136 0 0 0.2 0.2 {}
L 4 120 -140 100 -140 {}
T {TOP} 95 -144 0 1 0.2 0.2 {}
L 4 120 100 100 100 {}
T {VDD} 95 96 0 1 0.2 0.2 {}
L 4 120 140 100 140 {}
T {VSS} 95 136 0 1 0.2 0.2 {}
T {@symname} 0 -190 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 175 0 0 0.2 0.2 {hcenter=true}
