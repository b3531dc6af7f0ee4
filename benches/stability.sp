CML buffer output admittance over frequency
.include ../blocks/cml_buf.sp
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

* SUPPLIES
vsupply vdd 0 {vdd}

* TANKS
* Quiet tanks at vddo through half the loaded tank resistance a side
vt_i tank_i 0 {vddo}
vt_q tank_q 0 {vddo}
rt_ip tank_i tank_ip 170
rt_in tank_i tank_in 170
rt_qp tank_q tank_qp 170
rt_qn tank_q tank_qn 170

* BUFFERS
ibuf_i vdd bias_i 125u
ibuf_q vdd bias_q 125u
ven en_src 0 {vdd}
ren en_src en 50
xbuf_i tank_ip tank_in out_ip out_in bias_i en vdd 0 cml_buf
xbuf_q tank_qp tank_qn out_qp out_qn bias_q en vdd 0 cml_buf

* LOADS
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
xdet i_p i_n q_p q_n det_p det_n vdd 0 iq_detector
vstrobe clk 0 0
xcomp det_n det_p clk en comp vdd 0 strongarm

* TEST CURRENT
* 1 A differential into buffer I's drains, where the assist pair's negative conductance sits. The
* pins are AC-coupled, so their own impedance would hide it below a few hundred MHz.
itest xbuf_i.drain_n xbuf_i.drain_p dc 0 ac 1

* BALANCED, THEN ONE ASSIST DEVICE OFFSET
.control
set wr_vecnames
set wr_singlescale
ac dec 40 10meg 30g
let z_re = real(v(xbuf_i.drain_p) - v(xbuf_i.drain_n))
let z_im = imag(v(xbuf_i.drain_p) - v(xbuf_i.drain_n))
wrdata stability_balanced.txt z_re z_im
destroy all

* Three sigma of the assist pair's threshold difference, 10 um by 0.13 um at 3.9 mV um each
alter n.xbuf_i.xcross_p.nsg13_lv_nmos delvto = 0.0145
op
let drain_split_mv = 1e3 * (v(xbuf_i.drain_p) - v(xbuf_i.drain_n))
print drain_split_mv
ac dec 40 10meg 30g
let z_re = real(v(xbuf_i.drain_p) - v(xbuf_i.drain_n))
let z_im = imag(v(xbuf_i.drain_p) - v(xbuf_i.drain_n))
wrdata stability_offset.txt z_re z_im
.endc

.end
