Kokvane thin-oxide stress while both supplies ramp up, with en low and with en rising after the ramp
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

* sar_cal holds code 32 while en is low
.param vtune_v=0.1 code=32 round_on=0 kick=0 t_en=1 t_strobe=1 en_dc=0
* The ramp runs take this transient, which ends with lv_measure.inc's stress window.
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

* WORST OVER THE RAMP RUNS
set values = ( $lv_values )
.include list_extremes.inc
let ramp_lv_vmax_v = list_max

* START AFTER THE RAMP
* Both supplies ramp in 20 ns with en low at vtune 1.1 V, and en rises a wait after the later of
* the two enters its range (vdd 1.14 V, vddo 1.425 V, the specification's lower ends). While they
* ramp, the tanks push charge onto the AC-coupled gates (the buffers' inputs through 0.6 pF against
* 5 kOhm, the varactor gates through the series MIMs against 20 kOhm), and a core started before
* those levels return adds its growing swing to them. 15 ns is the wait that the datasheet sets,
* the shortest that held at ss, 0 C and high supply (design notes, Start after the supply ramp), and
* 50 ns stands for a later start. Each run goes on to 95 ns, the end of lv_peak_long.inc's window
* and at least 20 ns after en, past the core's 90% amplitude at the slow corner.
set start_values = ( )
foreach wait_ns 15 50
  alterparam vtune_v = 1.1
  alterparam kick = 1
  set rise = 20
  .include start_time.inc
  if en_at + 20e-9 > 95e-9
    echo "Error: en at $&en_at s leaves less than 20 ns of the 95 ns run"
  end
  alterparam t_en = $&en_at
  reset
  .include supply_ramp.inc
  tran 10p 95n 0 20p
  .include lv_measure.inc
  .include lv_peak_long.inc
  echo "start $wait_ns ns after both supplies in range, en at $&en_at s: lv $&lv_vmax_v V at pair $&lv_vmax_v_at"
  set start_values = ( $start_values $&lv_vmax_v )
  destroy all
end

* WORST OVER THE START RUNS
set values = ( $start_values )
.include list_extremes.inc
let start_lv_vmax_v = list_max

* WORST OVER ALL RUNS
set values = ( $lv_values $start_values )
.include list_extremes.inc
let lv_vmax_v = list_max
print ramp_lv_vmax_v
print start_lv_vmax_v
print lv_vmax_v
.endc
.end
