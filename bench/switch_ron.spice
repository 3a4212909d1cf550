amux_switch on-resistance at 0.6 V in, and against the input voltage

.include bench/conditions.spice

* SUPPLY AND BIAS
* vbn comes from a kit diode at L = 2, which sinks about 1 uA per um of width.
vdd vdd 0 {vdd}
ivbn vdd vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* SWITCH
xdut in com sel vbn vdd 0 amux_switch
iin 0 in 10u
vcom com 0 0.6

* INPUT RANGE
* A second switch holds 10 mV across itself while its input is swept, so its
* current stays small where the gate opens up above the signal range.
xrange rangein rangecom sel vbn vdd 0 amux_switch
vrangein rangein 0 0.6
erangecom rangecom_drive 0 rangein 0 1
vacross rangecom_drive rangecom 10m

* SELECT
vsel drive 0 {vdd}
xseldrive drive sel select_driver

.control
op
let ron_ohm = (v(in) - v(com)) / 10u
echo "ron_ohm = $&ron_ohm"

dc vrangein 0 1.2 0.01
let ron_sweep = -10m / i(vacross)
wrdata ron_sweep.txt ron_sweep
meas dc ron_0v9 find ron_sweep at=0.9
let ron_0v9_kohm = ron_0v9 / 1000
echo "ron_0v9_kohm = $&ron_0v9_kohm"
.endc

.end
