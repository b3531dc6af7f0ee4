Stress peaks over the thin-oxide pairs and the HBTs, on nodes of known waveforms
* sources.inc drives every node that the includes name, most at 0 V and a few with one triangle
* of known peak each.
.include sources.inc

.control
tran 10p 60n 0 10p
.include ../../benches/lv_measure.inc
.include ../../benches/hbt_measure.inc
print lv_vmax_v lv_vmax_v_at vce_peak_v vce_peak_v_at vbc_fwd_v vbc_fwd_v_at
.endc
.end
