Kokvane QVCO core alone, extracted, at code 32 and vtune 0.6 V
.include ../blocks/coil.sp
.include ../blocks/qvco_core.sp

xcore tank_ip tank_in tank_qp tank_qn vtune code5 code4 code3 code2 code1 code0 round ibias_i ibias_q
+ vddo vdd 0 qvco_core

* SUPPLIES
v_vddo vddo 0 {vddo}
v_vdd vdd 0 {vdd}
v_tune vtune 0 0.6

* CODE 32, ROUND LOW
* Held through 1 kOhm, as by the logic's drivers. With ideal sources on these gate-only nodes the
* fast run stopped at 80 ps on 'timestep too small'.
v_code5 code5_drive 0 {vdd}
v_code4 code4_drive 0 0
v_code3 code3_drive 0 0
v_code2 code2_drive 0 0
v_code1 code1_drive 0 0
v_code0 code0_drive 0 0
v_round round_drive 0 0
r_code5 code5_drive code5 1k
r_code4 code4_drive code4 1k
r_code3 code3_drive code3 1k
r_code2 code2_drive code2 1k
r_code1 code1_drive code1 1k
r_code0 code0_drive code0 1k
r_round round_drive round 1k

* BIAS
* ideal 0.125 mA into each reference leg
i_bias_i vddo ibias_i 125u
i_bias_q vddo ibias_q 125u

.include coils.inc

* KICK
i_kick tank_ip tank_in pulse(0 1.5u 0.5n 5p 5p 15p 1)

* The swing settles within 4 ns at tt. A 2 ps step cap read 0.1% below a 1 ps cap at tt (Magic's
* netlist before the parallel devices were merged), and costs half the time.
.tran 2p 9n 0 2p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
run
let sequence_from = 5n
.include sequence.inc
meas tran t_last when vi=0 rise=16 td=5n
let f_ghz = 15e-9/(t_last - t_first)
print f_ghz
.endc
.end
