amux4 common node with every select low through the supply ramp, then the first selection

.include netlist/amux4.spice
.include bench/conditions.spice

xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4

* SUPPLY AND BENCH CURRENT
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iib vdd ibias 10u

* SOURCES
vsrc0 src0 0 0.2
vsrc1 src1 0 0.6
vsrc2 src2 0 0.4
vsrc3 src3 0 0.4
rsrc0 src0 ain0 1k
rsrc1 src1 ain1 1k
rsrc2 src2 ain2 1k
rsrc3 src3 ain3 1k

* ADC SAMPLING LOAD
xload out 0 sampling_load

* SELECTS
* Every select stays low through the ramp and 4 us after it. Channel 1, at the top
* of the range, is then selected. The dc value sets up the reference operating point.
vsel0 drive0 0 0
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 dc {vdd} pwl(0 0 5u 0 5.002u {vdd})
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 0
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 0
xseldrive3 drive3 sel3 select_driver

.control
save out vdd xdut.com

* REFERENCE
op
set vref_first = "$&v(out)"

* RAMP, IDLE AND FIRST SELECTION
tran 1n 8u 0 2n
* The highest common node through the ramp and the idle time, against the settled
* supply. Early in the ramp the pins, driven before the supply, lift com above the
* rising vdd through the pfet switches, which no keeper can hold.
meas tran com_max max v(xdut.com) from=0 to=5u
meas tran vdd_settled find v(vdd) at=5u
let headroom_mv = (vdd_settled - com_max) * 1000
echo "headroom_mv = $&headroom_mv"

* COMMON NODE IN THE RAMP
* Printed for the datasheet: how high com goes, how far above the rising vdd, and
* when it last falls under 10 mV.
let com_over_vdd = v(xdut.com) - v(vdd)
meas tran over_max max com_over_vdd from=0 to=5u
meas tran com_down when v(xdut.com) = 10m fall=last from=0 to=5u
let com_peak_mv = com_max * 1000
let com_over_vdd_mv = over_max * 1000
let com_down_us = com_down * 1e6
echo "com_peak_mv = $&com_peak_mv"
echo "com_over_vdd_mv = $&com_over_vdd_mv"
echo "com_down_us = $&com_down_us"
echo "t_first=5e-6 t_first_end=8e-6 vref_first=$vref_first" > settling_ref.txt
wrdata settling.txt v(out)
.endc

.end
