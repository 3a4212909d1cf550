v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -80 -50 -80 50 {}
L 4 -80 -50 60 0 {}
L 4 -80 50 60 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 120 0 140 0 {}
L 4 -40 -100 -40 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=inn dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vbp dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vbpc dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -115 -50 0 0 0.15 0.15 {}
T {inn} -115 30 0 0 0.15 0.15 {}
T {out} 85 -10 0 0 0.15 0.15 {}
T {vbp} -50 -75 0 0 0.15 0.15 {}
T {vbpc} -10 -75 0 0 0.15 0.15 {}
T {vdd} 30 -75 0 0 0.15 0.15 {}
T {vss} -10 62 0 0 0.15 0.15 {}
T {+} -75 -45 0 0 0.25 0.25 {}
T {-} -75 25 0 0 0.25 0.25 {}
T {@symname} -120 85 0 0 0.2 0.2 {}
T {@name} 60 85 0 0 0.2 0.2 {}
