Kokvane outputs from enable, mid code, vtune 0.6 V
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 45n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(v_vddo) i(v_vdd)
+ v(xdut.xcore.emit_ip) v(xdut.xcore.emit_in) v(xdut.xcore.emit_qp) v(xdut.xcore.emit_qn)
.include lv_save.inc
run

* SUPPLY CURRENT while oscillating
meas tran i_vddo avg i(v_vddo) from=30n to=45n
meas tran i_vdd avg i(v_vdd) from=30n to=45n
let idd_ma = -(i_vddo + i_vdd)*1e3

* HBT STRESS from enable on
let vce_1 = v(tank_ip) - v(xdut.xcore.emit_ip)
let vce_2 = v(tank_in) - v(xdut.xcore.emit_in)
let vce_3 = v(tank_qp) - v(xdut.xcore.emit_qp)
let vce_4 = v(tank_qn) - v(xdut.xcore.emit_qn)
let vce_peak_v = 0
let index = 1
while index <= 4
  meas tran vce_peak max vce_{$&index} from=1n to=45n
  if vce_peak > vce_peak_v
    let vce_peak_v = vce_peak
  end
  let index = index + 1
end

* LV STRESS from enable on, every terminal pair of every thin-oxide device
.include lv_measure.inc
print idd_ma vce_peak_v lv_vmax_v

set wr_vecnames
set wr_singlescale
wrdata outputs.txt v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
