* ONE DECISION
* Needs strobe_at, the first strobe's rising edge. det_mv and det_cm_v are the detector's output
* and its common mode over the 5 ns before it, comp_v the comparator's output 5 ns after it and
* comp_idle_v comp just before it.
let detector = v(xdut.det_p) - v(xdut.det_n)
let det_common = (v(xdut.det_p) + v(xdut.det_n))/2
let det_from = strobe_at - 5n
let idle_to = strobe_at - 0.1n
let comp_at = strobe_at + 5n
meas tran det_avg avg detector from=det_from to=strobe_at
meas tran det_cm_v avg det_common from=det_from to=strobe_at
let det_mv = det_avg*1e3
meas tran comp_v find v(comp) at=comp_at
meas tran rail_v find v(vdd) at=comp_at
meas tran comp_idle_v find v(comp) at=idle_to
print det_mv comp_v comp_idle_v

* IDLE STATE
* From the operating point to the first strobe comp must stay within 10% of one rail.
meas tran idle_high max v(comp) from=0 to=idle_to
meas tran idle_low min v(comp) from=0 to=idle_to
let idle_ok = 0
if idle_high < 0.1*rail_v
  let idle_ok = 1
end
if idle_low > 0.9*rail_v
  let idle_ok = 1
end
set idle_values = ( $idle_values $&idle_ok )
