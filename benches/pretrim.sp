Kokvane phase error before trim under mismatch, at the tanks and at the outputs
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
.tran 2p 27n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
run
let sequence_from = 15n
.include sequence.inc

* SEED CHECK
* One device's threshold shift, so benches at the same seed can be compared
let seed_check_mv = @n.xdut.xdetector.xa1n.nsg13_lv_nmos[delvto]*1e3
print seed_check_mv

set wr_vecnames
set wr_singlescale
wrdata pretrim.txt v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
