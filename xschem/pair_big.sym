v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  pair_big.sym         pair of 16 fingers a side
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
B 5 -122.5 -82.5 -117.5 -77.5 {name=GA dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=GB dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=DA dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=DB dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=SA dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=SB dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
L 4 -120 -80 -100 -80 {}
T {GA} -95 -84 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {GB} -95 -44 0 0 0.2 0.2 {}
L 4 120 -80 100 -80 {}
T {DA} 95 -84 0 1 0.2 0.2 {}
L 4 120 -40 100 -40 {}
T {DB} 95 -44 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
T {SA} 95 -4 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
T {SB} 95 36 0 1 0.2 0.2 {}
L 4 120 80 100 80 {}
T {VDD} 95 76 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
