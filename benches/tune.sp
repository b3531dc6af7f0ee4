Kokvane tuning range at mid code
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.1 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 1 ps. A 3 ps cap read the frequency 0.22 to 0.29% low against 0.5 ps at
* tt, 1 ps within 0.03%. A free step can also end in a failed HBT solution at tstop.
.tran 2p 16n 0 1p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach level 0.1 1.1
  alterparam vtune_v = $level
  reset
  run
  let sequence_from = 10n
  .include sequence.inc
  meas tran t_last when vi=0 rise=26 td=10n
  let freq_ghz = 25e-9/(t_last - t_first)
  if $level < 0.5
    let f_vlo_ghz = freq_ghz
    print f_vlo_ghz lag_deg
  else
    let f_vhi_ghz = freq_ghz
    print f_vhi_ghz lag_deg
  end
end
.endc
.end
