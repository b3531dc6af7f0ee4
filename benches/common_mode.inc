* DETECTOR COMMON MODE
* The mean of v(cm_p) and v(cm_n) from 25 to 30 ns.
let detector_common = (v(cm_p) + v(cm_n))/2
meas tran common_mode_v avg detector_common from=25n to=30n
