phase extractor case, Q lagging I by 93 degrees at 5 GHz
vip out_ip 0 sin(0.9 0.2 5g 0 0 0)
vin out_in 0 sin(0.9 0.2 5g 0 0 180)
vqp out_qp 0 sin(0.9 0.15 5g 0 0 -93)
vqn out_qn 0 sin(0.9 0.15 5g 0 0 87)
rip out_ip 0 1k
rin out_in 0 1k
rqp out_qp 0 1k
rqn out_qn 0 1k

.control
set wr_vecnames
set wr_singlescale
tran 10p 10.5n
wrdata phase_ngspice_93.txt v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
