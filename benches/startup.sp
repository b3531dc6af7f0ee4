Kokvane start-up from enable over vtune, both kick polarities
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 20n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(en)
set t90_values = ( )
foreach level 0.1 0.6 1.1
  foreach polarity 1 -1
    alterparam vtune_v = $level
    alterparam kick = $polarity
    reset
    run
    let sequence_from = 15n
    .include sequence.inc
    let final_from = 15n
    let final_to = 20n
    .include t90.inc
    echo "point vtune $level V kick $polarity: t90 $&t90_run_ns ns"
    destroy all
  end
end

* WORST OVER THE POINTS
set values = ( $t90_values )
.include list_extremes.inc
let t90_ns = list_max
print t90_ns
.endc
.end
