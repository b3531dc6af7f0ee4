Start time include on supplies named as in the benches' rig
v_vddo vddo 0 1.5
r_vddo vddo 0 1k
v_vdd vdd 0 1.2
r_vdd vdd 0 1k

.control
op
set rise = 20
set wait_ns = 15
.include ../../benches/start_time.inc
print en_at
.endc
.end
