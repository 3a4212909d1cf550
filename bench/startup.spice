amux_bias and amux_ota start-up from a slow supply ramp, bench current applied last

.include bench/conditions.spice

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp out out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
* The supply ramps over 100 us and the bench current rises from zero 20 us after it settles.
vdd vdd 0 pwl(0 0 100u {vdd})
iib vdd ibias pwl(0 0 120u 0 121u 10u)

* INPUT AND LOAD
vsrc src 0 0.4
rsrc src inp 1k
xload out 0 sampling_load

.control
save out inp
tran 100n 200u
meas tran out_end find v(out) at=200u
meas tran inp_end find v(inp) at=200u
let error_mv = 1000 * abs(out_end - inp_end)
echo "error_mv = $&error_mv"

* START-UP TIME
* From the bench current's edge until the output last enters 1 mV of its final value.
let distance = abs(v(out) - out_end)
meas tran settled when distance = 1m fall=last
let startup_us = (settled - 120u) * 1e6
echo "startup_us = $&startup_us"

* OUTPUT PEAK
* How far out swings while the bias starts, for the datasheet.
meas tran out_peak max v(out) from=120u to=200u
let out_peak_v = out_peak
echo "out_peak_v = $&out_peak_v"
.endc

.end
