v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_slice.sym       bottom-plate switch slice of one unit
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
B 5 117.5 -82.5 122.5 -77.5 {name=B dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VIN dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREFP dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREFN dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=D dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=SAMPLE dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VDD dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
L 4 -120 -80 -100 -80 {}
T {VIN} -95 -84 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {VREFP} -95 -44 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VREFN} -95 -4 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {D} -95 36 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {SAMPLE} -95 76 0 0 0.2 0.2 {}
L 4 120 -80 100 -80 {}
T {B} 95 -84 0 1 0.2 0.2 {}
L 4 120 -40 100 -40 {}
T {VDD} 95 -44 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
T {VSS} 95 -4 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
