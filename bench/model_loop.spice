amux4 model: buffer loop gain with the 2 pF load, broken at inn, over the signal range

.include bench/conditions.spice

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp inn out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* INPUT AND LOAD
vsrc src 0 0.4
rsrc src inp 1k
xload out 0 sampling_load

* LOOP BREAK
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
foreach vin @INPUTS@
  alter vsrc dc = $vin
  ac dec 50 1 1g
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0
  meas ac phase_unity find loop_phase when loop_db=0
  let pm_deg = 180 + phase_unity
  let gbw_mhz = f_unity/1e6
  echo "loop vin=$vin gbw_mhz=$&gbw_mhz pm_deg=$&pm_deg"
  destroy all
end
.endc

.end
