* Written by python3 -m kokvane.lvstress --start 1n --stop 32n --long-stop 95n (make lvstress); do not edit
* 4 npn13G2 devices, collector to emitter and forward base to collector
* xdut.xcore.xq1
let vce_1 = v(tank_ip) - v(xdut.xcore.emit_ip)
let vbc_1 = v(xdut.xcore.base_ip) - v(tank_ip)
* xdut.xcore.xq2
let vce_2 = v(tank_in) - v(xdut.xcore.emit_in)
let vbc_2 = v(xdut.xcore.base_in) - v(tank_in)
* xdut.xcore.xq3
let vce_3 = v(tank_qp) - v(xdut.xcore.emit_qp)
let vbc_3 = v(xdut.xcore.base_qp) - v(tank_qp)
* xdut.xcore.xq4
let vce_4 = v(tank_qn) - v(xdut.xcore.emit_qn)
let vbc_4 = v(xdut.xcore.base_qn) - v(tank_qn)
meas tran stress_peak max vce_1 from=1n to=32n
let vce_peak_v = stress_peak
let vce_peak_v_at = 1
let index = 2
while index <= 4
  meas tran stress_peak max vce_{$&index} from=1n to=32n
  if stress_peak > vce_peak_v
    let vce_peak_v = stress_peak
    let vce_peak_v_at = index
  end
  let index = index + 1
end
meas tran stress_peak max vbc_1 from=1n to=32n
let vbc_fwd_v = stress_peak
let vbc_fwd_v_at = 1
let index = 2
while index <= 4
  meas tran stress_peak max vbc_{$&index} from=1n to=32n
  if stress_peak > vbc_fwd_v
    let vbc_fwd_v = stress_peak
    let vbc_fwd_v_at = index
  end
  let index = index + 1
end
