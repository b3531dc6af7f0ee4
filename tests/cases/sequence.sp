I/Q sequence check on four sinewaves with a known lag of Q behind I
.param lag=90
vip tank_ip 0 sin(1.5 0.2 5g 0 0 0)
vin tank_in 0 sin(1.5 0.2 5g 0 0 180)
vqp tank_qp 0 sin(1.5 0.2 5g 0 0 {-lag})
vqn tank_qn 0 sin(1.5 0.2 5g 0 0 {180 - lag})
rip tank_ip 0 1k
rin tank_in 0 1k
rqp tank_qp 0 1k
rqn tank_qn 0 1k

.control
tran 1p 2n
let sequence_from = 0.53n
.include ../../benches/sequence.inc
.endc
.end
