* amux4 bench conditions

* ADC SAMPLING CAPACITOR
* 2 pF of cap_mim_m3_1 at 2 fF/um2
.subckt sampling_load plate vss
xcap plate vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
.ends sampling_load

* SELECT DRIVER
* A 1.8 V CMOS output: 2 ns edges behind 1 kOhm of source impedance.
.subckt select_driver drive sel
rsource drive sel 1k
.ends select_driver
