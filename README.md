# amux4

amux4 is a four-channel analog input multiplexer with a unity-gain buffer, built as hard IP in SKY130 for the input of a 10-bit SAR ADC. Each pin passes through secondary ESD protection and a CMOS transmission gate to a common node. A two-stage Miller OTA in unity gain then drives the ADC's 2 pF sampling capacitor. The whole chain is biased from a 10 uA bench current, and its DC error is held to 5 mV (|mean| + 3 sigma) untrimmed from -40 to 125 C.

```
 ain0 -[esd]--[switch 0]--+
 ain1 -[esd]--[switch 1]--+-- com --(+)\
 ain2 -[esd]--[switch 2]--+            [ota]--+-- out (2 pF ADC load)
 ain3 -[esd]--[switch 3]--+       +---(-)/    |
                                  +-----------+
 sel0..sel3 --> break-before-make driver inside each switch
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

With all selects low, the common node floats within the pin range and the output follows it. Two selects high at once short the two sources through the two switches and the ESD resistors, which harms nothing but gives no useful output.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| amux_esd | `xschem/amux_esd.sch` | res_high_po series resistor, gate-grounded nfet_01v8 and gate-tied pfet_01v8 clamps |
| amux_switch | `xschem/amux_switch.sch` | transmission gate and its break-before-make driver, with a starved delay from vbn |
| amux_ota | `xschem/amux_ota.sch` | PMOS pair with its well on the common source, NMOS mirror, nfet_01v8 second stage with a cascoded PMOS load, cap_mim_m3_1 Miller capacitor with a res_high_po nulling resistor |
| amux_bias | `xschem/amux_bias.sch` | low-voltage cascode mirrors for vbp, vbpc and vbn, with the NMOS cascode gate taken from the ibias path |
| amux4 | `netlist/amux4.spice` | hand-written top level with the wire-load and coupling estimates |

The OTA is sized by the inversion coefficient with self-loading (Enz, Design and Optimization of the Common-source Gain Stage, sections 5 and 6). `model/sizing.py` fits the slope factor, the sheet specific current, lambda and the drain capacitance per width to ngspice operating points of the kit at each corner, and prints the Theta optimum of the second stage, the xi optimum of the input pair and the nulling resistor. The comment beside each device names the optimum or the floor that sets it.

## Results

The schematics are simulated with junction areas and the wire-load estimates of the top level. The limits are the specification's.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| DC error, \|mean\| + 3 sigma of 40 samples, 0.2 to 0.6 V | 5 mV (stretch 3 mV) | 3.02 mV | ff_cold, 0.2 V | schematic |
| Settling to 1 mV after a 0.2 V to 0.6 V channel switch | 2000 ns (stretch 1000 ns) | 370 ns | ss_cold | schematic |
| Phase margin with 2 pF | at least 55 deg | 61.6 deg | ff_hot | schematic |
| Off-isolation, adjacent channel, 1 MHz | -60 dB or better | -87.8 dB | ss_hot | schematic |
| Off-channel pin leakage, 0.2 to 0.6 V | 30 nA at ff_hot | 10.6 nA | ff_hot | schematic |
| Input-referred noise at 100 kHz and 125 C, estimated from .noise | 50 nV/rtHz | 40.5 nV/rtHz | ss corners | schematic |
| Supply current with bias | 150 uA at tt | 70.6 uA | tt | schematic |
| Function, worst error 2 us after each switch | 5 mV | 0.13 mV | ff_hot | schematic |
| Model agreement on settling time | 10% | not built | | model |
| Controller bench, reset test and slack | 0 failures, 0 unknown, no negative slack | not built | | |

The design review added rows of its own, which hold at every corner:

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| Input pair Vsd above Vdsat, 0.2 and 0.6 V | at least 0 mV | 114 mV | ff_hot, 0.2 V |
| Tail Vsd above Vdsat, 0.2 and 0.6 V | at least 0 mV | 75.7 mV | ss_cold, 0.6 V |
| Systematic offset, 0.2 to 0.6 V | 0.5 mV | 0.11 mV | ff_hot, 0.6 V |
| Least bias device Vds above Vdsat | at least 0 mV | 74.6 mV | ss_cold |
| ibias pin voltage | 1.2 V | 1.05 V | ss_cold |
| Error after a slow start-up, bench current after the supply | 5 mV | 0.06 mV | ff_hot |
| Break-before-make dead time | at least 20 ns | 40.7 ns | ff_hot |

Every figure in these tables is from the schematics, from the run of `signoff run signoff/amux4.toml` in `make test` on 2026-12-25 (five corners, 40 mismatch samples for the DC error). No layout is drawn yet, so nothing is extracted. The DC error meets its limit and misses the 3 mV stretch row by 0.02 mV at ff_cold.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Using it

The project needs these tools on the PATH, all present on the design machines: `signoff` (the sign-off command), ngspice, xschem, GNU make and patch, with the SKY130 kit in `$PDK_ROOT` (default `/opt/pdk`). Python 3 with numpy, scipy and pytest is installed by the commands below.

```
make function   # netlists the schematics and runs the whole-circuit function bench at tt
make test       # pytest, then signoff run on every configuration in signoff/, then prints signoff/pending
```

Both commands do their own set-up. `make sizing` prints the sizing tables.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `netlist/` | top level |
| `bench/` | ngspice testbenches, one per row, and the settling measurement |
| `model/` | sizing script |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | pytest tests, and planted faults under `tests/faults/` |
| `doc/` | design review and design notes |
