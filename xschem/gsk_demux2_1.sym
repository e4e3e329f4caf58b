v {xschem version=3.4.7 file_version=1.2 generator=gen/schematic.tcl}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 440 {}
T {@symname} -70 445 0 0 0.3 0.3 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
T {D} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D_N dir=in}
T {D_N} -75 34 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CK dir=in}
T {CK} -75 74 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CK_N dir=in}
T {CK_N} -75 114 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=Y0 dir=out}
T {Y0} -75 154 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=Y0_N dir=out}
T {Y0_N} -75 194 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=Y1 dir=out}
T {Y1} -75 234 0 0 0.2 0.2 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=Y1_N dir=out}
T {Y1_N} -75 274 0 0 0.2 0.2 {}
L 7 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=VBIAS dir=in}
T {VBIAS} -75 314 0 0 0.2 0.2 {}
L 7 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=VCC dir=inout}
T {VCC} -75 354 0 0 0.2 0.2 {}
L 7 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=VEE dir=inout}
T {VEE} -75 394 0 0 0.2 0.2 {}
