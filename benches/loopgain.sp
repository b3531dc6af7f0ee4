Kokvane small-signal loop gain of the oscillating stack
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=0 t_en=0 t_strobe=1 en_dc=1

* PROBE
* differential test current into tank I
i_probe tank_in tank_ip dc 0 ac 1

.control
* With the tails running, the stack's negative conductance g cancels part of the tank's
* conductance G. gm_r = g/G is the small-signal loop gain at resonance, at the calibration
* point (vtune 0.6 V) and, for information, at the high-capacitance end (vtune 0.1 V).
foreach level 0.6 0.1
  alterparam vtune_v = $level
  alterparam en_dc = 1
  reset
  ac lin 401 3.5g 6.5g
  let y = 1/(v(tank_ip) - v(tank_in))
  let y_im = imag(y)
  let y_re = real(y)
  meas ac f_on when y_im=0 cross=1
  meas ac g_on find y_re at=f_on
  let g_on_kept = g_on

  alterparam en_dc = 0
  reset
  ac lin 401 3.5g 6.5g
  let y = 1/(v(tank_ip) - v(tank_in))
  let y_im = imag(y)
  let y_re = real(y)
  meas ac f_off when y_im=0 cross=1
  meas ac g_off find y_re at=f_off
  if $level > 0.3
    let gm_r = 1 - ac1.g_on_kept/g_off
    let r_tank_ohm = 1/g_off
    print gm_r r_tank_ohm
  else
    let gm_r_vlo = 1 - ac3.g_on_kept/g_off
    print gm_r_vlo
  end
end
.endc
.end
