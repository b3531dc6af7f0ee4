Kokvane outputs from enable over vtune and the trim bank's ends
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 32n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn) i(v_vddo) i(v_vdd)
.include lv_save.inc

* OPERATING POINTS
* vtune 0.1, 0.6 and 1.1 V, each at codes 0, 32 and 63. The stress, swing and imbalance are worst
* at a bank end and the current at code 32, and the vtune that sets each worst has moved between
* the ends and the middle as the core changed, so every point runs.
set lv_values = ( )
set vce_values = ( )
set vbc_values = ( )
set idd_values = ( )
foreach level 0.1 0.6 1.1
foreach setting 0 32 63
  alterparam vtune_v = $level
  alterparam code = $setting
  reset
  run
  let sequence_from = 20n
  .include sequence.inc

  * SUPPLY CURRENT while oscillating
  meas tran i_vddo avg i(v_vddo) from=20n to=32n
  meas tran i_vdd avg i(v_vdd) from=20n to=32n
  let idd_point = -(i_vddo + i_vdd)*1e3

  * STRESS from enable on
  .include hbt_measure.inc
  .include lv_measure.inc
  echo "point vtune $level V code $setting: idd $&idd_point mA, vce $&vce_peak_v V at HBT $&vce_peak_v_at, vbc $&vbc_fwd_v V at HBT $&vbc_fwd_v_at, lv $&lv_vmax_v V at pair $&lv_vmax_v_at"
  set idd_values = ( $idd_values $&idd_point )
  set vce_values = ( $vce_values $&vce_peak_v )
  set vbc_values = ( $vbc_values $&vbc_fwd_v )
  set lv_values = ( $lv_values $&lv_vmax_v )

  set wr_vecnames
  set wr_singlescale
  wrdata outputs_{$level}_{$setting}.txt v(out_ip) v(out_in) v(out_qp) v(out_qn)
  destroy all
end
end

* WORST OVER THE POINTS
set values = ( $idd_values )
.include list_extremes.inc
let idd_ma = list_max
set values = ( $vce_values )
.include list_extremes.inc
let vce_peak_v = list_max
set values = ( $vbc_values )
.include list_extremes.inc
let vbc_fwd_v = list_max
set values = ( $lv_values )
.include list_extremes.inc
let lv_vmax_v = list_max
print idd_ma vce_peak_v vbc_fwd_v lv_vmax_v
.endc
.end
