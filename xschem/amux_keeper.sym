v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 0 70 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=sel0 dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=sel1 dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=sel2 dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=sel3 dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=com dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {sel0} -45 -35 0 0 0.15 0.15 {}
T {sel1} -45 -15 0 0 0.15 0.15 {}
T {sel2} -45 5 0 0 0.15 0.15 {}
T {sel3} -45 25 0 0 0.15 0.15 {}
T {com} 45 -5 0 1 0.15 0.15 {}
T {@symname} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -65 0 0 0.2 0.2 {}
