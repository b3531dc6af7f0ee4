I/Q detector offset under mismatch
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

* The buffers' smallest output amplitude, peak differential, and the lag of Q behind I
.param amp=0.33
.param lag=90

* SUPPLY
vsupply vdd 0 {vdd}

* BUFFER OUTPUTS
* Sine sources in exact quadrature, so anything left at det is the detector's own offset. Each pin
* has the buffer's load resistance behind it, its 50 fF load and the tap to the detector. The
* amplitude ramps up over 1 ns so the coupling capacitors start from a symmetric charge.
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
r_tap_ip out_ip i_p 30
r_tap_in out_in i_n 30
r_tap_qp out_qp q_p 30
r_tap_qn out_qn q_n 30
c_tap_ip i_p 0 15f
c_tap_in i_n 0 15f
c_tap_qp q_p 0 15f
c_tap_qn q_n 0 15f

* DETECTOR AND COMPARATOR
* det_p drives in_n, as in the whole circuit, and the comparator strobes every 10 ns so its
* kickback is part of the offset.
xdet i_p i_n q_p q_n det_p det_n vdd 0 iq_detector
ven en 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rstrobe strobe_src clk 50
xcomp det_n det_p clk en comp vdd 0 strongarm
ccomp comp 0 3f   ; one logic input

* QUADRATURE AND TWO DEGREES OFF
* The sample keeps its mismatch across alterparam and reset.
.control
save v(det_p) v(det_n)
set wr_vecnames
set wr_singlescale
alterparam lag = 90
reset
tran 5p 55n
wrdata detector_90.txt v(det_p) v(det_n)
destroy all
alterparam lag = 92
reset
tran 5p 55n
wrdata detector_92.txt v(det_p) v(det_n)
.endc

.end
