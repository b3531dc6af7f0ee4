Kokvane one search decision each way of quadrature
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=24 round_on=1 kick=1 t_en=1n t_strobe=60n en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 66n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(comp) v(vdd) v(xdut.det_p) v(xdut.det_n)
foreach setting 24 40
  alterparam code = $setting
  reset
  run
  let sequence_from = 50n
  .include sequence.inc

  let detector = v(xdut.det_p) - v(xdut.det_n)
  meas tran det_mv avg detector from=55n to=60n
  meas tran comp_v find v(comp) at=65n
  meas tran rail_v find v(vdd) at=65n
  if $setting < 32
    let det_low_mv = det_mv*1e3
    let comp_low = comp_v
    print lag_deg det_low_mv comp_low
  else
    let det_high_mv = det_mv*1e3
    let comp_high = comp_v
    print lag_deg det_high_mv comp_high
  end
end

* Below quadrature the error is positive and comp must stay low; above it comp must be high.
let comp_low = tran1.comp_low
let det_low_mv = tran1.det_low_mv
let right = 0
if comp_low < 0.3*rail_v
  if comp_high > 0.7*rail_v
    let right = 1
  end
end
let margin_mv = det_low_mv
if -det_high_mv < margin_mv
  let margin_mv = -det_high_mv
end
print right margin_mv
.endc
.end
