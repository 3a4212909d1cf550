Release of the common node by amux_keeper when a select rises

.include bench/conditions.spice

* SUPPLY
vdd vdd 0 {vdd}

* KEEPER
xdut sel0 sel1 sel2 sel3 com vdd 0 amux_keeper

* ON PATH
* The closing channel pulls com towards 0.6 V through its source, ESD resistor
* and switch, about 3 kOhm in all.
vhold hold 0 0.6
rhold hold com 3k

* SELECTS
vsel0 drive0 0 0
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 pwl(0 0 10n 0 12n {vdd})
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 0
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 0
xseldrive3 drive3 sel3 select_driver

.control
save v(vdd) v(sel1) v(xdut.idle) i(vhold)
tran 10p 60n
meas tran supply find v(vdd) at=5n
let sel_mid = 0.5 * supply
let idle_low = 0.1 * supply
meas tran rise_time when v(sel1) = sel_mid rise=1
meas tran off_time when v(xdut.idle) = idle_low fall=1
let off_ns = (off_time - rise_time) * 1e9
echo "off_ns = $&off_ns"

* com has settled on the on path long before the end of the run. Below about
* 1 pA the figure is the simulator's gmin (1e-12 S at 0.6 V), not the keeper.
meas tran leak find i(vhold) at=55n
let leak_na = abs(leak) * 1e9
echo "leak_na = $&leak_na"
.endc

.end
