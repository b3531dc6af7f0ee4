Kokvane tuning range at mid code
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

* Enabled from the operating point, so the bias starts settled and only the swing, with the bias
* shift it brings, has to settle. Read from 15 ns, the figure sat within 1 MHz of runs enabled at
* 1 ns and run to 80 ns, mostly below (design notes, Tuning read before the core settled).
.param vtune_v=0.1 code=32 round_on=0 kick=1 t_en=0 t_strobe=1 en_dc=1
* The step is capped at 1 ps. A 3 ps cap read the frequency 0.22 to 0.29% low against 0.5 ps at
* tt, 1 ps within 0.03%. A free step can also end in a failed HBT solution at tstop.
* 50 periods from 15 ns need 11.1 ns at 4.5 GHz.
.tran 2p 27n 0 1p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach level 0.1 1.1
  alterparam vtune_v = $level
  reset
  run
  let sequence_from = 15n
  .include sequence.inc
  let settle_from = 15n
  .include settled_frequency.inc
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
