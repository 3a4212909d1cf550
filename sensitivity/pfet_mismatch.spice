* pfet_01v8 threshold mismatch at the kit's binned short-channel constant
* The combined models carry 5.856 mV um; the binned model files give 7.356 mV um
* for pfet_01v8 at L of 0.5 um or less, which covers the input pair.
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 7.356e-03
