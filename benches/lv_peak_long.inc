* Written by python3 -m kokvane.lvstress --start 1n --stop 32n --long-stop 95n (make lvstress); do not edit
* after lv_measure.inc: the peak over its 219 pairs from 1n to 95n
meas tran stress_peak max lv_1 from=1n to=95n
let lv_vmax_v = stress_peak
let lv_vmax_v_at = 1
let index = 2
while index <= 219
  meas tran stress_peak max lv_{$&index} from=1n to=95n
  if stress_peak > lv_vmax_v
    let lv_vmax_v = stress_peak
    let lv_vmax_v_at = index
  end
  let index = index + 1
end
