* The blocks' own subcircuits come from the netlist that signoff gives each bench. The coils stay
* outside the IP. The integrator's lumped model (coil) goes on the tank pins.
.subckt kokvane tank_ip tank_in tank_qp tank_qn vddo vdd vss ibias en vtune
+ code5 code4 code3 code2 code1 code0 round strobe out_ip out_in out_qp out_qn comp

* Both buffer legs feed one tail-gate net, so the I and Q tail currents differ only by the tail
* devices' own mismatch. Each buffer's reference runs its tail mirror in triode behind a small
* replica, and on their own the two tails drew 6 to 19% apart under mismatch at tt.
xbias ibias en bias_core_i bias_core_q bias_buf bias_buf vdd vss bias

xcore tank_ip tank_in tank_qp tank_qn vtune code5 code4 code3 code2 code1 code0 round
+ bias_core_i bias_core_q vddo vdd vss qvco_core

xbuf_i tank_ip tank_in out_ip out_in bias_buf en vdd vss cml_buf
xbuf_q tank_qp tank_qn out_qp out_qn bias_buf en vdd vss cml_buf

* DETECTOR TAPS
* 150 um of Metal3 from each output pin to the detector, about 30 Ohm and 15 fF
r_tap_ip out_ip det_ip 30
r_tap_in out_in det_in 30
r_tap_qp out_qp det_qp 30
r_tap_qn out_qn det_qn 30
c_tap_ip det_ip vss 15f
c_tap_in det_in vss 15f
c_tap_qp det_qp vss 15f
c_tap_qn det_qn vss 15f

xdetector det_ip det_in det_qp det_qn det_p det_n vdd vss iq_detector

* det_p - det_n follows the phase error, and comp must be high when the error is negative
xcomparator det_n det_p strobe en comp vdd vss strongarm
.ends kokvane
