Design review
=============

The plan was reviewed before any circuit existed, again later from the plan and the specification alone, and a third time once the first cut had been run at the corners and at crossings. Each finding below has the case that failed, its severity, what was done, and the test or run that now covers it. A test named as a row is a row of ``signoff/amux4.toml`` and is judged by every ``signoff run``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 pair at W/L 180/0.5 needs Vsg = 1.02 V at ss_cold, so 0.6 V in at 1.62 V leaves the tail no room and gm1, slew and loop gain collapse at the top of the range.
     - Serious
     - The pair is pfet_01v8 at L = 0.25 um in weak inversion, chosen from a measured input window that keeps about 60 mV at each end.
     - Rows ``pair_margin`` and ``tail_margin`` at 0.2 V and 0.6 V at every corner (bench ``margins``), and row ``dc_error`` at 0.6 V at ss_cold.
   * - R2
     - A second stage sized by Theta alone, at another length and current density from the mirror, has a Vgs 70 to 180 mV away from it at 125 C, which gives 0.7 to 2 mV of offset of one sign in every sample.
     - Serious
     - The second-stage NMOS is a ratioed copy of the mirror device (same L, same current density), and Theta is run at that shared length.
     - Row ``systematic_offset`` at 0.2, 0.4 and 0.6 V at every corner (bench ``offset``), and the mean of the ``dc_error`` samples.
   * - R3
     - The DC error budget held the pair alone. The nfet_01v8 mirror adds 0.5 to 0.8 mV of sigma, so the old total reached 5.2 mV.
     - Serious
     - The budget carries the mirror at 80 um2 per device and totals 3.7 mV.
     - The 40-sample ``dc_error`` row at every corner, in the ``signoff run signoff/amux4.toml`` of ``make test``, with the OTA extracted. The README gives its worst figure.
   * - R4
     - In a configuration of kind models, drawn cells are simulated from their extraction but never checked for DRC or LVS, so a layout fault would trip nothing.
     - Serious
     - Each drawn cell gets a configuration of kind analog with one row on that block alone.
     - ``signoff run signoff/amux_ota.toml`` and ``signoff run signoff/amux_switch.toml`` in ``make test``, each ending SIGNOFF PASS, and the layout fault of ``signoff/amux_ota.toml``.
   * - R5
     - A pfet_01v8 diode at 10 uA needs 1.36 V at ss_cold, so two stacked PMOS diodes cannot bias a cascode at 1.62 V.
     - Serious
     - Low-voltage cascodes with the cascode gates from their own branches, and the ibias pin near 0.9 V.
     - Rows ``bias_margin`` and ``ibias_pin`` at every corner (bench ``bias``).
   * - M1
     - The settling lines did not follow from the plan's own figures.
     - Minor
     - The budget was recomputed to 820 ns.
     - Row ``settling`` at every corner.
   * - M2
     - The transmission-gate NMOS has only 0.05 to 0.2 V of overdrive at ss_cold and 0.6 V.
     - Minor
     - The NMOS is sized for 3 kOhm there and the PMOS is kept small.
     - ``ron_ohm`` printed by bench ``bbm``, and rows ``settling`` and ``noise``.
   * - M3
     - Theta alone does not set the second-stage current.
     - Minor
     - Slew and the ratioed-copy rule are applied as floors after the optimum.
     - ``model/sizing.py`` prints the floors beside the optimum.
   * - M4
     - Figures against a lone maximum could pass by being negative.
     - Minor
     - ``error_mv`` of the function bench and ``leak_na`` are printed as magnitudes.
     - Rows ``function`` and ``pin_leakage``.
   * - M5
     - The CPU time of the sign-off run was not measured.
     - Minor
     - Planted faults aim at rows of five runs or fewer.
     - The first whole CI run, whose time is recorded in the design notes.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With vdd settled and the NMOS cascode gate at 0 V, the bench current only pulls the ibias pin towards vdd, and a bias whose cascode gate needs current from the PMOS mirror never starts. A fast supply ramp hides it.
     - Serious
     - The NMOS cascode gate is derived from the ibias path itself, so the bias has no zero-current state.
     - Row ``startup``: a 100 us supply ramp, with the bench current applied 20 us after it, at every corner.
   * - S2
     - Ready is not tied to the 2 us settling time. At a faster sequencer clock, ready rises before the buffer has settled, and no row sees it.
     - Serious
     - ``amux_ctrl`` is specified for at most 50 MHz, and its settle count is 100 cycles, 2 us at that clock. The flow is constrained to 50 MHz, and the function bench reads the error at the instant that ready rises.
     - Row ``ready_error`` (1 mV) of bench ``function`` at every corner, the count checks of bench ``logic`` at 50 MHz and 20 MHz, and the slack rows of bench ``flow``.
   * - S3
     - A request during settling has no defined result, and ready may stay high from the previous conversion.
     - Serious
     - ready falls at the edge that accepts a request, which is the edge at which sel changes, and every request restarts the full count on its channel.
     - Row ``logic_bench``: the self-checking bench sends requests back to back, during settling, for the channel already selected and at the edge where ready rises. The planted fault ``ctrl_count_kept_on_request`` is caught there.
   * - S4
     - One 3 us transient for both steps leaves 1.5 us for each, so a buffer that needs 2.3 us still passes, and the figure is taken against the last transient value.
     - Serious
     - Each step has its own 4.5 us window, settling is measured against the DC operating point of the new input, and a step that never settles fails the run.
     - Row ``settling`` (bench ``settling`` and its measurement ``bench/settle.py``, with tests in ``tests/test_settle.py``).

Cases of the review of the first cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With every select low, the supply ramp pulls the common node through the off switches' gate and well capacitance to 2.03 V at ss -40 C and 1.62 V, 0.41 V above the supply. The off nfet switches see more than 2 V from drain to gate.
     - Serious
     - A keeper cell (``amux_keeper``) pulls com to vss through a weak nfet while a NOR of the selects is high. Any select turns it off within a gate delay.
     - Rows ``idle_headroom`` (vdd less the highest com through the ramp, at least 0 mV) and ``first_selection`` (within 2 us) of bench ``idle`` at every corner, and at the crossings in ``doc/crossings.rst``.
   * - V2
     - Bench ``margins`` read the pair and tail through device names, which signoff renumbers in an extracted cell.
     - Serious
     - Vsd comes from the labelled nets tail, x and d of the drawn OTA, and Vdsat from replica kit devices in the bench at the same terminal voltages.
     - Rows ``pair_margin`` and ``tail_margin`` on the extracted OTA.
   * - V3
     - ready counts time and can't see the bias. With the bench current late, ready rises over an open switch and an unbiased buffer.
     - Serious
     - rst_n is released only after the supply and the bench current have been on for 5 us, which covers the start-up time of the startup bench. The datasheet states the rule.
     - Row ``startup_time`` (bench ``startup`` prints the time from the bench current's edge until the buffer is within 1 mV, at most 5 us), and bench ``function``, which applies the bench current 0.5 us after the supply and releases rst_n 5 us later.
   * - V4
     - A request lost at reset release gets a ready for channel 0 that the sequencer takes for the requested channel.
     - Serious
     - After reset sel holds channel 0, but ready stays low until the first accepted request, and ready rises only for the channel of the last accepted request.
     - Row ``logic_bench``: a request at each of the first three edges after rst_n rises, at 50 MHz and 20 MHz. The first two are lost in the reset synchroniser and give no ready.
   * - V5
     - The model reads its parameters from the circuit, so a circuit fault moves model and transistors together and can't fail the agreement row.
     - Serious
     - The model also prints its own total error at 2 us, with a row of the project's own, and the model-moving fault aims at that row.
     - Row ``model_error`` of bench ``model`` (the model's total error 2 us after a switch, worst over the signal range, at most 5 mV at every corner), and the planted fault ``tests/faults/bias_mirror_ratio.patch``, which makes the vbp reference of amux_bias five times too wide and must fail that row. On its own, ``signoff sim signoff/amux4.toml model --corner ss_hot`` with the fault applied read 9.8 mV, with the agreement row still met.
   * - V6
     - The settling budget used 1.8 V/us of slew where 10 uA into 3.5 pF gives 2.8 V/us.
     - Minor
     - Every settling term of the model comes from a block bench at the same corner.
     - Bench ``model`` takes the dead time and pedestal from ``bench/model_switch.spice``, the slew rate as dV/dt on a step from ``bench/model_ota.spice`` (the mean dV/dt from 20% to 80% of a 0.4 V step, 1.45 V/us at ss_hot), and the loop from ``bench/model_loop.spice``, all through $SIGNOFF_NETLIST at the corner of the run, and prints each of them. Row ``model_agreement``.
   * - V7
     - The comment beside the pfet switch said that the feedthrough cancels. Only the overlap feedthrough does, and the nfet's channel charge leaves a pedestal on com.
     - Minor
     - The comment now says what cancels, and the pedestal is a printed figure.
     - ``pedestal_mv`` printed by bench ``bbm``, with the real buffer on com.
   * - V8
     - Most chain benches drove the selects straight from an ideal source.
     - Minor
     - Every bench drives its selects through the select driver of ``bench/conditions.spice`` (1 kOhm, 2 ns edges), and the 2 pF load is given there once.
     - Every bench that has a select.
   * - V9
     - The nulling resistor's W = 1 um is not a drawn width of res_high_po.
     - Minor
     - It is drawn at 1.41 um.
     - LVS of ``signoff/amux_ota.toml``.
   * - V10
     - The thinnest headroom is at crossings that the sign-off corners don't run (the pair at fs 125 C, the tail at sf -40 C).
     - Minor
     - Each block's shortest bench runs once at the crossings.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
