amux_ota input pair and tail headroom in unity gain

.include bench/conditions.spice

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp out out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* INPUT AND LOAD
vsrc src 0 {vin}
rsrc src inp 1k
xload out 0 sampling_load

* REPLICAS
* Devices are renumbered in a drawn cell, so Vsd comes from its labelled nets, and
* Vdsat from replicas of the pair and tail that sit at the same terminal voltages.
* They hang from copies of those voltages and draw nothing from the buffer.
etail tail_copy 0 xota.tail 0 1
ex x_copy 0 xota.x 0 1
ed d_copy 0 xota.d 0 1
einp inp_copy 0 inp 0 1
eout out_copy 0 out 0 1
evbp vbp_copy 0 vbp 0 1
xreplica1 x_copy inp_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8 L=0.25 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0 mult=1 m=1
xreplica2 d_copy out_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8 L=0.25 W=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0 mult=1 m=1
xreplica5 tail_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let vsd1 = v(xota.tail) - v(xota.x)
let vsd2 = v(xota.tail) - v(xota.d)
let vsd5 = v(vdd) - v(xota.tail)
let m1 = vsd1 - abs(@m.xreplica1.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = vsd2 - abs(@m.xreplica2.msky130_fd_pr__pfet_01v8[vdsat])
let m5 = vsd5 - abs(@m.xreplica5.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_mv = 1000 * (m1 + m2 - abs(m1 - m2)) / 2
let tail_margin_mv = 1000 * m5
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc

.end
