amux4 model: charge and current of the buffer's labelled nodes, each node driven in turn with the others held

.include bench/conditions.spice

xbias ibias vbp vbpc vbn vdd 0 amux_bias
xota inp out out vbp vbpc vdd 0 amux_ota

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* INPUT AND LOAD
vsrc src 0 0.4
rsrc src inp 1k
xload out 0 sampling_load

* NODE HOLDS
* Each labelled node meets its own source through 1 F, which leaves the operating
* point alone and at 1 MHz holds the node at ac ground, or drives it with 1 V. With
* one node driven, the current that each hold delivers into its node gives dQ/dV
* against the driven node (imaginary part over omega) and the conductance or
* transconductance (real part). A transistor's dQ/dV is not reciprocal, so every
* node is driven in turn.
vhinp hinp 0 dc 0 ac 0
chinp hinp inp 1
vhtail htail 0 dc 0 ac 0
chtail htail xota.tail 1
vhd hd 0 dc 0 ac 0
chd hd xota.d 1
vhx hx 0 dc 0 ac 0
chx hx xota.x 1
vhnz hnz 0 dc 0 ac 0
chnz hnz xota.nz 1
vhout hout 0 dc 0 ac 0
chout hout out 1

.control
* One line for each driven node, read at 1 MHz, near the loop's crossover.
foreach vin @INPUTS@
  alter vsrc dc = $vin
  foreach node inp tail d x nz out
    alter vh{$node} ac = 1
    ac lin 1 1meg 1meg
    let tail_pf = 1e12 * imag(-i(vhtail)) / (2 * pi * 1e6)
    let d_pf = 1e12 * imag(-i(vhd)) / (2 * pi * 1e6)
    let x_pf = 1e12 * imag(-i(vhx)) / (2 * pi * 1e6)
    let nz_pf = 1e12 * imag(-i(vhnz)) / (2 * pi * 1e6)
    let out_pf = 1e12 * imag(-i(vhout)) / (2 * pi * 1e6)
    let tail_us = 1e6 * real(-i(vhtail))
    let d_us = 1e6 * real(-i(vhd))
    let x_us = 1e6 * real(-i(vhx))
    let nz_us = 1e6 * real(-i(vhnz))
    let out_us = 1e6 * real(-i(vhout))
    echo "drive_{$node} vin=$vin tail_pf=$&tail_pf d_pf=$&d_pf x_pf=$&x_pf nz_pf=$&nz_pf out_pf=$&out_pf tail_us=$&tail_us d_us=$&d_us x_us=$&x_us nz_us=$&nz_us out_us=$&out_us"
    destroy all
    alter vh{$node} ac = 0
  end
end
.endc

.end
