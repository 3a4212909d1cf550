v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -540 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -480 -540 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -480 -510 0 0 {name=p3 lab=vbpc}
C {devices/opin.sym} -480 -480 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -560 -510 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -480 0 0 {name=p6 lab=vss}

T {INPUT BRANCH} -240 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -200 -400 0 0 {name=R1 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
T {30 kOhm. The cascode gate is taken from the ibias path
itself, so that the bench current starts the bias alone.
Its 0.3 V drop keeps M2 and M4 above Vdsat at ff_hot
and the pin under 1.1 V at ss_cold} -420 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l3 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=M1 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode. L = 1 for a lower Vgs,
which keeps the pin voltage down} -140 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l4 lab=vbn}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l6 lab=a1}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l7 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M2 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA per um at L = 2, the
density that vbn gives the drivers} -140 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l8 lab=a1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l11 lab=vss}

T {VBP BRANCH} 160 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=M6 L=2 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {same device as the OTA tail. Wide and
long for weak inversion, so that vbp
stays above 0.4 V at ss_cold} 260 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l15 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M7 L=1 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low-voltage cascode. L = 1 for
a lower Vsg than M6} 260 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l19 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M3 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of M1} 260 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l22 lab=a2}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l23 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M4 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of M2} 260 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l24 lab=a2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l27 lab=vss}

T {VBPC BRANCH} 560 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=M8 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {narrow diode. Its Vsg exceeds that of M7,
and the difference is the Vsd left to M6
and to the OTA load} 660 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l31 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M5 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of M2. vbpc needs no precision,
so this branch has no cascode} 660 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l32 lab=vbpc}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l35 lab=vss}
