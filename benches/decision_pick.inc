* DECISION FIGURES
* Needs the shell variables det_low and comp_low from the code below quadrature, det_high and
* comp_high from the code above it, rail, and the list idle_values. Below quadrature the error
* is positive and comp must stay low; above it comp must be high. The margin is the smaller of
* the two detector outputs, each taken with the sign that points back to quadrature.
let comp_low_v = $comp_low
let comp_high_v = $comp_high
let rail_level = $rail
let right = 0
if comp_low_v < 0.3*rail_level
  if comp_high_v > 0.7*rail_level
    let right = 1
  end
end

let det_high_v = $det_high
let det_high_turned = -det_high_v
set values = ( $det_low $&det_high_turned )
.include list_extremes.inc
let margin_mv = list_min

set values = ( $idle_values )
.include list_extremes.inc
let comp_idle_ok = list_min
print right margin_mv comp_idle_ok
