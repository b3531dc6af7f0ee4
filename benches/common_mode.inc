* DETECTOR COMMON MODE
* The mean of v(cm_p) and v(cm_n) at the operating point.
let common_mode_v = (v(cm_p) + v(cm_n))/2
print common_mode_v
