Start-up time on envelopes of known rise, worst of several runs
* vi is a 5 GHz sinewave whose positive half ramps from 0 at 1 ns to 0.4 V at 1 ns + ramp, so
* it first reaches 90% about 0.9 ramp after en's midpoint at 1.025 ns. The negative half ramps
* half as fast, so a reading of the trough instead of the peak comes out 1.5 times later.
.param ramp=4n
ven en 0 pwl(0 0 1n 0 1.05n 1.2)
venv envelope 0 pwl(0 0 1.025n 0 {1.025n + ramp} 0.4 100n 0.4)
venv_neg envelope_neg 0 pwl(0 0 1.025n 0 {1.025n + 1.5*ramp} 0.4 100n 0.4)
bip tank_ip 0 v = 1.5 + 0.5*(sin(2*3.14159265*5e9*time) > 0 ? v(envelope) : v(envelope_neg))*sin(2*3.14159265*5e9*time)
bin tank_in 0 v = 1.5 - 0.5*(sin(2*3.14159265*5e9*time) > 0 ? v(envelope) : v(envelope_neg))*sin(2*3.14159265*5e9*time)
ren en 0 1k
renv envelope 0 1k
renv_neg envelope_neg 0 1k
rip tank_ip 0 1k
rin tank_in 0 1k

.control
set t90_values = ( )
foreach rise 4n 10n 6n
  alterparam ramp = $rise
  reset
  tran 2p 20n 0 2p
  let vi = v(tank_ip) - v(tank_in)
  let final_from = 17n
  let final_to = 20n
  .include ../../benches/t90.inc
end
set values = ( $t90_values )
.include ../../benches/list_extremes.inc
let t90_ns = list_max
print t90_ns
.endc
.end
