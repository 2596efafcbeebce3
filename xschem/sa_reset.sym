v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  sa_reset.sym         four reset devices on one gate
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
B 5 -122.5 -102.5 -117.5 -97.5 {name=G dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=S dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=D0 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=D1 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=D2 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=D3 dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
L 4 -120 -100 -100 -100 {}
T {G} -95 -104 0 0 0.2 0.2 {}
L 4 120 -100 100 -100 {}
T {S} 95 -104 0 1 0.2 0.2 {}
L 4 120 -60 100 -60 {}
T {D0} 95 -64 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {D1} 95 -24 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {D2} 95 16 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
T {D3} 95 56 0 1 0.2 0.2 {}
L 4 120 100 100 100 {}
T {VDD} 95 96 0 1 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
