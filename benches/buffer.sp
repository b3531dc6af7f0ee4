CML buffer output offset and crossing shift under mismatch
.include ../blocks/cml_buf.sp
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

* The smallest tank swing the core gives over vtune, peak single-ended
.param swing=0.2

* SUPPLIES
* The buffers' own supply is kept apart from the bias legs, the detector and the comparator.
vsupply vdd 0 {vdd}
vsupply_rest vdd_rest 0 {vdd}

* TANKS
* Quadrature tanks around vddo through half the loaded tank resistance a side. The amplitude
* ramps up over 1 ns so the input coupling capacitors start without a charge that would still
* be decaying in the window.
bt_ip tank_src_ip 0 v = {vddo} + {swing} * min(time / 1n, 1) * sin(2 * pi * 5g * time)
bt_in tank_src_in 0 v = {vddo} - {swing} * min(time / 1n, 1) * sin(2 * pi * 5g * time)
bt_qp tank_src_qp 0 v = {vddo} - {swing} * min(time / 1n, 1) * cos(2 * pi * 5g * time)
bt_qn tank_src_qn 0 v = {vddo} + {swing} * min(time / 1n, 1) * cos(2 * pi * 5g * time)
rt_ip tank_src_ip tank_ip 170
rt_in tank_src_in tank_in 170
rt_qp tank_src_qp tank_qp 170
rt_qn tank_src_qn tank_qn 170

* BUFFERS
ibuf_i vdd_rest bias_i 125u
ibuf_q vdd_rest bias_q 125u
ven en_src 0 {vdd}
ren en_src en 50
xbuf_i tank_ip tank_in out_ip out_in bias_i en vdd 0 cml_buf
xbuf_q tank_qp tank_qn out_qp out_qn bias_q en vdd 0 cml_buf

* LOADS
* the link clock buffer inputs, the taps to the detector, the detector and its comparator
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
xdet i_p i_n q_p q_n det_p det_n vdd_rest 0 iq_detector
vstrobe clk 0 0
xcomp det_n det_p clk en comp vdd_rest 0 strongarm

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vsupply) v(xbuf_i.tail) v(xbuf_i.vbias) v(xbuf_i.gate_p)
tran 2p 20n 0 2p
meas tran i_supply avg i(vsupply) from=8n to=20n
let idd_buf_ma = -1e3 * i_supply / 2

* HEADROOM AND GATE PEAK
meas tran tail_v avg v(xbuf_i.tail) from=8n to=20n
meas tran gate_bias_v avg v(xbuf_i.vbias) from=8n to=20n
meas tran gate_peak_v max v(xbuf_i.gate_p) from=8n to=20n
print idd_buf_ma tail_v gate_bias_v gate_peak_v
set wr_vecnames
set wr_singlescale
wrdata buffer.txt v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc

.end
