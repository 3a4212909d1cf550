pin current of amux4 with the supply off

.include netlist/amux4.spice
.include bench/conditions.spice

* SUPPLY OFF
* vdd is held at 0 V, as by the rest of an unpowered chip; the bench current is off
* and every select is low.
vdd vdd 0 0
rbias ibias 0 1g
xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4
xload out 0 sampling_load
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* PINS
* Pin 0 is swept through its 1 kOhm source up to the largest supply; the others sit at 0.4 V.
vpin0 source0 0 0
rsource0 source0 ain0 1k
vpin1 source1 0 0.4
rsource1 source1 ain1 1k
vpin2 source2 0 0.4
rsource2 source2 ain2 1k
vpin3 source3 0 0.4
rsource3 source3 ain3 1k

.control
save i(vpin0) i(vdd) v(out)
dc vpin0 0 1.98 0.01
let pin_ua = -1e6 * i(vpin0)
let supply_ua = 1e6 * i(vdd)
meas dc pin_0v6_ua find pin_ua at=0.6
meas dc pin_1v8_ua find pin_ua at=1.8
meas dc supply_1v8_ua find supply_ua at=1.8
meas dc out_1v8_v find v(out) at=1.8
.endc

.end
