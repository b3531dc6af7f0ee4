* I/Q SEQUENCE
* Set sequence_from before including. Q must lag I by 45 to 135 degrees, which rejects the
* swapped sequence and in-phase or anti-phase locking alike.
let vi = v(tank_ip) - v(tank_in)
let vq = v(tank_qp) - v(tank_qn)
meas tran t_first when vi=0 rise=1 td=sequence_from
meas tran t_next when vi=0 rise=2 td=sequence_from
meas tran t_q when vq=0 rise=1 td=t_first
let lag_deg = (t_q - t_first)/(t_next - t_first)*360
print lag_deg
if lag_deg < 45
  echo "Error: I/Q sequence wrong, Q lags I by $&lag_deg degrees, outside 45 to 135"
end
if lag_deg > 135
  echo "Error: I/Q sequence wrong, Q lags I by $&lag_deg degrees, outside 45 to 135"
end
