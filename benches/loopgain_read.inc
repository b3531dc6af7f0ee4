* TANK CONDUCTANCE AT RESONANCE
* From the probe's unit current into tank I: the real part of the differential admittance where
* its imaginary part crosses zero.
let y = 1/(v(tank_ip) - v(tank_in))
let y_im = imag(y)
let y_re = real(y)
meas ac f_zero when y_im=0 cross=1
meas ac g_zero find y_re at=f_zero
