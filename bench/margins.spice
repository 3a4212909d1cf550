amux_ota input pair and tail headroom in unity gain

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp out out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* INPUT AND LOAD
vsrc src 0 {vin}
rsrc src inp 1k
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1

.control
op
let m1 = abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let m2 = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let m5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let pair_margin_mv = 1000 * (m1 + m2 - abs(m1 - m2)) / 2
let tail_margin_mv = 1000 * m5
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc

.end
