Kokvane tuning curve at mid code
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

* Started and read as in the tune bench: enabled from the operating point, read from 15 ns once
* the frequency has stopped moving.
.param vtune_v=0.1 code=32 round_on=0 kick=1 t_en=0 t_strobe=1 en_dc=1
* The step is capped at 1 ps as in the tune bench, which read the frequency within 0.03% of a
* 0.5 ps step at tt.
.tran 2p 27n 0 1p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
foreach level 0.1 0.35 0.6 0.85 1.1
  alterparam vtune_v = $level
  reset
  run
  let sequence_from = 15n
  .include sequence.inc
  let settle_from = 15n
  .include settled_frequency.inc
  echo "tune_curve $level $&freq_ghz"
end
.endc
.end
