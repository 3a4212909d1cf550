amux_esd pin leakage, core side open

* SUPPLY
vdd vdd 0 {vdd}

* CELL
* core is left open, as the off switch behind it draws nothing.
vpad pad 0 0.4
xesd pad core vdd 0 amux_esd

.control
save i(vpad)
dc vpad 0.2 0.6 0.01
let leak = abs(i(vpad)) * 1e9
let leak_na = vecmax(leak)
echo "leak_na = $&leak_na"
.endc

.end
