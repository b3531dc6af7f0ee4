Detector common mode from two outputs of known levels
* 0.52 and 0.46 V from 25 to 30 ns, 0.9 V on one side before that
vcm_p cm_p 0 pwl(0 0.9 24n 0.9 24.5n 0.52 30n 0.52)
vcm_n cm_n 0 pwl(0 0.46 30n 0.46)
rcm_p cm_p 0 1k
rcm_n cm_n 0 1k

.control
tran 10p 30n 0 10p
.include ../../benches/common_mode.inc
.endc
.end
