v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=com}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
T {SELECT INVERTER} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic, drives three gates} -40 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l3 lab=selb}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} -40 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 lab=selb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 lab=vss}
T {STARVED DELAY} 260 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {resets the ramp to vdd in about 1 ns} 260 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -130 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l12 lab=sel}
C {devices/lab_pin.sym} 320 -70 2 0 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable only, M5 sets the current} 380 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 2 0 {name=l15 lab=ramp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l16 lab=sel}
C {devices/lab_pin.sym} 320 130 2 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 320 100 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M5 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 uA from vbn, which sinks 1 uA per um at L = 2} 380 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 2 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 280 250 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 320 280 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 320 250 2 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -30 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {43 fF, so 1 uA reaches the ready trip 30 to 100 ns after sel rises} 530 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l23 lab=ramp}
C {devices/lab_pin.sym} 500 0 2 0 {name=l24 lab=vss}
T {READY GATE} 860 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 980 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -330 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l28 lab=selb}
C {devices/lab_pin.sym} 920 -270 2 0 {name=l29 lab=stack}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic, sets the trip with M8} 980 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -180 2 0 {name=l31 lab=stack}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l32 lab=ramp}
C {devices/lab_pin.sym} 920 -120 2 0 {name=l33 lab=ready}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 860 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 70 2 0 {name=l35 lab=ready}
C {devices/lab_pin.sym} 880 100 0 0 {name=l36 lab=ramp}
C {devices/lab_pin.sym} 920 130 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 920 100 2 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic, fast turn-off path} 1060 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 70 2 0 {name=l39 lab=ready}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l40 lab=selb}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l42 lab=vss}
T {GATE DRIVERS} 1460 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 1460 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -130 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l46 lab=ready}
C {devices/lab_pin.sym} 1520 -70 2 0 {name=l47 lab=gate_p}
C {devices/lab_pin.sym} 1520 -100 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 1460 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 70 2 0 {name=l49 lab=gate_p}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l50 lab=ready}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 100 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 1760 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l54 lab=gate_p}
C {devices/lab_pin.sym} 1820 -70 2 0 {name=l55 lab=gate_n}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic} 1760 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 70 2 0 {name=l57 lab=gate_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l58 lab=gate_p}
C {devices/lab_pin.sym} 1820 130 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 100 2 0 {name=l60 lab=vss}
T {TRANSMISSION GATE} 2160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {off from 0.2 to 0.6 V, so it releases no channel charge there. The same W as M15 cancels only the overlap feedthrough, and the channel charge of M15 stays as a pedestal on com} 2280 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -130 2 0 {name=l65 lab=in}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l66 lab=gate_p}
C {devices/lab_pin.sym} 2220 -70 2 0 {name=l67 lab=com}
C {devices/lab_pin.sym} 2220 -100 2 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M15 L=0.3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 10 for the 3 kOhm budget at 0.6 V in, ss_cold. L is 0.3 because the threshold rises at 0.15} 2280 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 70 2 0 {name=l69 lab=in}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l70 lab=gate_n}
C {devices/lab_pin.sym} 2220 130 2 0 {name=l71 lab=com}
C {devices/lab_pin.sym} 2220 100 2 0 {name=l72 lab=vss}
