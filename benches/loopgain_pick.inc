* LOOP GAIN FIGURE
* Needs the list gm_values. The row bounds gm_r on both sides, so gm_r is the extreme nearer
* its limit: the lowest when lowest/3 <= 5/highest, else the highest.
set values = ( $gm_values )
.include list_extremes.inc
let gm_r_lowest = list_min
let gm_r_highest = list_max
let gm_r = gm_r_highest
if gm_r_lowest/3 <= 5/gm_r_highest
  let gm_r = gm_r_lowest
end
print gm_r gm_r_lowest gm_r_highest
