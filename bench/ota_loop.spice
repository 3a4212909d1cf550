amux_ota loop gain with the 2 pF load, broken at inn, biased from kit diodes

.include bench/conditions.spice

xota inp inn out vbp vbpc vdd 0 amux_ota

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* Each gate sits on its own pfet diode carrying the 10 uA bench current:
* 100/2 for vbp, as the tail, and 10/2 for the cascode gate.
xdiode_vbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
ivbp vbp 0 10u
xdiode_vbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
ivbpc vbpc 0 10u

* INPUT AND LOAD
vsrc src 0 0.4
rsrc src inp 1k
xload out 0 sampling_load

* LOOP BREAK
* The inductor closes the loop at dc only, and the capacitor injects the test signal at inn.
lbreak out inn 1e6
cbreak inject inn 1
vinject inject 0 dc 0 ac 1

* SOLVER
* The default sparse solver keeps the pivot order that it chose at the first
* frequency, and on the extracted OTA at sf 125 C 1.98 V that order garbled the
* response above 10 kHz. KLU gives the same figures where both are sane.
.option klu

.control
save out inn
ac dec 50 1 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_phase when loop_db=0
meas ac gain_dc find loop_db at=1
let pm_deg = 180 + phase_unity
let gbw_mhz = f_unity/1e6
let gain_db = gain_dc
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain_db"
.endc

.end
