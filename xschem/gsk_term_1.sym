v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
T {@symname} -70 205 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A_N dir=in}
T {A_N} -75 34 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCC dir=inout}
T {VCC} -75 74 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VEE dir=inout}
T {VEE} -75 114 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VBIAS dir=inout}
T {VBIAS} -75 154 0 0 0.2 0.2 {}
