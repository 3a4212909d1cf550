v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
L 4 -70 -20 -50 -20 {}
L 4 50 -20 70 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=in dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=com dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=sel dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=vbn dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -45 -25 0 0 0.15 0.15 {}
T {com} 45 -25 0 1 0.15 0.15 {}
T {sel} -45 -5 0 0 0.15 0.15 {}
T {vbn} -45 15 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -55 0 0 0.2 0.2 {}
