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

Every figure below is from the schematic, with junction areas and the wire-load estimates, and comes from `signoff run signoff/amux4.toml` (the CI run) unless the table says otherwise. The limits are the specification's.

RESULTS_TABLE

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
