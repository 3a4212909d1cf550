amux4 power-up and a pass through all four channels

.include netlist/amux4.spice
.include bench/conditions.spice

xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4

* SUPPLY AND BENCH CURRENT
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias 10u

* SOURCES
vsrc0 src0 0 0.2
vsrc1 src1 0 0.6
vsrc2 src2 0 0.35
vsrc3 src3 0 0.5
rsrc0 src0 ain0 1k
rsrc1 src1 ain1 1k
rsrc2 src2 ain2 1k
rsrc3 src3 ain3 1k

* ADC SAMPLING LOAD
xload out 0 sampling_load

* SELECTS
* All low through the supply ramp, then one channel at a time, each held 2.1 us.
.param tedge=2n
vsel0 drive0 0 pwl(0 0 3.0u 0 '3.0u+tedge' {vdd} 5.1u {vdd} '5.1u+tedge' 0)
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 pwl(0 0 5.1u 0 '5.1u+tedge' {vdd} 7.2u {vdd} '7.2u+tedge' 0)
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 pwl(0 0 7.2u 0 '7.2u+tedge' {vdd} 9.3u {vdd} '9.3u+tedge' 0)
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 pwl(0 0 9.3u 0 '9.3u+tedge' {vdd})
xseldrive3 drive3 sel3 select_driver

.control
save out src0 src1 src2 src3
tran 2n 11.35u 0 5n

* ERROR 2 US AFTER EACH SWITCH
meas tran out0 find v(out) at=5.0u
meas tran out1 find v(out) at=7.1u
meas tran out2 find v(out) at=9.2u
meas tran out3 find v(out) at=11.3u
let error0 = abs(out0 - v(src0)[0]) * 1000
let error1 = abs(out1 - v(src1)[0]) * 1000
let error2 = abs(out2 - v(src2)[0]) * 1000
let error3 = abs(out3 - v(src3)[0]) * 1000
let errors = vector(4)
let errors[0] = error0
let errors[1] = error1
let errors[2] = error2
let errors[3] = error3
let worst = vecmax(errors)
echo "error0_mv = $&error0"
echo "error1_mv = $&error1"
echo "error2_mv = $&error2"
echo "error3_mv = $&error3"
echo "error_mv = $&worst"
.endc

.end
