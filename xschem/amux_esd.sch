v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
T {series resistor, under the 1 kOhm noise budget at ss_hot with the high resistor corner} -200 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=core}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.5 W=480 nf=48 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp to vdd: same footprint as M1. Its leakage is far below that of M1, so leakage does not bind} 380 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -70 2 0 {name=l6 lab=core}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 L=0.5 W=480 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp to vss: W set by the 12 nA leakage budget at ff_hot and 0.6 V} 380 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 2 0 {name=l8 lab=core}
C {devices/lab_pin.sym} 280 100 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 130 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 100 2 0 {name=l11 lab=vss}
