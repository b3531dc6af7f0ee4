Decision figures from two runs of known detector outputs and comparator levels
* The first strobe rises at 60 ns. comp starts at early, sits at idle from 25 ns to the strobe
* and at the decision after it.
.param det=0 decided=0 idle=0 early=0
vdetp xdut.det_p 0 {0.5 + det/2}
vdetn xdut.det_n 0 {0.5 - det/2}
vcomp comp 0 pwl(0 {early} 25n {early} 25.2n {idle} 60.05n {idle} 60.25n {decided} 70n {decided})
vrail vdd 0 1.2
rdetp xdut.det_p 0 1k
rdetn xdut.det_n 0 1k
rcomp comp 0 1k
rrail vdd 0 1k

.control
set case_low = ( 3m 0 0 0 )
set case_high = ( -7m 1.2 0 0 )
set idle_values = ( )
let strobe_at = 60n
foreach setting 24 40
  if $setting < 32
    set case = ( $case_low )
  else
    set case = ( $case_high )
  end
  alterparam det = $case[1]
  alterparam decided = $case[2]
  alterparam idle = $case[3]
  alterparam early = $case[4]
  reset
  tran 50p 66n 0 50p
  .include ../../benches/decision_read.inc
  if $setting < 32
    set det_low = $&det_mv
    set comp_low = $&comp_v
  else
    set det_high = $&det_mv
    set comp_high = $&comp_v
  end
  set rail = $&rail_v
end
.include ../../benches/decision_pick.inc
.endc
.end
