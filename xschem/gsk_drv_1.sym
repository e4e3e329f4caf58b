v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -70 285 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A_N dir=in}
T {A_N} -75 34 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=Y dir=out}
T {Y} -75 74 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=Y_N dir=out}
T {Y_N} -75 114 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VBIAS dir=in}
T {VBIAS} -75 154 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VCC dir=inout}
T {VCC} -75 194 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=VEE dir=inout}
T {VEE} -75 234 0 0 0.2 0.2 {}
