amux4 datasheet
===============

amux4 is a four-channel analog input multiplexer with a unity-gain buffer, hard IP in SKY130 for the input of a 10-bit SAR ADC. Each pin passes through secondary ESD protection (a res_high_po series resistor with gate-off nfet and pfet clamps) and a CMOS transmission gate to a common node. A two-stage Miller OTA in unity gain drives the ADC's 2 pF sampling capacitor. The channel controller amux_ctrl turns a request from the ADC sequencer into a one-hot select and raises ready once the channel has settled. The chain is biased from a 10 uA bench current, and its DC error is at most 5 mV (\|mean\| + 3 sigma) untrimmed from -40 to 125 C.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Bench current into ibias
     -
     - 10
     -
     - uA
   * - Input signal
     - 0.2
     -
     - 0.6
     - V
   * - Source impedance at each pin
     -
     - 1
     -
     - kOhm
   * - Load on out (ADC sampling capacitor)
     -
     - 2
     -
     - pF
   * - Clock of amux_ctrl
     -
     -
     - 50
     - MHz

Every figure below is taken with a 1 kOhm source, the 2 pF load of cap_mim_m3_1, and at the five sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 125 C), with the resistor and capacitor corners following the process.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ain0 to ain3
     - analog in
     - channel inputs, 0.2 to 0.6 V
   * - out
     - analog out
     - buffered channel, drives the 2 pF sampling capacitor
   * - ibias
     - analog in
     - 10 uA sunk into the block, the pin sits near 1 V (row ibias_pin)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - in
     - controller clock, up to 50 MHz
   * - rst_n
     - in
     - asynchronous assert, released on the clock through two flip-flops
   * - req
     - in
     - one-cycle request, sampled at the rising edge of clk
   * - channel[1:0]
     - in
     - channel to select, sampled with req
   * - ready
     - out
     - high once the settle count has run on the channel of the last accepted request

Inside the IP, amux_ctrl drives the analog core's selects sel0 to sel3 through kit buffers (sky130_fd_sc_hd__buf_2). The analog core alone (netlist ``amux4``) takes sel0 to sel3 as active-high 1.8 V CMOS inputs, which must be one-hot or all low.

Channel selection and timing
----------------------------

A request is accepted at the rising edge of clk where req is high. At that edge sel changes to the requested channel and ready falls. ready rises 100 clock cycles later, which is 2 us at 50 MHz, so ready covers the settling time at any slower clock too. The break-before-make drivers inside each switch open the old channel within 20 ns and close the new one after a delay of 30 to 100 ns (row dead_time).

- A request during settling is accepted at once. sel takes the new channel and the count restarts.
- A request for the channel already selected also restarts the count.
- ready only ever rises for the channel of the last accepted request.

The controller's rules are checked by its self-checking testbench in Icarus (rows logic_bench and logic_reset), and it is routed by the stock OpenROAD flow for sky130hd at 50 MHz (rows flow_setup_slack, flow_hold_slack and flow_violations).

Start-up and reset
------------------

rst_n must be held low until the supply and the 10 uA bench current have both been on for 5 us. The bias and the buffer need up to the start-up time of row startup_time to settle after the bench current appears, and ready counts clock cycles without seeing the bias. Released earlier, ready could rise over a switch that has not closed and a buffer without tail current.

During reset every select is low. Two rising edges after rst_n is released, amux_ctrl selects channel 0, so the common node is driven, but ready stays low until the first accepted request. A request at either of the first two edges after the release is lost and gives no ready, so the sequencer must wait for ready and repeat a request that gets none.

Results
-------

The table lists every row of the specification and of the design review, each held at every corner that it names. The source says what was simulated:

- extracted layout: the drawn cell alone, from its extraction (capacitance only);
- extracted core: amux_ota and amux_switch from their extraction, amux_esd, amux_keeper and amux_bias from their schematics with junction areas, and the top level with its wire-load estimates;
- model: the error-budget model, with its parameters from block benches at the same corner;
- RTL in Icarus, and routed layout for the controller.

.. include:: datasheet_results.rst

Noise is estimated from .noise, because ngspice has no periodic noise analysis.

Error budget
------------

The error-budget model (``model/budget.py``) splits the error 2 us after a channel switch into its terms, each an equation of block figures measured at the same corner (``signoff sim signoff/amux4.toml model``, with amux_ota and amux_switch from their extracted layout):

- systematic offset, the mismatch-free offset of the buffer in unity gain;
- charge injection, the pedestal that the switch leaves on the common node, decaying through the on path;
- leakage of the three off pins times the on path's resistance;
- incomplete settling, from the switch's delay, the buffer's measured slew rate and its loop gain fitted as an integrator and a second-order section;
- offset from mismatch, 3 sigma by the kit's matching constants over the pair and mirror areas, the mirror referred to the input by its transconductance;
- noise, 3 sigma of the output noise integrated from 1 Hz to 1 GHz.

Magnitudes of the first four add, and the two random terms add in power. Offset from mismatch sets the total, which is at most 2.42 mV (ff_cold, 0.6 V) against 5 mV. Settling and charge injection have died away to under 0.1 uV by 2 us at every corner, and leakage is at most 28 uV (ff_hot). The model's settling time is held against the transistors' by row model_agreement, whose worst figure is in the results table above.

The table gives every term at each corner and input from 0.2 V to 0.6 V in steps of 50 mV, for the switch from whichever end of the range leaves more behind (column previous_v). It was made by ``make budget`` on 2026-12-25 with the model and block benches of commit 296c088; its ff_cold and ff_hot runs already had the shared file reader of the next commit in ``model/blocks.py``, and gave the same figures as an earlier run without it. All figures are in mV.

.. include:: budget.rst

Usable input range
------------------

The transmission gate's nfet carries the signal, and its pfet is off over the signal range. The on-resistance therefore rises steeply above the signal range, as the plot shows. At ss_cold it is 1.7 kOhm at 0.6 V and 480 kOhm at 0.9 V, before the pfet starts to conduct near 1 V (``signoff sim signoff/amux_switch.toml switch_ron --corner ss_cold``, with 10 mV across the switch). Inputs above 0.6 V pass, but settle more slowly and are not covered by the rows.

.. image:: plots/switch_range.png

Special conditions
------------------

- Every select low: a keeper holds the common node at vss, and out sits near 0 V. The keeper turns off within a gate delay of any select rising, well before its switch closes. This is the state during reset.
- Two selects high: the two sources are shorted through two switches and two ESD resistors. Nothing is harmed, but out is a mix of the two inputs. amux_ctrl never drives two selects, because its select register is one-hot.
- No bench current: vbn and the tail current are zero, so the switch drivers' delay ramp never ends and no switch closes, and the buffer has no tail current. out is not defined. ready still rises, because it counts clock cycles, which is why reset must wait for the bench current.
- Supply off: with vdd held at 0 V, the bench current off and every select low, a pin driven above about 0.5 V forward-biases the pfet clamp's drain and the pfet switch's well junction into vdd, through the ESD series resistor, and the source feeds the unpowered supply. Bench ``supply_off`` sweeps one pin through its 1 kOhm source with the other pins at 0.4 V. At 0.6 V the pin sinks 0.31 uA (ss_cold) to 49.6 uA (ff_hot), and at 1.8 V from 476 uA (ss_cold) to 655 uA (ff_hot), almost all of it into vdd; out stays at 0 V. These figures are from ``signoff sim signoff/amux4.toml supply_off --corner CORNER`` at each corner, with amux_ota and amux_switch from their extracted layout, at commit 636f39f on 2026-12-25. No row of the specification covers this state, so CI does not run the bench.

Plots
-----

The settling step from 0.2 V to 0.6 V after a channel switch, at each corner:

.. image:: plots/settling.png

The loop gain and phase of the buffer in unity gain with the 2 pF load:

.. image:: plots/loop.png

The DC error of the 40 mismatch samples at each corner and input, with \|mean\| + 3 sigma:

.. image:: plots/dc_error.png

The drawn cells:

.. image:: plots/amux_ota.png

.. image:: plots/amux_switch.png

Each plot names the run that made it. The plots and the results table are written by ``doc/datasheet.py`` from the reports and run folders of one ``signoff run`` (``make datasheet RUN="..."``), and the cell plots by ``doc/plot_layout.py``.
