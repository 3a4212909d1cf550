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

* REPLICAS
* A drawn cell's devices are renumbered, so Vds comes from its labelled nets, and
* Vdsat from a replica of each bias device at the same terminal voltages. The
* replicas hang from copies of those voltages and draw nothing from the bias.
eibias ibias_copy 0 ibias 0 1
evbn vbn_copy 0 vbn 0 1
evbp vbp_copy 0 vbp 0 1
evbpc vbpc_copy 0 vbpc 0 1
ea1 a1_copy 0 xbias.a1 0 1
ea2 a2_copy 0 xbias.a2 0 1
epb pb_copy 0 xbias.pb 0 1
xreplica1 vbn_copy ibias_copy a1_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica2 a1_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica3 vbp_copy ibias_copy a2_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica4 a2_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica5 vbpc_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica6 pb_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
xreplica7 vbp_copy vbpc_copy pb_copy vdd sky130_fd_pr__pfet_01v8 L=1 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xreplica8 vbpc_copy vbpc_copy vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let vds1 = v(vbn) - v(xbias.a1)
let vds2 = v(xbias.a1)
let vds3 = v(vbp) - v(xbias.a2)
let vds4 = v(xbias.a2)
let vds5 = v(vbpc)
let vds6 = v(vdd) - v(xbias.pb)
let vds7 = v(xbias.pb) - v(vbp)
let vds8 = v(vdd) - v(vbpc)
let m1 = abs(vds1) - abs(@m.xreplica1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(vds2) - abs(@m.xreplica2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = abs(vds3) - abs(@m.xreplica3.msky130_fd_pr__nfet_01v8[vdsat])
let m4 = abs(vds4) - abs(@m.xreplica4.msky130_fd_pr__nfet_01v8[vdsat])
let m5 = abs(vds5) - abs(@m.xreplica5.msky130_fd_pr__nfet_01v8[vdsat])
let m6 = abs(vds6) - abs(@m.xreplica6.msky130_fd_pr__pfet_01v8[vdsat])
let m7 = abs(vds7) - abs(@m.xreplica7.msky130_fd_pr__pfet_01v8[vdsat])
let m8 = abs(vds8) - abs(@m.xreplica8.msky130_fd_pr__pfet_01v8[vdsat])
compose margins values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
let margin_mv = 1000 * vecmin(margins)
let ibias_v = v(ibias)
echo "margin_mv = $&margin_mv"
echo "ibias_v = $&ibias_v"
.endc

.end
