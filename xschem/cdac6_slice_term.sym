v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_slice_term.sym  switch slice of the terminating unit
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
B 5 117.5 -42.5 122.5 -37.5 {name=B dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSUB dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=SAMPLE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -120 -40 -100 -40 {}
T {VIN} -95 -44 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {VSUB} -95 -4 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {SAMPLE} -95 36 0 0 0.2 0.2 {}
L 4 120 -40 100 -40 {}
T {B} 95 -44 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
T {VDD} 95 -4 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
T {VSS} 95 36 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
