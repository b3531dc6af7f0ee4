Kokvane trim step over the whole code range
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=24 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
.tran 2p 27n 0 3p

* PROBES
* Test currents into both tanks for the small-signal runs; they carry nothing in the transient
i_probe_i tank_in tank_ip dc 0 ac 1
i_probe_q tank_qn tank_qp dc 0 ac 0

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)

* LARGE-SIGNAL SLOPE
* Output phase error at two codes around mid code. The slope is taken against the tanks' own
* detune between the same codes, so the carry into bit 5 between them does not bias it.
foreach setting 24 40
  alterparam code = $setting
  reset
  run
  let sequence_from = 15n
  .include sequence.inc
  let vo_i = v(out_ip) - v(out_in)
  let vo_q = v(out_qp) - v(out_qn)
  meas tran o_first when vo_i=0 rise=1 td=15n
  meas tran o_last when vo_i=0 rise=51 td=15n
  meas tran o_q when vo_q=0 rise=1 td=o_first
  let out_err_deg = (o_q - o_first)/(o_last - o_first)*50*360 - 90
  echo "codestep_tran $setting $&out_err_deg"
end

* TANK RESONANCES
* en high with the bias current at 1 uA, so the cores have no gain and the tanks do not couple,
* and each tank is read from its own probe. With en low the emitter and tail nodes float, and their
* operating point can jump between codes. The probe levels and the bias are set after each reset,
* which restores the netlist's values.
alterparam en_dc = 1
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $setting
  reset
  alter i_bias dc = 1u
  alter i_probe_i acmag = 1
  alter i_probe_q acmag = 0
  ac lin 121 4g 7g
  let y = 1/(v(tank_ip) - v(tank_in))
  let y_im = imag(y)
  meas ac f_i when y_im=0 cross=1
  set f_i_text = "$&f_i"

  reset
  alter i_bias dc = 1u
  alter i_probe_i acmag = 0
  alter i_probe_q acmag = 1
  ac lin 121 4g 7g
  let y = 1/(v(tank_qp) - v(tank_qn))
  let y_im = imag(y)
  meas ac f_q when y_im=0 cross=1
  echo "codestep_ac $setting $f_i_text $&f_q"
end
.endc
.end
