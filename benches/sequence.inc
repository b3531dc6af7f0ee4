* I/Q SEQUENCE
* Set sequence_from before including. Q must lag I by less than half a period.
let vi = v(tank_ip) - v(tank_in)
let vq = v(tank_qp) - v(tank_qn)
meas tran t_first when vi=0 rise=1 td=sequence_from
meas tran t_next when vi=0 rise=2 td=sequence_from
meas tran t_q when vq=0 rise=1 td=t_first
let lag_deg = (t_q - t_first)/(t_next - t_first)*360
if lag_deg > 180
  echo "Error: I/Q sequence swapped, Q leads I"
end
