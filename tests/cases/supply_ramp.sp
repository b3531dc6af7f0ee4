Supply ramp include on sources named as in the benches' rig
v_vddo vddo 0 1.5
r_vddo vddo 0 1k
v_vdd vdd 0 1.2
r_vdd vdd 0 1k
i_bias vdd ibias 100u
r_bias ibias 0 1k
v_code5 code5 0 1.2
r_code5 code5 0 1k
v_code4 code4 0 0
r_code4 code4 0 1k
v_code3 code3 0 1.2
r_code3 code3 0 1k
v_code2 code2 0 0
r_code2 code2 0 1k
v_code1 code1 0 0
r_code1 code1 0 1k
v_code0 code0 0 0
r_code0 code0 0 1k
v_round round 0 1.2
r_round round 0 1k

.control
set rise = 4
.include ../../benches/supply_ramp.inc
tran 10p 10n
let at_start = 0.9e-9
let at_mid = (1 + $rise/2)*1e-9
let at_end = (1.5 + $rise)*1e-9
meas tran vddo_start find v(vddo) at=at_start
meas tran vddo_mid find v(vddo) at=at_mid
meas tran vddo_end find v(vddo) at=at_end
meas tran vdd_mid find v(vdd) at=at_mid
meas tran ibias_mid find v(ibias) at=at_mid
meas tran ibias_end find v(ibias) at=at_end
meas tran code5_mid find v(code5) at=at_mid
meas tran code4_end find v(code4) at=at_end
meas tran round_end find v(round) at=at_end
.endc
.end
