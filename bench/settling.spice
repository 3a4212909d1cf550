amux4 settling after a channel switch, 0.2 V to 0.6 V and back

.include netlist/amux4.spice
.include bench/conditions.spice

xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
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
* The dc values set up the reference operating points. The transient starts on channel 0,
* rises to channel 1 at 0.5 us and falls back at 5 us, so each step gets 4.5 us.
vsel0 drive0 0 dc 0 pwl(0 {vdd} 500n {vdd} 502n 0 5000n 0 5002n {vdd})
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 dc {vdd} pwl(0 0 500n 0 502n {vdd} 5000n {vdd} 5002n 0)
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 0
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 0
xseldrive3 drive3 sel3 select_driver

.control
save out vdd xdut.pin0 xdut.pin1

* REFERENCES
op
set vref_rise = "$&v(out)"
set vdd_value = "$&v(vdd)"
alter vsel0 dc = $vdd_value
alter vsel1 dc = 0
op
set vref_fall = "$&v(out)"

* STEPS
tran 1n 9.49u 0 2n
echo "t_rise=500e-9 t_rise_end=4999e-9 vref_rise=$vref_rise t_fall=5000e-9 t_fall_end=9490e-9 vref_fall=$vref_fall" > settling_ref.txt
wrdata settling.txt v(out)

* KICK INTO THE NEW CHANNEL
* How far the new channel's pin node is pulled toward the old level as its switch
* closes onto the common node, for the datasheet.
meas tran pin1_low min v(xdut.pin1) from=500n to=1500n
meas tran pin0_high max v(xdut.pin0) from=5000n to=6000n
let kick_rise_mv = (0.6 - pin1_low) * 1000
let kick_fall_mv = (pin0_high - 0.2) * 1000
echo "kick_rise_mv = $&kick_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"
.endc

.end
