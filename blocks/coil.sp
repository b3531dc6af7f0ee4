.subckt coil p n ct
* two 1.0 nH halves to the centre tap
l_p p p_mid 1.0n
r_p p_mid ct 2.62          ; wL/Q at 5 GHz for 1.0 nH
l_n n n_mid 1.0n
r_n n_mid ct 2.62
* TopMetal2 spiral to substrate, estimate
c_p p 0 20f
c_n n 0 20f
.ends coil
