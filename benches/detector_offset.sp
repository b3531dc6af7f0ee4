I/Q detector offset under mismatch
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp

* Source amplitude, peak differential, and the lag of Q behind I. The idle buffers' output networks
* load the pins, so 1.15 V behind 240 Ohm leaves about the 0.45 V that the running buffers give.
.param amp=1.15
.param lag=90

* SUPPLIES
v_vddo vddo 0 {vddo}
v_vdd vdd 0 {vdd}

* IP
* The whole top is expanded first, so a seed draws the same deviations here as in the whole-circuit
* benches. With no bias current the core and the buffers stay off, and the detector and the
* comparator, which bias themselves from vdd, run alone.
xdut tank_ip tank_in tank_qp tank_qn vddo vdd 0 ibias en vtune code5 code4 code3 code2 code1 code0 round
+ strobe out_ip out_in out_qp out_qn comp kokvane
xcoil_i tank_ip tank_in vddo coil
xcoil_q tank_qp tank_qn vddo coil
r_ibias ibias 0 1meg
r_vtune vtune 0 1k
r_code5 code5 vdd 1k
r_code4 code4 0 1k
r_code3 code3 0 1k
r_code2 code2 0 1k
r_code1 code1 0 1k
r_code0 code0 0 1k
r_round round 0 1k
v_en en_drive 0 {vdd}
r_en en_drive en 50
c_comp comp 0 5f                                 ; logic input on comp

* BUFFER OUTPUTS
* Sine sources in exact quadrature on the output pins, so anything left at det is the detector's own
* offset. Each pin has the buffer's load resistance behind it and its 50 fF load. The amplitude
* ramps up over 1 ns so the coupling capacitors start from a symmetric charge.
bs_ip src_ip 0 v = 0.8 + {amp / 2} * min(time / 1n, 1) * sin(2 * pi * 5g * time)
bs_in src_in 0 v = 0.8 - {amp / 2} * min(time / 1n, 1) * sin(2 * pi * 5g * time)
bs_qp src_qp 0 v = 0.8 + {amp / 2} * min(time / 1n, 1) * sin(2 * pi * 5g * time - {lag} * pi / 180)
bs_qn src_qn 0 v = 0.8 - {amp / 2} * min(time / 1n, 1) * sin(2 * pi * 5g * time - {lag} * pi / 180)
rs_ip src_ip out_ip 240
rs_in src_in out_in 240
rs_qp src_qp out_qp 240
rs_qn src_qn out_qn 240
xload_ip out_ip 0 cap_cmim w=5.77u l=5.77u   ; 50 fF
xload_in out_in 0 cap_cmim w=5.77u l=5.77u
xload_qp out_qp 0 cap_cmim w=5.77u l=5.77u
xload_qn out_qn 0 cap_cmim w=5.77u l=5.77u

* STROBE
* every 10 ns, so the comparator's kickback is part of the offset
v_strobe strobe_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
r_strobe strobe_src strobe 50

* QUADRATURE AND TWO DEGREES OFF
* The sample keeps its mismatch across alterparam and reset.
.control
save v(xdut.det_p) v(xdut.det_n) v(out_ip) v(out_in)
set wr_vecnames
set wr_singlescale
alterparam lag = 90
reset
tran 5p 55n
let det_p = v(xdut.det_p)
let det_n = v(xdut.det_n)
wrdata detector_90.txt det_p det_n
let pins = v(out_ip) - v(out_in)
meas tran pin_amp_v max pins from=40n to=55n

* SEED CHECK
* One device's threshold shift, so benches at the same seed can be compared
let seed_check_mv = @n.xdut.xdetector.xa1n.nsg13_lv_nmos[delvto]*1e3
print seed_check_mv

destroy all
alterparam lag = 92
reset
tran 5p 55n
let det_p = v(xdut.det_p)
let det_n = v(xdut.det_n)
wrdata detector_92.txt det_p det_n
.endc

.end
