v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vbp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vbpc dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vbn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ibias} -95 -10 0 0 0.15 0.15 {}
T {vbp} 65 -50 0 0 0.15 0.15 {}
T {vbpc} 55 -10 0 0 0.15 0.15 {}
T {vbn} 65 30 0 0 0.15 0.15 {}
T {vdd} -10 -75 0 0 0.15 0.15 {}
T {vss} -10 62 0 0 0.15 0.15 {}
T {@symname} -100 85 0 0 0.2 0.2 {}
T {@name} 40 85 0 0 0.2 0.2 {}
