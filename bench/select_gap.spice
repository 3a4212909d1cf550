amux4 settling of a 0.2 V to 0.6 V channel switch, with and without an all-low gap between the selects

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
* Channel 0 hands over to channel 1 at 0.5 us on one edge, as amux_ctrl does, and
* takes over again at 4.5 us. At 8.5 us channel 0 is released, and channel 1 is
* selected 1 us later, after every select has been low and the keeper has pulled
* com to vss. The dc values set up the reference operating point.
vsel0 drive0 0 dc 0 pwl(0 {vdd} 500n {vdd} 502n 0 4500n 0 4502n {vdd} 8500n {vdd} 8502n 0)
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 dc {vdd} pwl(0 0 500n 0 502n {vdd} 4500n {vdd} 4502n 0 9500n 0 9502n {vdd})
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 0
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 0
xseldrive3 drive3 sel3 select_driver

.control
save out

* REFERENCE
op
set vref = "$&v(out)"

* STEPS
tran 1n 13.49u 0 2n
echo "t_handover=500e-9 t_handover_end=4490e-9 vref_handover=$vref t_gap=9500e-9 t_gap_end=13490e-9 vref_gap=$vref" > settling_ref.txt
wrdata settling.txt v(out)
.endc

.end
