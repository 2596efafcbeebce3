v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  mirror_big.sym       mirror of 16 and 32 fingers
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
B 5 -122.5 -42.5 -117.5 -37.5 {name=G dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=S dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=D1 dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 4 -120 -40 -100 -40 {}
T {G} -95 -44 0 0 0.2 0.2 {}
L 4 120 -40 100 -40 {}
T {S} 95 -44 0 1 0.2 0.2 {}
L 4 120 0 100 0 {}
T {D1} 95 -4 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
T {VSS} 95 36 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
