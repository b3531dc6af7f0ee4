Kokvane start-up from enable, both kick polarities
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 30n 0 3p
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach polarity 1 -1
  alterparam kick = $polarity
  reset
  run
  let vi = v(tank_ip) - v(tank_in)
  let vq = v(tank_qp) - v(tank_qn)
  meas tran a_final max vi from=25n to=30n
  let a_90 = 0.9*a_final
  meas tran t_90 when vi=a_90 cross=1
  let t90_run_ns = (t_90 - 1n)*1e9
  print t90_run_ns

  meas tran t_first when vi=0 rise=1 td=25n
  meas tran t_next when vi=0 rise=2 td=25n
  meas tran t_q when vq=0 rise=1 td=t_first
  let lag_deg = (t_q - t_first)/(t_next - t_first)*360
  print lag_deg
  if lag_deg > 180
    echo "Error: I/Q sequence swapped with kick $polarity, Q leads I"
  end
end
let t90_ns = tran1.t90_run_ns
if t90_run_ns > t90_ns
  let t90_ns = t90_run_ns
end
print t90_ns
.endc
.end
