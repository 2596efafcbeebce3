v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  cdac6_array.sym       unit capacitor array of the 6-bit CDAC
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
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 7 -120 0 -100 0 {}
B 5 117.5 -22.5 122.5 -17.5 {name=TOP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=B[63:0] dir=inout}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
T {TOP} 95 -24 0 1 0.2 0.2 {}
T {VSS} 95 16 0 1 0.2 0.2 {}
T {B[63:0]} -95 -4 0 0 0.2 0.2 {}
