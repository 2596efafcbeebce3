v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  pair_min.sym         pair at the smallest kit size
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
B 5 -122.5 -62.5 -117.5 -57.5 {name=GA dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GB dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=DA dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=DB dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=S dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -60 -100 -60 {}
T {GA} -95 -64 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {GB} -95 -24 0 0 0.2 0.2 {}
L 4 120 -60 100 -60 {}
T {DA} 95 -64 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {DB} 95 -24 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {S} 95 16 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
T {VSS} 95 56 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
