off-channel pin leakage of amux_esd and amux_switch

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbp vbpc vbn vdd 0 amux_bias

* CHANNEL 0 ON
vpin0 source0 0 0.4
rsource0 source0 pad0 1k
xesd0 pad0 core0 vdd 0 amux_esd
xswitch0 core0 com sel0 vbn vdd 0 amux_switch
vsel0 seldrive0 0 {vdd}
rsel0 seldrive0 sel0 1k

* CHANNEL 1 OFF
vpin1 source1 0 0.4
rsource1 source1 pad1 1k
xesd1 pad1 core1 vdd 0 amux_esd
xswitch1 core1 com sel1 vbn vdd 0 amux_switch
vsel1 seldrive1 0 0
rsel1 seldrive1 sel1 1k

.control
save i(vpin1)
dc vpin1 0.2 0.6 0.01
let leak = abs(i(vpin1)) * 1e9
let leak_na = vecmax(leak)
echo "leak_na = $&leak_na"
.endc

.end
