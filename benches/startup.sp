Kokvane start-up from enable, both kick polarities
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 30n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach polarity 1 -1
  alterparam kick = $polarity
  reset
  run
  let sequence_from = 25n
  .include sequence.inc
  meas tran a_final max vi from=25n to=30n
  let a_90 = 0.9*a_final
  meas tran t_90 when vi=a_90 cross=1
  let t90_run_ns = (t_90 - 1n)*1e9
  print t90_run_ns lag_deg
end
let t90_ns = tran1.t90_run_ns
if t90_run_ns > t90_ns
  let t90_ns = t90_run_ns
end
print t90_ns
.endc
.end
