* The deck sets .param held_code and tune_v before this file.
.include cal_rig.inc

* The whole circuit from its operating point with en high and the code held, kicked hard so that it
* starts near its final swing
.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
set wr_vecnames
set wr_singlescale
op
let seed_check_mv = @n.xdut.xdetector.xa1n.nsg13_lv_nmos[delvto]*1e3
echo "hold_seed_check_mv $&seed_check_mv"
destroy all
tran 2p 5n 0 3p
wrdata hold.txt v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
