Settled frequency on a sinewave that steps from f_early to f_late at a known rising crossing
* The wave runs at twice f_early until 2 ns (20 cycles), at f_early from there to cycle 51, and at
* f_late after it. From settle_from (3.05 ns, cycle 25.25) the first rise is cycle 26, rise 26 is
* cycle 51 and rise 51 is cycle 76, so freq_early_ghz is f_early and freq_ghz is f_late, and a
* count that began before settle_from would read high.
.param f_early=5e9 f_late=5e9
.param t_fast=2n t_step={t_fast + (51 - 2*f_early*t_fast)/f_early}
.func cycles(t) {t < t_fast ? 2*f_early*t : t < t_step ? 2*f_early*t_fast + f_early*(t - t_fast) : 51 + f_late*(t - t_step)}
bip tank_ip 0 v = 1.5 + 0.1*sin(2*pi*cycles(time))
bin tank_in 0 v = 1.5 - 0.1*sin(2*pi*cycles(time))
rip tank_ip 0 1k
rin tank_in 0 1k

.control
tran 0.5p 15n 0 0.5p
let vi = v(tank_ip) - v(tank_in)
let settle_from = 3.05n
.include ../../benches/settled_frequency.inc
print freq_early_ghz freq_ghz
.endc
.end
