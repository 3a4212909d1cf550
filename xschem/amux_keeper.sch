v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by write_keeper.py} -300 -480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=sel0}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=sel1}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=sel2}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=sel3}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=com}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
T {IDLE DETECT} -40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic. The series stack is slow to pull up, which only delays the keeper turning on} 80 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=sel1}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l7 lab=p2}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l9 lab=p2}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=sel2}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l11 lab=p3}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 20 2 0 {name=l13 lab=p3}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 lab=sel3}
C {devices/lab_pin.sym} 20 80 2 0 {name=l15 lab=idle}
C {devices/lab_pin.sym} 20 50 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic. Any select turns the keeper off within a gate delay, well before its switch closes} 80 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 2 0 {name=l17 lab=idle}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=sel0}
C {devices/lab_pin.sym} 20 330 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 2 0 {name=l21 lab=idle}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=sel1}
C {devices/lab_pin.sym} 320 330 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 2 0 {name=l25 lab=idle}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=sel2}
C {devices/lab_pin.sym} 620 330 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 300 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 2 0 {name=l29 lab=idle}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=sel3}
C {devices/lab_pin.sym} 920 330 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 300 2 0 {name=l32 lab=vss}
T {KEEPER} 1340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M9 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak and long, so its off leakage into com stays far under the pin leakage, while it still drains the charge that the supply ramp couples onto com} 1480 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l33 lab=com}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=idle}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l36 lab=vss}
