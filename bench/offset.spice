amux_ota systematic offset in unity gain, no mismatch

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

.control
op
let offset_mv = 1000 * abs(v(out) - v(inp))
echo "offset_mv = $&offset_mv"
.endc

.end
