Oscillation frequency on sinewaves of known frequency, one line a point
* Each point's wave runs at 4.5 GHz plus 1 GHz for each volt of level, and at twice that until
* 3 ns, so a count that began before settle_from would read high.
.param level=0.1
.param freq={(4.5 + level)*1e9}
.func cycles(t) {t < 3n ? 2*freq*t : freq*(t + 3n)}
bip tank_ip 0 v = 1.5 + 0.1*sin(2*pi*cycles(time))
bin tank_in 0 v = 1.5 - 0.1*sin(2*pi*cycles(time))
bqp tank_qp 0 v = 1.5 + 0.1*sin(2*pi*(cycles(time) - 0.25))
bqn tank_qn 0 v = 1.5 - 0.1*sin(2*pi*(cycles(time) - 0.25))
rip tank_ip 0 1k
rin tank_in 0 1k
rqp tank_qp 0 1k
rqn tank_qn 0 1k

.control
foreach point 0.6 0.1 1.1 0.35 0.85
  alterparam level = $point
  reset
  tran 1p 16n 0 1p
  let sequence_from = 3n
  let settle_from = 3n
  .include ../../benches/sequence.inc
  .include ../../benches/settled_frequency.inc
  echo "tune_curve $point $&freq_ghz"
end
.endc
.end
