* Written by python3 -m kokvane.lvstress --start 1n --stop 32n --long-stop 95n (make lvstress); do not edit
* 80 thin-oxide devices, 219 distinct terminal pairs
* xdut.xbias.xdiode_top
let lv_1 = abs(0 - v(ibias))
* xdut.xcore.xv_ip
let lv_2 = abs(0 - v(vtune))
* xdut.xbuf_i.xtail
let lv_3 = abs(0 - v(xdut.bias_buf))
* xdut.xcore.xtail_i
let lv_4 = abs(0 - v(xdut.bias_core_i))
* xdut.xcore.xtail_q
let lv_5 = abs(0 - v(xdut.bias_core_q))
* xdut.xcomparator.xpre_p
let lv_6 = abs(0 - v(xdut.det_n))
* xdut.xcomparator.xpre_n
let lv_7 = abs(0 - v(xdut.det_p))
* xdut.xbias.xdiode_top
let lv_8 = abs(0 - v(xdut.xbias.diode_mid))
* xdut.xbias.xleg_top_buf_i
let lv_9 = abs(0 - v(xdut.xbias.gate_buf_i))
* xdut.xbias.xleg_top_buf_q
let lv_10 = abs(0 - v(xdut.xbias.gate_buf_q))
* xdut.xbias.xleg_top_core_i
let lv_11 = abs(0 - v(xdut.xbias.gate_core_i))
* xdut.xbias.xleg_top_core_q
let lv_12 = abs(0 - v(xdut.xbias.gate_core_q))
* xdut.xbias.xleg_top_buf_i
let lv_13 = abs(0 - v(xdut.xbias.mid_buf_i))
* xdut.xbias.xleg_top_buf_q
let lv_14 = abs(0 - v(xdut.xbias.mid_buf_q))
* xdut.xbias.xleg_top_core_i
let lv_15 = abs(0 - v(xdut.xbias.mid_core_i))
* xdut.xbias.xleg_top_core_q
let lv_16 = abs(0 - v(xdut.xbias.mid_core_q))
* xdut.xbuf_i.xcross_n
let lv_17 = abs(0 - v(xdut.xbuf_i.cross_n))
* xdut.xbuf_i.xcross_p
let lv_18 = abs(0 - v(xdut.xbuf_i.cross_p))
* xdut.xbuf_i.xpair_p
let lv_19 = abs(0 - v(xdut.xbuf_i.drain_n))
* xdut.xbuf_i.xpair_n
let lv_20 = abs(0 - v(xdut.xbuf_i.drain_p))
* xdut.xbuf_i.xpair_n
let lv_21 = abs(0 - v(xdut.xbuf_i.gate_n))
* xdut.xbuf_i.xpair_p
let lv_22 = abs(0 - v(xdut.xbuf_i.gate_p))
* xdut.xbuf_i.xbias_diode
let lv_23 = abs(0 - v(xdut.xbuf_i.head))
* xdut.xbuf_i.xsense
let lv_24 = abs(0 - v(xdut.xbuf_i.sense))
* xdut.xbuf_i.xpair_p
let lv_25 = abs(0 - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xref
let lv_26 = abs(0 - v(xdut.xbuf_i.tail_ref))
* xdut.xbuf_i.xbias_diode
let lv_27 = abs(0 - v(xdut.xbuf_i.vbias))
* xdut.xbuf_q.xcross_n
let lv_28 = abs(0 - v(xdut.xbuf_q.cross_n))
* xdut.xbuf_q.xcross_p
let lv_29 = abs(0 - v(xdut.xbuf_q.cross_p))
* xdut.xbuf_q.xpair_p
let lv_30 = abs(0 - v(xdut.xbuf_q.drain_n))
* xdut.xbuf_q.xpair_n
let lv_31 = abs(0 - v(xdut.xbuf_q.drain_p))
* xdut.xbuf_q.xpair_n
let lv_32 = abs(0 - v(xdut.xbuf_q.gate_n))
* xdut.xbuf_q.xpair_p
let lv_33 = abs(0 - v(xdut.xbuf_q.gate_p))
* xdut.xbuf_q.xbias_diode
let lv_34 = abs(0 - v(xdut.xbuf_q.head))
* xdut.xbuf_q.xsense
let lv_35 = abs(0 - v(xdut.xbuf_q.sense))
* xdut.xbuf_q.xpair_p
let lv_36 = abs(0 - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xref
let lv_37 = abs(0 - v(xdut.xbuf_q.tail_ref))
* xdut.xbuf_q.xbias_diode
let lv_38 = abs(0 - v(xdut.xbuf_q.vbias))
* xdut.xcomparator.xamp_p
let lv_39 = abs(0 - v(xdut.xcomparator.amp_n))
* xdut.xcomparator.xamp_n
let lv_40 = abs(0 - v(xdut.xcomparator.amp_p))
* xdut.xcomparator.xclkb_n
let lv_41 = abs(0 - v(xdut.xcomparator.clk_b))
* xdut.xcomparator.xclkb_n
let lv_42 = abs(0 - v(xdut.xcomparator.clk_div))
* xdut.xcomparator.xclkl_n
let lv_43 = abs(0 - v(xdut.xcomparator.clk_l))
* xdut.xcomparator.xref
let lv_44 = abs(0 - v(xdut.xcomparator.nbias))
* xdut.xcomparator.xlatn_p
let lv_45 = abs(0 - v(xdut.xcomparator.out_n))
* xdut.xcomparator.xlatn_p
let lv_46 = abs(0 - v(xdut.xcomparator.out_p))
* xdut.xcomparator.xpre_p
let lv_47 = abs(0 - v(xdut.xcomparator.pre_n))
* xdut.xcomparator.xpre_n
let lv_48 = abs(0 - v(xdut.xcomparator.pre_p))
* xdut.xcomparator.xpre_p
let lv_49 = abs(0 - v(xdut.xcomparator.tail_1))
* xdut.xcomparator.xamp_p
let lv_50 = abs(0 - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xin_p
let lv_51 = abs(0 - v(xdut.xcomparator.tail_3))
* xdut.xcomparator.xin_n
let lv_52 = abs(0 - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xin_p
let lv_53 = abs(0 - v(xdut.xcomparator.x_p))
* xdut.xcore.xtail_i
let lv_54 = abs(0 - v(xdut.xcore.tail_i))
* xdut.xcore.xtail_q
let lv_55 = abs(0 - v(xdut.xcore.tail_q))
* xdut.xcore.xv_in
let lv_56 = abs(0 - v(xdut.xcore.var_in))
* xdut.xcore.xv_ip
let lv_57 = abs(0 - v(xdut.xcore.var_ip))
* xdut.xcore.xv_qn
let lv_58 = abs(0 - v(xdut.xcore.var_qn))
* xdut.xcore.xv_qp
let lv_59 = abs(0 - v(xdut.xcore.var_qp))
* xdut.xbias.xdiode_top
let lv_60 = abs(v(ibias) - v(xdut.xbias.diode_mid))
* xdut.xbias.xleg_top_buf_i
let lv_61 = abs(v(ibias) - v(xdut.xbias.gate_buf_i))
* xdut.xbias.xleg_top_buf_q
let lv_62 = abs(v(ibias) - v(xdut.xbias.gate_buf_q))
* xdut.xbias.xleg_top_core_i
let lv_63 = abs(v(ibias) - v(xdut.xbias.gate_core_i))
* xdut.xbias.xleg_top_core_q
let lv_64 = abs(v(ibias) - v(xdut.xbias.gate_core_q))
* xdut.xbias.xleg_top_buf_i
let lv_65 = abs(v(ibias) - v(xdut.xbias.mid_buf_i))
* xdut.xbias.xleg_top_buf_q
let lv_66 = abs(v(ibias) - v(xdut.xbias.mid_buf_q))
* xdut.xbias.xleg_top_core_i
let lv_67 = abs(v(ibias) - v(xdut.xbias.mid_core_i))
* xdut.xbias.xleg_top_core_q
let lv_68 = abs(v(ibias) - v(xdut.xbias.mid_core_q))
* xdut.xcore.xv_in
let lv_69 = abs(v(vtune) - v(xdut.xcore.var_in))
* xdut.xcore.xv_ip
let lv_70 = abs(v(vtune) - v(xdut.xcore.var_ip))
* xdut.xcore.xv_qn
let lv_71 = abs(v(vtune) - v(xdut.xcore.var_qn))
* xdut.xcore.xv_qp
let lv_72 = abs(v(vtune) - v(xdut.xcore.var_qp))
* xdut.xbuf_i.xsense
let lv_73 = abs(v(xdut.bias_buf) - v(xdut.xbuf_i.sense))
* xdut.xbuf_i.xtail
let lv_74 = abs(v(xdut.bias_buf) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xref
let lv_75 = abs(v(xdut.bias_buf) - v(xdut.xbuf_i.tail_ref))
* xdut.xbuf_i.xreplica
let lv_76 = abs(v(xdut.bias_buf) - v(xdut.xbuf_i.vbias))
* xdut.xbuf_q.xsense
let lv_77 = abs(v(xdut.bias_buf) - v(xdut.xbuf_q.sense))
* xdut.xbuf_q.xtail
let lv_78 = abs(v(xdut.bias_buf) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xref
let lv_79 = abs(v(xdut.bias_buf) - v(xdut.xbuf_q.tail_ref))
* xdut.xbuf_q.xreplica
let lv_80 = abs(v(xdut.bias_buf) - v(xdut.xbuf_q.vbias))
* xdut.xcore.xtail_i
let lv_81 = abs(v(xdut.bias_core_i) - v(xdut.xcore.tail_i))
* xdut.xcore.xtail_q
let lv_82 = abs(v(xdut.bias_core_q) - v(xdut.xcore.tail_q))
* xdut.xcomparator.xpre_p
let lv_83 = abs(v(xdut.det_n) - v(xdut.xcomparator.pre_n))
* xdut.xcomparator.xpre_p
let lv_84 = abs(v(xdut.det_n) - v(xdut.xcomparator.tail_1))
* xdut.xcomparator.xpre_n
let lv_85 = abs(v(xdut.det_p) - v(xdut.xcomparator.pre_p))
* xdut.xcomparator.xpre_n
let lv_86 = abs(v(xdut.det_p) - v(xdut.xcomparator.tail_1))
* xdut.xbias.xleg_top_buf_i
let lv_87 = abs(v(xdut.xbias.gate_buf_i) - v(xdut.xbias.mid_buf_i))
* xdut.xbias.xleg_top_buf_q
let lv_88 = abs(v(xdut.xbias.gate_buf_q) - v(xdut.xbias.mid_buf_q))
* xdut.xbias.xleg_top_core_i
let lv_89 = abs(v(xdut.xbias.gate_core_i) - v(xdut.xbias.mid_core_i))
* xdut.xbias.xleg_top_core_q
let lv_90 = abs(v(xdut.xbias.gate_core_q) - v(xdut.xbias.mid_core_q))
* xdut.xbuf_i.xcross_n
let lv_91 = abs(v(xdut.xbuf_i.cross_n) - v(xdut.xbuf_i.drain_p))
* xdut.xbuf_i.xcross_n
let lv_92 = abs(v(xdut.xbuf_i.cross_n) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xcross_p
let lv_93 = abs(v(xdut.xbuf_i.cross_p) - v(xdut.xbuf_i.drain_n))
* xdut.xbuf_i.xcross_p
let lv_94 = abs(v(xdut.xbuf_i.cross_p) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xpair_p
let lv_95 = abs(v(xdut.xbuf_i.drain_n) - v(xdut.xbuf_i.gate_p))
* xdut.xbuf_i.xpair_p
let lv_96 = abs(v(xdut.xbuf_i.drain_n) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xpair_n
let lv_97 = abs(v(xdut.xbuf_i.drain_p) - v(xdut.xbuf_i.gate_n))
* xdut.xbuf_i.xpair_n
let lv_98 = abs(v(xdut.xbuf_i.drain_p) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xpair_n
let lv_99 = abs(v(xdut.xbuf_i.gate_n) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xpair_p
let lv_100 = abs(v(xdut.xbuf_i.gate_p) - v(xdut.xbuf_i.tail))
* xdut.xbuf_i.xbias_diode
let lv_101 = abs(v(xdut.xbuf_i.head) - v(xdut.xbuf_i.vbias))
* xdut.xbuf_i.xreplica
let lv_102 = abs(v(xdut.xbuf_i.tail_ref) - v(xdut.xbuf_i.vbias))
* xdut.xbuf_q.xcross_n
let lv_103 = abs(v(xdut.xbuf_q.cross_n) - v(xdut.xbuf_q.drain_p))
* xdut.xbuf_q.xcross_n
let lv_104 = abs(v(xdut.xbuf_q.cross_n) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xcross_p
let lv_105 = abs(v(xdut.xbuf_q.cross_p) - v(xdut.xbuf_q.drain_n))
* xdut.xbuf_q.xcross_p
let lv_106 = abs(v(xdut.xbuf_q.cross_p) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xpair_p
let lv_107 = abs(v(xdut.xbuf_q.drain_n) - v(xdut.xbuf_q.gate_p))
* xdut.xbuf_q.xpair_p
let lv_108 = abs(v(xdut.xbuf_q.drain_n) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xpair_n
let lv_109 = abs(v(xdut.xbuf_q.drain_p) - v(xdut.xbuf_q.gate_n))
* xdut.xbuf_q.xpair_n
let lv_110 = abs(v(xdut.xbuf_q.drain_p) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xpair_n
let lv_111 = abs(v(xdut.xbuf_q.gate_n) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xpair_p
let lv_112 = abs(v(xdut.xbuf_q.gate_p) - v(xdut.xbuf_q.tail))
* xdut.xbuf_q.xbias_diode
let lv_113 = abs(v(xdut.xbuf_q.head) - v(xdut.xbuf_q.vbias))
* xdut.xbuf_q.xreplica
let lv_114 = abs(v(xdut.xbuf_q.tail_ref) - v(xdut.xbuf_q.vbias))
* xdut.xcomparator.xamp_p
let lv_115 = abs(v(xdut.xcomparator.amp_n) - v(xdut.xcomparator.pre_p))
* xdut.xcomparator.xamp_p
let lv_116 = abs(v(xdut.xcomparator.amp_n) - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xin_n
let lv_117 = abs(v(xdut.xcomparator.amp_n) - v(xdut.xcomparator.tail_3))
* xdut.xcomparator.xin_n
let lv_118 = abs(v(xdut.xcomparator.amp_n) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xamp_n
let lv_119 = abs(v(xdut.xcomparator.amp_p) - v(xdut.xcomparator.pre_n))
* xdut.xcomparator.xamp_n
let lv_120 = abs(v(xdut.xcomparator.amp_p) - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xin_p
let lv_121 = abs(v(xdut.xcomparator.amp_p) - v(xdut.xcomparator.tail_3))
* xdut.xcomparator.xin_p
let lv_122 = abs(v(xdut.xcomparator.amp_p) - v(xdut.xcomparator.x_p))
* xdut.xcomparator.xclkb_n
let lv_123 = abs(v(xdut.xcomparator.clk_b) - v(xdut.xcomparator.clk_div))
* xdut.xcomparator.xclkl_n
let lv_124 = abs(v(xdut.xcomparator.clk_b) - v(xdut.xcomparator.clk_l))
* xdut.xcomparator.xclkb_p
let lv_125 = abs(v(xdut.xcomparator.clk_b) - v(xdut.xcomparator.vlat))
* xdut.xcomparator.xclkb_p
let lv_126 = abs(v(xdut.xcomparator.clk_div) - v(xdut.xcomparator.vlat))
* xdut.xcomparator.xrst_n
let lv_127 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.out_n))
* xdut.xcomparator.xrst_p
let lv_128 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.out_p))
* xdut.xcomparator.xtail_3
let lv_129 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.tail_3))
* xdut.xcomparator.xclkl_p
let lv_130 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.vlat))
* xdut.xcomparator.xrsx_n
let lv_131 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xrsx_p
let lv_132 = abs(v(xdut.xcomparator.clk_l) - v(xdut.xcomparator.x_p))
* xdut.xcomparator.xtail_1
let lv_133 = abs(v(xdut.xcomparator.nbias) - v(xdut.xcomparator.tail_1))
* xdut.xcomparator.xtail_2
let lv_134 = abs(v(xdut.xcomparator.nbias) - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xlatn_p
let lv_135 = abs(v(xdut.xcomparator.out_n) - v(xdut.xcomparator.out_p))
* xdut.xcomparator.xlatp_p
let lv_136 = abs(v(xdut.xcomparator.out_n) - v(xdut.xcomparator.vlat))
* xdut.xcomparator.xlatn_n
let lv_137 = abs(v(xdut.xcomparator.out_n) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xlatn_p
let lv_138 = abs(v(xdut.xcomparator.out_n) - v(xdut.xcomparator.x_p))
* xdut.xcomparator.xlatp_p
let lv_139 = abs(v(xdut.xcomparator.out_p) - v(xdut.xcomparator.vlat))
* xdut.xcomparator.xlatn_n
let lv_140 = abs(v(xdut.xcomparator.out_p) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xlatn_p
let lv_141 = abs(v(xdut.xcomparator.out_p) - v(xdut.xcomparator.x_p))
* xdut.xcomparator.xpre_p
let lv_142 = abs(v(xdut.xcomparator.pre_n) - v(xdut.xcomparator.tail_1))
* xdut.xcomparator.xamp_n
let lv_143 = abs(v(xdut.xcomparator.pre_n) - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xpre_n
let lv_144 = abs(v(xdut.xcomparator.pre_p) - v(xdut.xcomparator.tail_1))
* xdut.xcomparator.xamp_p
let lv_145 = abs(v(xdut.xcomparator.pre_p) - v(xdut.xcomparator.tail_2))
* xdut.xcomparator.xin_n
let lv_146 = abs(v(xdut.xcomparator.tail_3) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xin_p
let lv_147 = abs(v(xdut.xcomparator.tail_3) - v(xdut.xcomparator.x_p))
* xdut.xcomparator.xrsx_n
let lv_148 = abs(v(xdut.xcomparator.vlat) - v(xdut.xcomparator.x_n))
* xdut.xcomparator.xrsx_p
let lv_149 = abs(v(xdut.xcomparator.vlat) - v(xdut.xcomparator.x_p))
* xdut.xcore.xm2
let lv_150 = abs(v(xdut.xcore.emit_in) - v(xdut.xcore.gate_in))
* xdut.xcore.xm2
let lv_151 = abs(v(xdut.xcore.emit_in) - v(xdut.xcore.tail_i))
* xdut.xcore.xm1
let lv_152 = abs(v(xdut.xcore.emit_ip) - v(xdut.xcore.gate_ip))
* xdut.xcore.xm1
let lv_153 = abs(v(xdut.xcore.emit_ip) - v(xdut.xcore.tail_i))
* xdut.xcore.xm4
let lv_154 = abs(v(xdut.xcore.emit_qn) - v(xdut.xcore.gate_qn))
* xdut.xcore.xm4
let lv_155 = abs(v(xdut.xcore.emit_qn) - v(xdut.xcore.tail_q))
* xdut.xcore.xm3
let lv_156 = abs(v(xdut.xcore.emit_qp) - v(xdut.xcore.gate_qp))
* xdut.xcore.xm3
let lv_157 = abs(v(xdut.xcore.emit_qp) - v(xdut.xcore.tail_q))
* xdut.xcore.xm2
let lv_158 = abs(v(xdut.xcore.gate_in) - v(xdut.xcore.tail_i))
* xdut.xcore.xm1
let lv_159 = abs(v(xdut.xcore.gate_ip) - v(xdut.xcore.tail_i))
* xdut.xcore.xm4
let lv_160 = abs(v(xdut.xcore.gate_qn) - v(xdut.xcore.tail_q))
* xdut.xcore.xm3
let lv_161 = abs(v(xdut.xcore.gate_qp) - v(xdut.xcore.tail_q))
* xdut.xdetector.xa2n
let lv_162 = abs(v(xdut.xdetector.an_n) - v(xdut.xdetector.cm))
* xdut.xdetector.xa2n
let lv_163 = abs(v(xdut.xdetector.an_n) - v(xdut.xdetector.ma_n))
* xdut.xdetector.xa4n
let lv_164 = abs(v(xdut.xdetector.an_n) - v(xdut.xdetector.ma_p))
* xdut.xdetector.xa2n
let lv_165 = abs(v(xdut.xdetector.an_n) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa4n
let lv_166 = abs(v(xdut.xdetector.an_n) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xa1n
let lv_167 = abs(v(xdut.xdetector.an_p) - v(xdut.xdetector.cm))
* xdut.xdetector.xa1n
let lv_168 = abs(v(xdut.xdetector.an_p) - v(xdut.xdetector.ma_n))
* xdut.xdetector.xa3n
let lv_169 = abs(v(xdut.xdetector.an_p) - v(xdut.xdetector.ma_p))
* xdut.xdetector.xa3n
let lv_170 = abs(v(xdut.xdetector.an_p) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa1n
let lv_171 = abs(v(xdut.xdetector.an_p) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xa1p
let lv_172 = abs(v(xdut.xdetector.ap_n) - v(xdut.xdetector.cm))
* xdut.xdetector.xa1p
let lv_173 = abs(v(xdut.xdetector.ap_n) - v(xdut.xdetector.ma_n))
* xdut.xdetector.xa3p
let lv_174 = abs(v(xdut.xdetector.ap_n) - v(xdut.xdetector.ma_p))
* xdut.xdetector.xa3p
let lv_175 = abs(v(xdut.xdetector.ap_n) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa1p
let lv_176 = abs(v(xdut.xdetector.ap_n) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xa2p
let lv_177 = abs(v(xdut.xdetector.ap_p) - v(xdut.xdetector.cm))
* xdut.xdetector.xa2p
let lv_178 = abs(v(xdut.xdetector.ap_p) - v(xdut.xdetector.ma_n))
* xdut.xdetector.xa4p
let lv_179 = abs(v(xdut.xdetector.ap_p) - v(xdut.xdetector.ma_p))
* xdut.xdetector.xa2p
let lv_180 = abs(v(xdut.xdetector.ap_p) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa4p
let lv_181 = abs(v(xdut.xdetector.ap_p) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xb2n
let lv_182 = abs(v(xdut.xdetector.bn_n) - v(xdut.xdetector.cm))
* xdut.xdetector.xb2n
let lv_183 = abs(v(xdut.xdetector.bn_n) - v(xdut.xdetector.mb_n))
* xdut.xdetector.xb4n
let lv_184 = abs(v(xdut.xdetector.bn_n) - v(xdut.xdetector.mb_p))
* xdut.xdetector.xb2n
let lv_185 = abs(v(xdut.xdetector.bn_n) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb4n
let lv_186 = abs(v(xdut.xdetector.bn_n) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xb1n
let lv_187 = abs(v(xdut.xdetector.bn_p) - v(xdut.xdetector.cm))
* xdut.xdetector.xb1n
let lv_188 = abs(v(xdut.xdetector.bn_p) - v(xdut.xdetector.mb_n))
* xdut.xdetector.xb3n
let lv_189 = abs(v(xdut.xdetector.bn_p) - v(xdut.xdetector.mb_p))
* xdut.xdetector.xb3n
let lv_190 = abs(v(xdut.xdetector.bn_p) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb1n
let lv_191 = abs(v(xdut.xdetector.bn_p) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xb1p
let lv_192 = abs(v(xdut.xdetector.bp_n) - v(xdut.xdetector.cm))
* xdut.xdetector.xb1p
let lv_193 = abs(v(xdut.xdetector.bp_n) - v(xdut.xdetector.mb_n))
* xdut.xdetector.xb3p
let lv_194 = abs(v(xdut.xdetector.bp_n) - v(xdut.xdetector.mb_p))
* xdut.xdetector.xb3p
let lv_195 = abs(v(xdut.xdetector.bp_n) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb1p
let lv_196 = abs(v(xdut.xdetector.bp_n) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xb2p
let lv_197 = abs(v(xdut.xdetector.bp_p) - v(xdut.xdetector.cm))
* xdut.xdetector.xb2p
let lv_198 = abs(v(xdut.xdetector.bp_p) - v(xdut.xdetector.mb_n))
* xdut.xdetector.xb4p
let lv_199 = abs(v(xdut.xdetector.bp_p) - v(xdut.xdetector.mb_p))
* xdut.xdetector.xb2p
let lv_200 = abs(v(xdut.xdetector.bp_p) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb4p
let lv_201 = abs(v(xdut.xdetector.bp_p) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xa1n
let lv_202 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.ma_n))
* xdut.xdetector.xa3n
let lv_203 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.ma_p))
* xdut.xdetector.xb1n
let lv_204 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.mb_n))
* xdut.xdetector.xb3n
let lv_205 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.mb_p))
* xdut.xdetector.xa2n
let lv_206 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa1n
let lv_207 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xb2n
let lv_208 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb1n
let lv_209 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xrep_n
let lv_210 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.vgn))
* xdut.xdetector.xrep_p
let lv_211 = abs(v(xdut.xdetector.cm) - v(xdut.xdetector.vgp))
* xdut.xdetector.xa2n
let lv_212 = abs(v(xdut.xdetector.ma_n) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa1n
let lv_213 = abs(v(xdut.xdetector.ma_n) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xa3n
let lv_214 = abs(v(xdut.xdetector.ma_p) - v(xdut.xdetector.sa_n))
* xdut.xdetector.xa4n
let lv_215 = abs(v(xdut.xdetector.ma_p) - v(xdut.xdetector.sa_p))
* xdut.xdetector.xb2n
let lv_216 = abs(v(xdut.xdetector.mb_n) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb1n
let lv_217 = abs(v(xdut.xdetector.mb_n) - v(xdut.xdetector.sb_p))
* xdut.xdetector.xb3n
let lv_218 = abs(v(xdut.xdetector.mb_p) - v(xdut.xdetector.sb_n))
* xdut.xdetector.xb4n
let lv_219 = abs(v(xdut.xdetector.mb_p) - v(xdut.xdetector.sb_p))
meas tran stress_peak max lv_1 from=1n to=32n
let lv_vmax_v = stress_peak
let lv_vmax_v_at = 1
let index = 2
while index <= 219
  meas tran stress_peak max lv_{$&index} from=1n to=32n
  if stress_peak > lv_vmax_v
    let lv_vmax_v = stress_peak
    let lv_vmax_v_at = index
  end
  let index = index + 1
end
