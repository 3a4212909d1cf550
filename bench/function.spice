amux4 power-up and a pass through all four channels, selected by amux_ctrl

.include netlist/amux4.spice
.include bench/conditions.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4

* SUPPLY AND BENCH CURRENT
* The supply ramps up in 1 us and the bench current follows at 1.5 us. rst_n is
* released 5 us later, after the longest start-up time of the startup bench.
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1.5u 0 1.51u 10u)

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

* SEQUENCER
* A 50 MHz clock rising at 10 ns + k 20 ns. req and channel change halfway between
* rising edges, and each request is one clock period long: channel 1, 2, 3, then 0,
* the first 2.45 us after reset has selected channel 0.
vclk clk_a 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_a 0 pwl(0 0 6.5u 0 6.501u {vdd})
vreq req_a 0 pwl(0 0
+ 9u 0 9.001u {vdd} 9.02u {vdd} 9.021u 0
+ 11.3u 0 11.301u {vdd} 11.32u {vdd} 11.321u 0
+ 13.6u 0 13.601u {vdd} 13.62u {vdd} 13.621u 0
+ 15.9u 0 15.901u {vdd} 15.92u {vdd} 15.921u 0)
vch1 ch1_a 0 pwl(0 0 11.3u 0 11.301u {vdd} 15.9u {vdd} 15.901u 0)
vch0 ch0_a 0 pwl(0 0 9u 0 9.001u {vdd} 11.3u {vdd} 11.301u 0 13.6u 0 13.601u {vdd} 15.9u {vdd} 15.901u 0)

* CHANNEL CONTROLLER
* amux_ctrl runs in Icarus through d_cosim. Its registered outputs leave through
* bridges into kit buffers, which drive the select pins with real edges.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/amux_ctrl.vvp"] delay=10p
abridge_in [clk_a rst_a req_a ch1_a ch0_a] [clk rst_n req ch1 ch0] to_digital
actrl [clk rst_n req ch1 ch0] [sel3_d sel2_d sel1_d sel0_d ready_d] controller
abridge_out [sel3_d sel2_d sel1_d sel0_d ready_d] [sel3_q sel2_q sel1_q sel0_q ready] to_analog
xbuf0 sel0_q 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xbuf1 sel1_q 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf2 sel2_q 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbuf3 sel3_q 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2

.control
save out sel0 sel1 sel2 sel3 ready vdd src0 src1 src2 src3
tran 2n 18.2u 0 5n

* SWITCHES AND READY
meas tran vdd_end find v(vdd) at=18.2u
let half = vdd_end / 2
meas tran switch_idle when v(sel0) = half rise=1
meas tran switch1 when v(sel1) = half rise=1
meas tran switch2 when v(sel2) = half rise=1
meas tran switch3 when v(sel3) = half rise=1
meas tran switch0 when v(sel0) = half rise=2
meas tran ready1 when v(ready) = half rise=1
meas tran ready2 when v(ready) = half rise=2
meas tran ready3 when v(ready) = half rise=3
meas tran ready0 when v(ready) = half rise=4

* ERROR 2 US AFTER EACH SWITCH
let at_idle = switch_idle + 2u
let at1 = switch1 + 2u
let at2 = switch2 + 2u
let at3 = switch3 + 2u
let at0 = switch0 + 2u
meas tran out_idle find v(out) at=at_idle
meas tran out1 find v(out) at=at1
meas tran out2 find v(out) at=at2
meas tran out3 find v(out) at=at3
meas tran out0 find v(out) at=at0
let error_idle = abs(out_idle - v(src0)[0]) * 1000
let error1 = abs(out1 - v(src1)[0]) * 1000
let error2 = abs(out2 - v(src2)[0]) * 1000
let error3 = abs(out3 - v(src3)[0]) * 1000
let error0 = abs(out0 - v(src0)[0]) * 1000
let errors = vector(5)
let errors[0] = error_idle
let errors[1] = error1
let errors[2] = error2
let errors[3] = error3
let errors[4] = error0
let worst = vecmax(errors)
echo "error_idle_mv = $&error_idle"
echo "error1_mv = $&error1"
echo "error2_mv = $&error2"
echo "error3_mv = $&error3"
echo "error0_mv = $&error0"
echo "error_mv = $&worst"

* ERROR WHEN READY RISES
meas tran ready_out1 find v(out) at=ready1
meas tran ready_out2 find v(out) at=ready2
meas tran ready_out3 find v(out) at=ready3
meas tran ready_out0 find v(out) at=ready0
let ready_errors = vector(4)
let ready_errors[0] = abs(ready_out1 - v(src1)[0]) * 1000
let ready_errors[1] = abs(ready_out2 - v(src2)[0]) * 1000
let ready_errors[2] = abs(ready_out3 - v(src3)[0]) * 1000
let ready_errors[3] = abs(ready_out0 - v(src0)[0]) * 1000
let ready_worst = vecmax(ready_errors)
let ready_delay = vector(4)
let ready_delay[0] = ready1 - switch1
let ready_delay[1] = ready2 - switch2
let ready_delay[2] = ready3 - switch3
let ready_delay[3] = ready0 - switch0
let ready_after_ns = vecmin(ready_delay) * 1e9
echo "ready_error_mv = $&ready_worst"
echo "ready_after_ns = $&ready_after_ns"
.endc

.end
