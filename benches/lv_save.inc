* Written by python3 -m kokvane.lvstress --start 1n --stop 32n --long-stop 95n (make lvstress); do not edit
save v(ibias) v(tank_in) v(tank_ip) v(tank_qn) v(tank_qp) v(vtune)
save v(xdut.bias_buf) v(xdut.bias_core_i) v(xdut.bias_core_q) v(xdut.det_n) v(xdut.det_p) v(xdut.xbias.diode_mid)
save v(xdut.xbias.gate_buf_i) v(xdut.xbias.gate_buf_q) v(xdut.xbias.gate_core_i) v(xdut.xbias.gate_core_q) v(xdut.xbias.mid_buf_i) v(xdut.xbias.mid_buf_q)
save v(xdut.xbias.mid_core_i) v(xdut.xbias.mid_core_q) v(xdut.xbuf_i.cross_n) v(xdut.xbuf_i.cross_p) v(xdut.xbuf_i.drain_n) v(xdut.xbuf_i.drain_p)
save v(xdut.xbuf_i.gate_n) v(xdut.xbuf_i.gate_p) v(xdut.xbuf_i.head) v(xdut.xbuf_i.sense) v(xdut.xbuf_i.tail) v(xdut.xbuf_i.tail_ref)
save v(xdut.xbuf_i.vbias) v(xdut.xbuf_q.cross_n) v(xdut.xbuf_q.cross_p) v(xdut.xbuf_q.drain_n) v(xdut.xbuf_q.drain_p) v(xdut.xbuf_q.gate_n)
save v(xdut.xbuf_q.gate_p) v(xdut.xbuf_q.head) v(xdut.xbuf_q.sense) v(xdut.xbuf_q.tail) v(xdut.xbuf_q.tail_ref) v(xdut.xbuf_q.vbias)
save v(xdut.xcomparator.amp_n) v(xdut.xcomparator.amp_p) v(xdut.xcomparator.clk_b) v(xdut.xcomparator.clk_div) v(xdut.xcomparator.clk_l) v(xdut.xcomparator.nbias)
save v(xdut.xcomparator.out_n) v(xdut.xcomparator.out_p) v(xdut.xcomparator.pre_n) v(xdut.xcomparator.pre_p) v(xdut.xcomparator.tail_1) v(xdut.xcomparator.tail_2)
save v(xdut.xcomparator.tail_3) v(xdut.xcomparator.vlat) v(xdut.xcomparator.x_n) v(xdut.xcomparator.x_p) v(xdut.xcore.base_in) v(xdut.xcore.base_ip)
save v(xdut.xcore.base_qn) v(xdut.xcore.base_qp) v(xdut.xcore.emit_in) v(xdut.xcore.emit_ip) v(xdut.xcore.emit_qn) v(xdut.xcore.emit_qp)
save v(xdut.xcore.gate_in) v(xdut.xcore.gate_ip) v(xdut.xcore.gate_qn) v(xdut.xcore.gate_qp) v(xdut.xcore.tail_i) v(xdut.xcore.tail_q)
save v(xdut.xcore.var_in) v(xdut.xcore.var_ip) v(xdut.xcore.var_qn) v(xdut.xcore.var_qp) v(xdut.xdetector.an_n) v(xdut.xdetector.an_p)
save v(xdut.xdetector.ap_n) v(xdut.xdetector.ap_p) v(xdut.xdetector.bn_n) v(xdut.xdetector.bn_p) v(xdut.xdetector.bp_n) v(xdut.xdetector.bp_p)
save v(xdut.xdetector.cm) v(xdut.xdetector.ma_n) v(xdut.xdetector.ma_p) v(xdut.xdetector.mb_n) v(xdut.xdetector.mb_p) v(xdut.xdetector.sa_n)
save v(xdut.xdetector.sa_p) v(xdut.xdetector.sb_n) v(xdut.xdetector.sb_p) v(xdut.xdetector.vgn) v(xdut.xdetector.vgp)
