Detector common mode from two outputs of known levels
vcm_p cm_p 0 0.52
vcm_n cm_n 0 0.46
rcm_p cm_p 0 1k
rcm_n cm_n 0 1k

.control
op
.include ../../benches/common_mode.inc
.endc
.end
