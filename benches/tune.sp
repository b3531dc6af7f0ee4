Kokvane tuning range at mid code
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.1 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 16n 0 3p
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach level 0.1 1.1
  alterparam vtune_v = $level
  reset
  run
  let vi = v(tank_ip) - v(tank_in)
  let vq = v(tank_qp) - v(tank_qn)
  meas tran t_first when vi=0 rise=1 td=10n
  meas tran t_last when vi=0 rise=26 td=10n
  meas tran t_q when vq=0 rise=1 td=t_first
  let period = (t_last - t_first)/25
  let lag_deg = (t_q - t_first)/period*360
  if lag_deg > 180
    echo "Error: I/Q sequence swapped at vtune $level V, Q leads I"
  end
  let freq_ghz = 1e-9/period
  if $level < 0.5
    print freq_ghz lag_deg
    let f_vlo_ghz = freq_ghz
    print f_vlo_ghz
  else
    let f_vhi_ghz = freq_ghz
    print f_vhi_ghz lag_deg
  end
end
.endc
.end
