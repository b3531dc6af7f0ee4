Kokvane start-up waveform from enable at mid tuning
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps as in the startup bench, because a free step can end in a failed HBT
* solution at tstop.
.tran 2p 20n 0 3p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(en)
run
let sequence_from = 15n
.include sequence.inc

* START-UP TIME
set t90_values = ( )
let final_from = 15n
let final_to = 20n
.include t90.inc
let t90_ns = t90_run_ns
print t90_ns

* WAVEFORM
set wr_vecnames
set wr_singlescale
wrdata startup_wave.txt v(tank_ip) v(tank_in) v(en)
.endc
.end
