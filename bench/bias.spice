amux_bias headroom and ibias pin voltage, loaded by the OTA and four drivers

.include bench/conditions.spice

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp out out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* OTA INPUT AND LOAD
vsrc src 0 0.4
rsrc src inp 1k
xload out 0 sampling_load

* DRIVER STARVED DEVICES
xdrv0 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdrv1 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdrv2 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdrv3 vdd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let m1 = abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(@m.xbias.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m6 = abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let m8 = abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm8.msky130_fd_pr__pfet_01v8[vdsat])
compose margins values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
let margin_mv = 1000 * vecmin(margins)
let ibias_v = v(ibias)
echo "margin_mv = $&margin_mv"
echo "ibias_v = $&ibias_v"
.endc

.end
