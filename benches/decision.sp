Kokvane one search decision each way of quadrature
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=24 round_on=1 kick=1 t_en=1n t_strobe=60n en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 66n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(comp) v(vdd) v(xdut.det_p) v(xdut.det_n)
set idle_values = ( )
foreach setting 24 40
  alterparam code = $setting
  reset
  run
  let sequence_from = 50n
  .include sequence.inc
  let strobe_at = 60n
  .include decision_read.inc
  if $setting < 32
    set det_low = $&det_mv
    set comp_low = $&comp_v
  else
    set det_high = $&det_mv
    set comp_high = $&comp_v
  end
  set rail = $&rail_v
  destroy all
end
.include decision_pick.inc
.endc
.end
