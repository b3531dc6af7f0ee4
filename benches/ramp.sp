Kokvane thin-oxide stress while both supplies ramp up with en low
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

* sar_cal holds code 32 while en is low
.param vtune_v=0.1 code=32 round_on=0 kick=0 t_en=1 t_strobe=1 en_dc=0
* The transient ends with the stress window of lv_measure.inc, 1 to 32 ns.
.tran 10p 32n 0 20p

.control
.include lv_save.inc

* RAMPS OVER VTUNE
* 20 ns is the shortest ramp that the integration notes allow, and 25 ns shows the trend beyond it.
* At vtune 1.1 V the tank's rise lifts vtune through the varactors against the 1 kOhm of the loop
* filter, and shorter ramps take that node past 1.2 V.
set lv_values = ( )
foreach level 0.1 0.6 1.1
foreach rise 20 25
  alterparam vtune_v = $level
  reset
  .include supply_ramp.inc
  run
  .include lv_measure.inc
  echo "ramp $rise ns vtune $level V: lv $&lv_vmax_v V at pair $&lv_vmax_v_at"
  set lv_values = ( $lv_values $&lv_vmax_v )
  destroy all
end
end

* WORST OVER THE RUNS
set values = ( $lv_values )
.include list_extremes.inc
let lv_vmax_v = list_max
print lv_vmax_v
.endc
.end
