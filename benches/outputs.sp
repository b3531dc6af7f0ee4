Kokvane outputs from enable, mid code, vtune 0.6 V
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
.tran 2p 45n
.option method=gear reltol=1e-4 rshunt=1e12

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(v_vddo) i(v_vdd)
+ v(xdut.xcore.emit_ip) v(xdut.xcore.emit_in) v(xdut.xcore.emit_qp) v(xdut.xcore.emit_qn)
+ v(xdut.xcore.gate_ip) v(xdut.xcore.gate_in) v(xdut.xcore.gate_qp) v(xdut.xcore.gate_qn)
+ v(xdut.xcore.tail_i) v(xdut.xcore.tail_q)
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

* LV STRESS from enable on
* coupling devices: gate against source and bulk (the tail) and against drain;
* buffer pairs: drain against bulk
let lv_1 = v(xdut.xcore.gate_ip) - v(xdut.xcore.tail_i)
let lv_2 = v(xdut.xcore.gate_in) - v(xdut.xcore.tail_i)
let lv_3 = v(xdut.xcore.gate_qp) - v(xdut.xcore.tail_q)
let lv_4 = v(xdut.xcore.gate_qn) - v(xdut.xcore.tail_q)
let lv_5 = v(xdut.xcore.gate_ip) - v(xdut.xcore.emit_ip)
let lv_6 = v(xdut.xcore.gate_in) - v(xdut.xcore.emit_in)
let lv_7 = v(xdut.xcore.gate_qp) - v(xdut.xcore.emit_qp)
let lv_8 = v(xdut.xcore.gate_qn) - v(xdut.xcore.emit_qn)
let lv_9 = v(out_ip)
let lv_10 = v(out_in)
let lv_11 = v(out_qp)
let lv_12 = v(out_qn)
let lv_vmax_v = 0
let index = 1
while index <= 12
  meas tran lv_peak max lv_{$&index} from=1n to=45n
  if lv_peak > lv_vmax_v
    let lv_vmax_v = lv_peak
  end
  let index = index + 1
end
print idd_ma vce_peak_v lv_vmax_v

set wr_vecnames
set wr_singlescale
wrdata outputs.txt v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
