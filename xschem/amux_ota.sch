v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Optima from model/sizing.py over the five corners (Enz, Design and Optimization of the
Common-source Gain Stage, sections 5 and 6). Floors from the loop and margin benches.} -560 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -540 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -510 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -480 -540 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -560 -480 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -560 -450 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -480 -510 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -480 -480 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 L=2 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, 10 uA copy of the bias source.
Wide and long for a Vdsat near 60 mV, the headroom
left under the pair at 0.6 V in, ss_cold} 60 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=M1 L=0.25 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l8 lab=tail}

C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M2 L=0.25 W=800 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pair, well on the common source.
The xi optimum gives way to L = 0.25 from the
input window. W = 800 for 200 um2 a device,
the matching floor of the 3 mV stretch DC error} -120 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l12 lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M4 L=2 W=120 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M3 L=2 W=120 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror. L = 2 is the length shared with M6,
which keeps flicker noise down. W = 120 for
240 um2 a device, the matching floor of the
3 mV stretch DC error, below the Theta density} -120 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l17 lab=d}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l18 lab=d}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l20 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=2 W=300 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 x M5 for the 30 uA of M6} 660 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l23 lab=cas}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M8 L=1 W=150 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 x the bias cascode, so that M7 sits
at the Vsd of the bias source it copies} 660 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l25 lab=cas}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l28 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 L=2 W=720 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second stage. The Theta optimum at L = 2 leaves
too little phase margin at ff_hot, so phase margin
sets 30 uA. W = 6 x M3 at the same L keeps the
mirror's current density, so M3 and M6 share Vgs
at every corner} 660 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=R1 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor at the 1.41 um drawn width.
Long enough to put the zero of Cc, Cgd and Cm
of M6 in the left half plane at every corner.
Longer adds phase at ff_hot, at the cost of
a slower tail in settling at ss_cold} 260 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l34 lab=nz}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l35 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {Cc 5.4 pF as three MIM units at the largest
drawn side. Phase margin at ff_hot sets it, at the
cost of slew and of GBW at ss_hot} 260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l36 lab=nz}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l37 lab=out}

