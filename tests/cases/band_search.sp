Band edge search on a known tuning curve
* The reading is a formula instead of a bench: f = f_low + span (1 - exp(-(v - 0.1) / knee)) /
* (1 - exp(-1 / knee)), which rises from f_low at 0.1 V to f_low + span at 1.1 V, steeply at first
* and flat at the top like the core's curve when knee is small. Its edges are at
* v = 0.1 - knee ln(1 - (target - f_low) (1 - exp(-1 / knee)) / span).
v1 a 0 1
r1 a 0 1k

.control
op
let f_low = 4.6
let span = 0.5
let knee = 0.15
set band_stage = 0
set band_done = 0
set next_v = 0.1
let readings = 0
while $band_done = 0
  let f = f_low + span * (1 - exp(-($next_v - 0.1) / knee)) / (1 - exp(-1 / knee))
  set read_f = "$&f"
  let readings = readings + 1
  .include ../../benches/band_search.inc
end
print readings
.endc
.end
