* amux4 top level

.subckt amux4 ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd vss

* PIN PROTECTION
xesd0 ain0 pin0 vdd vss amux_esd
xesd1 ain1 pin1 vdd vss amux_esd
xesd2 ain2 pin2 vdd vss amux_esd
xesd3 ain3 pin3 vdd vss amux_esd

* SWITCHES
xsw0 pin0 com sel0 vbn vdd vss amux_switch
xsw1 pin1 com sel1 vbn vdd vss amux_switch
xsw2 pin2 com sel2 vbn vdd vss amux_switch
xsw3 pin3 com sel3 vbn vdd vss amux_switch

* IDLE KEEPER
xkeep sel0 sel1 sel2 sel3 com vdd vss amux_keeper

* BUFFER
xota com out out vbp vbpc vdd vss amux_ota

* BIAS
xbias ibias vbp vbpc vbn vdd vss amux_bias

* WIRE LOADS
* Estimated at 0.1 fF/um of metal 2 over the floorplan: pins to switches 40 um,
* the common node 150 um with four switch drains, the output 100 um to the pin.
cw_pin0 pin0 vss 4f
cw_pin1 pin1 vss 4f
cw_pin2 pin2 vss 4f
cw_pin3 pin3 vss 4f
cw_com com vss 15f
cw_out out vss 10f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbn vbn vss 30f

* WIRE COUPLING
* Each pin wire runs beside the common node for about 40 um at minimum metal 2
* spacing, which couples about 2 fF into it around the off switch.
ck_pin0 pin0 com 2f
ck_pin1 pin1 com 2f
ck_pin2 pin2 com 2f
ck_pin3 pin3 com 2f

.ends amux4
