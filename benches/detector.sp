I/Q detector gain with its comparator strobing
.include ../blocks/cml_buf.sp
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

.param lag=88
.param swing={vddo > 1.55 ? 0.33 : 0.27}

* SUPPLY
vsupply vdd 0 {vdd}

* TANKS AND BUFFERS
* The tanks swing around vddo through half the loaded tank resistance a side, at the least the
* core gives over vtune: 0.66 V peak differential at the fast corner and 0.54 V at the others. The real buffers then set the detector's
* drive at each corner.
vt_ip tank_src_ip 0 sin({vddo} {swing} 5g 0 0 0)
vt_in tank_src_in 0 sin({vddo} {swing} 5g 0 0 180)
vt_qp tank_src_qp 0 sin({vddo} {swing} 5g 0 0 {-lag})
vt_qn tank_src_qn 0 sin({vddo} {swing} 5g 0 0 {180 - lag})
rt_ip tank_src_ip tank_ip 170
rt_in tank_src_in tank_in 170
rt_qp tank_src_qp tank_qp 170
rt_qn tank_src_qn tank_qn 170
ibuf_i vdd bias_i 125u
ibuf_q vdd bias_q 125u
ven en_src 0 {vdd}
ren en_src en 50
xbuf_i tank_ip tank_in i_p i_n bias_i en vdd 0 cml_buf
xbuf_q tank_qp tank_qn q_p q_n bias_q en vdd 0 cml_buf

* LINK CLOCK BUFFER LOADS
xload_ip i_p 0 cap_cmim w=5.77u l=5.77u   ; 50 fF
xload_in i_n 0 cap_cmim w=5.77u l=5.77u
xload_qp q_p 0 cap_cmim w=5.77u l=5.77u
xload_qn q_n 0 cap_cmim w=5.77u l=5.77u

* DETECTOR AND COMPARATOR
* det_p drives in_n, as in the whole circuit.
xdet i_p i_n q_p q_n det_p det_n vdd 0 iq_detector
vstrobe strobe_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rstrobe strobe_src clk 50
xcomp det_n det_p clk en comp vdd 0 strongarm
ccomp comp 0 3f   ; one logic input

* TWO PHASES
* Q lags I by 88 and then 92 degrees. The output is averaged over the reset phase before the strobe
* at 55 ns, about eight time constants of the slower pole after the start.
.control
alterparam lag = 88
reset
tran 5p 55n
let det = v(det_p) - v(det_n)
meas tran det_88 avg det from=50.5n to=54.9n
set low = $&det_88
destroy all
alterparam lag = 92
reset
tran 5p 55n
let det = v(det_p) - v(det_n)
meas tran det_92 avg det from=50.5n to=54.9n
let gain_mv_deg = 1000 * (det_92 - $low) / 4
print gain_mv_deg
.endc

.end
