amux4 model: buffer offset, transconductances and rest voltages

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

* REPLICAS
* The drawn OTA is read through its labelled nets only. Replicas of one pair side,
* of the mirror diode and of the second stage, drawn at the OTA's own sizes, sit at
* copies of its node voltages and give the transconductances.
etail tail_copy 0 xota.tail 0 1
ex x_copy 0 xota.x 0 1
ed d_copy 0 xota.d 0 1
einp inp_copy 0 inp 0 1
eout out_copy 0 out 0 1
xpair x_copy inp_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8 @PAIR@
xmirror d_copy d_copy 0 0 sky130_fd_pr__nfet_01v8 @MIRROR@
xstage out_copy x_copy 0 0 sky130_fd_pr__nfet_01v8 @STAGE@

.control
* OPERATING POINTS
foreach vin @INPUTS@
  alter vsrc dc = $vin
  op
  let offset_mv = 1000 * (v(out) - v(inp))
  let gm_pair_us = 1e6 * @m.xpair.msky130_fd_pr__pfet_01v8[gm]
  let gm_mirror_us = 1e6 * @m.xmirror.msky130_fd_pr__nfet_01v8[gm]
  let id_pair_ua = 1e6 * abs(@m.xpair.msky130_fd_pr__pfet_01v8[id])
  let id_mirror_ua = 1e6 * abs(@m.xmirror.msky130_fd_pr__nfet_01v8[id])
  let gm_stage_replica_us = 1e6 * @m.xstage.msky130_fd_pr__nfet_01v8[gm]
  let id_stage_ua = 1e6 * abs(@m.xstage.msky130_fd_pr__nfet_01v8[id])
  let tail_v = v(xota.tail)
  let d_v = v(xota.d)
  let x_v = v(xota.x)
  echo "ota vin=$vin offset_mv=$&offset_mv gm_pair_us=$&gm_pair_us gm_mirror_us=$&gm_mirror_us id_pair_ua=$&id_pair_ua id_mirror_ua=$&id_mirror_ua gm_stage_replica_us=$&gm_stage_replica_us id_stage_ua=$&id_stage_ua tail_v=$&tail_v d_v=$&d_v x_v=$&x_v"
  destroy all
end
.endc

.end
