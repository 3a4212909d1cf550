# amux4

amux4 is a four-channel analog input multiplexer with a unity-gain buffer, built as hard IP in SKY130 for the input of a 10-bit SAR ADC. Each pin passes through secondary ESD protection and a CMOS transmission gate to a common node. A two-stage Miller OTA in unity gain then drives the ADC's 2 pF sampling capacitor. The whole chain is biased from a 10 uA bench current, and its DC error is held to 5 mV (|mean| + 3 sigma) untrimmed from -40 to 125 C.

```
 ain0 -[esd]--[switch 0]--+
 ain1 -[esd]--[switch 1]--+-- com --(+)\
 ain2 -[esd]--[switch 2]--+     |      [ota]--+-- out (2 pF ADC load)
 ain3 -[esd]--[switch 3]--+  [keeper] +-(-)/  |
                                      +-------+
 sel0..sel3 --> break-before-make driver inside each switch, and the keeper
 ibias (10 uA) --> [bias] --> vbp, vbpc to the OTA, vbn to the drivers
```

## Ports

| Port | Direction | Function |
|---|---|---|
| ain0 to ain3 | analog in | channel inputs, 0.2 to 0.6 V |
| sel0 to sel3 | digital in | active-high 1.8 V CMOS selects, one-hot or all low |
| ibias | analog in | 10 uA sunk into the block, pin near 1 V |
| out | analog out | buffered channel, drives the 2 pF ADC sampling capacitor |
| vdd, vss | supply | 1.62 to 1.98 V |

The channel controller amux_ctrl (`rtl/amux_ctrl.sv`) sits beside the analog core and drives sel0 to sel3 through kit buffers:

| Port | Direction | Function |
|---|---|---|
| clk | in | clock, at most 50 MHz |
| rst_n | in | asynchronous assert, released on the clock through two flip-flops |
| req, channel[1:0] | in | a request for a channel, sampled at the rising edge of clk |
| sel[3:0] | out | one-hot select, registered, all low in reset |
| ready | out | high once 100 clock cycles (2 us at 50 MHz) have run on the channel of the last accepted request |

ready falls at the edge that accepts a request, and a request during settling restarts the count on the new channel. After reset sel holds channel 0, but ready stays low until the first accepted request. rst_n must stay low until the supply and the 10 uA bench current have both been on for 5 us, because ready counts clock cycles and can't see the bias.

With all selects low, a keeper holds the common node at vss, so the output sits near 0 V and the off switches never see the supply ramp coupled onto com. Any select turns the keeper off within a gate delay, well before its switch closes. Two selects high at once short the two sources through the two switches and the ESD resistors, which harms nothing but gives no useful output.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| amux_esd | `xschem/amux_esd.sch` | res_high_po series resistor, gate-grounded nfet_01v8 and gate-tied pfet_01v8 clamps |
| amux_switch | `xschem/amux_switch.sch`, drawn in `layout/amux_switch.tcl` | transmission gate and its break-before-make driver, with a starved delay from vbn |
| amux_keeper | `xschem/amux_keeper.sch`, typed out by `xschem/write_keeper.py` | NOR of the four selects driving a weak nfet from com to vss |
| amux_ota | `xschem/amux_ota.sch`, drawn in `layout/amux_ota.tcl` | PMOS pair with its well on the common source, NMOS mirror, nfet_01v8 second stage with a cascoded PMOS load, cap_mim_m3_1 Miller capacitor with a res_high_po nulling resistor |
| amux_bias | `xschem/amux_bias.sch`, drawn in `layout/amux_bias.tcl` | low-voltage cascode mirrors for vbp, vbpc and vbn, with the NMOS cascode gate taken from the ibias path |
| amux4 | `netlist/amux4.spice` | hand-written top level with the wire-load and coupling estimates between cells |
| amux_ctrl | `rtl/amux_ctrl.sv`, routed by `flow/` | channel controller in SystemVerilog, run in the function bench through d_cosim (Icarus) and routed by the stock OpenROAD flow for sky130hd at 50 MHz |

amux_ota and amux_switch are drawn as Magic Tcl scripts that place the kit's device generators and paint the wiring. The OTA's input pair is a common-centroid array of two-finger units (ABBA over BAAB) with dummies at the row ends, and its mirror is interdigitated with dummies. Both drawn cells are simulated from their extracted layout, with capacitance only, and their schematics carry no wire-load capacitors.

| Drawn cell | Area | Own row, from the extracted cell alone | Figure | Worst at |
|---|---|---|---|---|
| amux_ota | 12362 um2 | phase margin in unity gain with 2 pF, at least 55 deg | 60.0 deg | ff_hot |
| amux_switch | 272.27 um2 | on-resistance at 0.6 V, at most 3 kOhm | 2411 Ohm | ss_hot |

amux_ctrl, routed by the OpenROAD flow, takes a 6400 um2 die, 857 um2 of it in cells. The drawn parts together (amux_ota, four amux_switch and amux_ctrl) take 19851 um2. amux_esd, amux_keeper, amux_bias and the top level are not drawn, so the area of the whole IP is not known yet.

![amux_ota](doc/plots/amux_ota.png)
![amux_switch](doc/plots/amux_switch.png)

The OTA is sized by the inversion coefficient with self-loading (Enz, Design and Optimization of the Common-source Gain Stage, sections 5 and 6). `model/sizing.py` fits the slope factor, the sheet specific current, lambda and the drain capacitance per width to ngspice operating points of the kit at each corner, and prints the Theta optimum of the second stage, the xi optimum of the input pair and the nulling resistor. The comment beside each device names the optimum or the floor that sets it.

## Results

Every row holds at the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot). "Extracted core" means that amux_ota and amux_switch were simulated from their extracted layout and amux_esd, amux_keeper and amux_bias from their schematics with junction areas, with the wire-load estimates of the top level. signoff labels such rows "on the schematic", because not every cell in them is drawn.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| DC error, \|mean\| + 3 sigma of 40 samples, 0.2 to 0.6 V | 5 mV (stretch 3 mV) | 2.71 mV | ff_cold, 0.6 V | extracted core |
| Settling to 1 mV after a 0.2 V to 0.6 V channel switch | 2000 ns (stretch 1000 ns) | 553 ns | ss_cold | extracted core |
| Phase margin with 2 pF | at least 55 deg | 60.3 deg | ff_hot | extracted core |
| Off-isolation, adjacent channel, 1 MHz | -60 dB or better | -83.4 dB | ss_hot | extracted core |
| Off-channel pin leakage, 0.2 to 0.6 V | 30 nA at ff_hot | 10.6 nA | ff_hot | extracted core |
| Input-referred noise at 100 kHz and 125 C, estimated from .noise | 50 nV/rtHz | 36.0 nV/rtHz | ss corners | extracted core |
| Supply current with bias | 150 uA at tt | 68.9 uA | tt | extracted core |
| Function, worst error 2 us after each switch | 5 mV | 0.27 mV (0.16 mV at tt) | ff_hot | extracted core |
| Model agreement on settling time, model against transistors | within 10% | +4.7% | ff_cold | model against extracted core |
| Controller bench, failed checks | 0 | 0 | no corner (Icarus) | RTL |
| Controller reset test, outputs unknown after reset with inputs at X | 0 | 0 | no corner (Icarus) | RTL |
| Controller setup slack at 50 MHz, slow and fast corners, 5% derate | at least 0 ns | 9.99 ns | fast | routed layout (OpenROAD flow) |
| Controller hold slack, same corners | at least 0 ns | 0.24 ns | fast | routed layout (OpenROAD flow) |
| Controller routing and antenna violations | 0 | 0 | | routed layout (OpenROAD flow) |

The design review added rows of its own, which hold at every corner:

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| Input pair Vsd above Vdsat, 0.2 and 0.6 V | at least 0 mV | 115 mV | ff_hot, 0.2 V | extracted core |
| Tail Vsd above Vdsat, 0.2 and 0.6 V | at least 0 mV | 110 mV | ss_cold, 0.6 V | extracted core |
| Systematic offset, 0.2 to 0.6 V | 0.5 mV | 0.26 mV | ff_hot, 0.6 V | extracted core |
| Least bias device Vds above Vdsat | at least 0 mV | 74.6 mV | ss_cold | extracted core |
| ibias pin voltage | 1.2 V | 1.05 V | ss_cold | extracted core |
| Error after a slow start-up, bench current after the supply | 5 mV | 0.22 mV | ff_hot | extracted core |
| Break-before-make dead time | at least 20 ns | 46.3 ns | ff_hot | extracted core |
| Headroom from the highest com to vdd, supply ramp with every select low | at least 0 mV | 1042 mV | ss_cold | extracted core |
| Settling of the first selection after idle, 0.6 V channel | 2000 ns | 826 ns | ss_cold | extracted core |
| Start-up time, bench current's edge until the buffer is within 1 mV | 5 us | 2.45 us | ss_cold | extracted core |
| Buffer error at the instant that amux_ctrl raises ready | 1 mV | 0.27 mV | ff_hot | extracted core |
| Error-budget model's total error 2 us after a switch, 0.2 to 0.6 V | 5 mV | 2.42 mV | ff_cold, 0.6 V | model |

The dead-time bench also prints the charge-injection pedestal that an opening switch leaves on com with the buffer on it, -7.1 mV (ss_hot) to -11.0 mV (ff_cold).

Every figure in these tables and in the table of drawn cells is from the run of `bash .ci/run` (which calls `make test`) at commit 636f39f on a clean clone on 2026-12-25, which ended SIGNOFF PASS for all three configurations. "Model against extracted core" compares the model's settling time with the transistors' settling bench at the same corner. The controller's rows have no transistor corner: its benches run in Icarus, and the flow times the routed block at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries. The corner crossings, which CI does not run, are in `doc/crossings.rst`, and the model's error terms over the whole signal range at every corner are in the datasheet.

The datasheet, `doc/datasheet.rst`, has every row with its source, the ports, the areas, the start-up and reset rule, the usable input range and the behaviour with every select low, two selects high, no bench current and the supply off, with plots from the same CI run.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints. It holds one item: the whole IP has no layout, because amux_esd, amux_keeper, amux_bias and the top level are not drawn, so its area is not known.

## Using it

The project needs these tools on the PATH, all present on the design machines: `signoff` (the sign-off command, whose DRC, LVS and extraction use Magic, Netgen and KLayout), ngspice with d_cosim, xschem, Magic, Icarus Verilog (iverilog and vvp), GNU make and patch, with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`), and the OpenROAD flow scripts in `$FLOW_HOME` with their yosys (which reads SystemVerilog through read_slang) and OpenROAD. Python 3 with numpy, scipy, matplotlib and pytest is installed by the commands below. The cell plots use KLayout's Python module in `$PYTHON_EXE`.

```
make function   # netlists the schematics, draws the layouts and runs the whole-circuit function bench at tt
make layout     # draws amux_ota, amux_switch and amux_bias into build/layout
make test       # pytest, then signoff run on every configuration in signoff/, then prints signoff/pending
make crossings  # each block's shortest bench at the corner crossings, written to doc/crossings.rst (not in CI)
make plots      # the PNG of each drawn cell in doc/plots
make logic      # the controller's self-checking bench and reset test in Icarus
make flow       # the controller through the OpenROAD flow, with its slack at the slow and fast corners
make budget     # the model's error terms over the signal range at every corner, into doc/budget.rst (not in CI)
make datasheet RUN="..."  # the datasheet's results table and plots from the last signoff run, named RUN
```

`make function`, `make test` and `make budget` do their own set-up. `make sizing` prints the sizing tables.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. signoff/amux4.toml, signoff/amux_ota.toml and signoff/amux_switch.toml all end SIGNOFF PASS.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `netlist/` | top level |
| `bench/` | ngspice testbenches, one per row, the model's block benches, the bench conditions (`conditions.spice`), the settling measurement, and the controller's Icarus benches with their runner |
| `rtl/` | the channel controller amux_ctrl |
| `flow/` | the controller's OpenROAD flow settings, its 50 MHz constraints and the script that runs it |
| `model/` | sizing script, and the error-budget model with the readers of its block benches |
| `signoff/` | sign-off configurations, the specification's limits and the pending list |
| `crossings/` | configuration and report script of the corner crossings |
| `tests/` | pytest tests, and planted faults under `tests/faults/` |
| `doc/` | datasheet with its plots and their script, design review, design notes, corner crossings, cell plots and their script |
