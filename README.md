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

With all selects low, a keeper holds the common node at vss, so the output sits near 0 V and the off switches never see the supply ramp coupled onto com. Any select turns the keeper off within a gate delay, well before its switch closes. Two selects high at once short the two sources through the two switches and the ESD resistors, which harms nothing but gives no useful output.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| amux_esd | `xschem/amux_esd.sch` | res_high_po series resistor, gate-grounded nfet_01v8 and gate-tied pfet_01v8 clamps |
| amux_switch | `xschem/amux_switch.sch`, drawn in `layout/amux_switch.tcl` | transmission gate and its break-before-make driver, with a starved delay from vbn |
| amux_keeper | `xschem/amux_keeper.sch`, typed out by `xschem/write_keeper.py` | NOR of the four selects driving a weak nfet from com to vss |
| amux_ota | `xschem/amux_ota.sch`, drawn in `layout/amux_ota.tcl` | PMOS pair with its well on the common source, NMOS mirror, nfet_01v8 second stage with a cascoded PMOS load, cap_mim_m3_1 Miller capacitor with a res_high_po nulling resistor |
| amux_bias | `xschem/amux_bias.sch` | low-voltage cascode mirrors for vbp, vbpc and vbn, with the NMOS cascode gate taken from the ibias path |
| amux4 | `netlist/amux4.spice` | hand-written top level with the wire-load and coupling estimates between cells |

amux_ota and amux_switch are drawn as Magic Tcl scripts that place the kit's device generators and paint the wiring. The OTA's input pair is a common-centroid array of two-finger units (ABBA over BAAB) with dummies at the row ends, and its mirror is interdigitated with dummies. Both drawn cells are simulated from their extracted layout, with capacitance only, and their schematics carry no wire-load capacitors.

| Drawn cell | Area | Own row, from the extracted cell alone | Figure | Worst at |
|---|---|---|---|---|
| amux_ota | 12362 um2 | phase margin in unity gain with 2 pF, at least 55 deg | 60.0 deg | ff_hot |
| amux_switch | 272.27 um2 | on-resistance at 0.6 V, at most 3 kOhm | 2411 Ohm | ss_hot |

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
| Model agreement on settling time | 10% | not built | | model |
| Controller bench, reset test and slack | 0 failures, 0 unknown, no negative slack | not built | | |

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

The dead-time bench also prints the charge-injection pedestal that an opening switch leaves on com with the buffer on it, -7.1 mV (ss_hot) to -11.0 mV (ff_cold).

Every figure in these tables and in the table of drawn cells is from the run of `bash .ci/run` (which calls `make test`) on a clean clone on 2026-12-25, except the on-resistance row at ss_hot, which was added to `signoff/amux_switch.toml` afterwards and is from `signoff run signoff/amux_switch.toml` on the same day. The corner crossings, which CI does not run, are in `doc/crossings.rst`.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Using it

The project needs these tools on the PATH, all present on the design machines: `signoff` (the sign-off command, whose DRC, LVS and extraction use Magic, Netgen and KLayout), ngspice, xschem, Magic, GNU make and patch, with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). Python 3 with numpy, scipy and pytest is installed by the commands below. The cell plots use KLayout's Python module in `$PYTHON_EXE`.

```
make function   # netlists the schematics, draws the layouts and runs the whole-circuit function bench at tt
make layout     # draws amux_ota and amux_switch into build/layout
make test       # pytest, then signoff run on every configuration in signoff/, then prints signoff/pending
make crossings  # each block's shortest bench at the corner crossings, written to doc/crossings.rst (not in CI)
make plots      # the PNG of each drawn cell in doc/plots
```

Both commands do their own set-up. `make sizing` prints the sizing tables.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. signoff/amux_ota.toml and signoff/amux_switch.toml end SIGNOFF PASS, and signoff/amux4.toml ends SIGNOFF OPEN on the model, controller and flow rows, which are not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `layout/` | Magic Tcl scripts of the drawn cells |
| `netlist/` | top level |
| `bench/` | ngspice testbenches, one per row, the bench conditions (`conditions.spice`) and the settling measurement |
| `model/` | sizing script |
| `signoff/` | sign-off configurations, the specification's limits and the pending list |
| `crossings/` | configuration and report script of the corner crossings |
| `tests/` | pytest tests, and planted faults under `tests/faults/` |
| `doc/` | design review, design notes, corner crossings, cell plots and their script |
