StrongARM comparator offset by bisection at the detector's output common mode
.include ../blocks/cml_buf.sp
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

.param swing=0.25 en_at=1n

* SUPPLY
vsupply vdd 0 {vdd}

* DETECTOR COMMON MODE
* A copy of the detector runs as in the whole circuit: tank sinewaves of 0.5 V peak differential
* around vddo in quadrature, through the real buffers, enabled at 1 ns. The buffers' outputs step
* down at enable, and the step reaches the mixers' switch nodes, which recover only slowly
* through the switches. The output common mode then sits about 0.1 V below the detector's
* operating point, near its lowest from 25 to 60 ns at tt, and the offset is taken there. The
* sinewaves stop and the buffers stay off during the trials, which saves time.
vt_ip tank_src_ip 0 sin({vddo} {swing} 5g 0 0 0)
vt_in tank_src_in 0 sin({vddo} {swing} 5g 0 0 180)
vt_qp tank_src_qp 0 sin({vddo} {swing} 5g 0 0 -90)
vt_qn tank_src_qn 0 sin({vddo} {swing} 5g 0 0 90)
rt_ip tank_src_ip tank_ip 170
rt_in tank_src_in tank_in 170
rt_qp tank_src_qp tank_qp 170
rt_qn tank_src_qn tank_qn 170
ibuf_i vdd bias_i 250u
ibuf_q vdd bias_q 250u
ven en_src 0 pulse(0 {vdd} {en_at} 50p 50p 1 2)
ren en_src en 50
xbuf_i tank_ip tank_in i_p i_n bias_i en vdd 0 cml_buf
xbuf_q tank_qp tank_qn q_p q_n bias_q en vdd 0 cml_buf
xload_ip i_p 0 cap_cmim w=5.77u l=5.77u                  ; 50 fF
xload_in i_n 0 cap_cmim w=5.77u l=5.77u
xload_qp q_p 0 cap_cmim w=5.77u l=5.77u
xload_qn q_n 0 cap_cmim w=5.77u l=5.77u
xdet_cm i_p i_n q_p q_n cm_p cm_n vdd 0 iq_detector

* DETECTOR OUTPUT
* The detector's output resistance and last capacitor, so kickback lands as it would. The
* sources move to the copy's common mode before the first trial.
vsrc_p src_p 0 {vdd / 2}
vsrc_n src_n 0 {vdd / 2}
xrsrc_p src_p in_p 0 rppd w=1u l=30u               ; 7.8 kOhm
xrsrc_n src_n in_n 0 rppd w=1u l=30u
xcsrc_p in_p 0 cap_cmim w=12.9u l=12.9u            ; 0.25 pF
xcsrc_n in_n 0 cap_cmim w=12.9u l=12.9u

* STROBE
vstrobe strobe_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rstrobe strobe_src clk 50

* DEVICE UNDER TEST
xdut in_p in_n clk vdd comp vdd 0 strongarm
ccomp comp 0 3f   ; one logic input

* BISECTION
* Each trial starts from the reset operating point and reads comp at 7.5 ns, after one strobe and
* once the latch is back in reset. The sources are altered in place, which keeps this sample's
* mismatch.
.control
tran 10p 30n 0 10p
.include common_mode.inc
set common_mode = $&common_mode_v
destroy all
alterparam swing = 0
alterparam en_at = 1
reset
let vcm = $common_mode
let lo = -5m
let hi = 5m
let trial = 0
while trial < 11
  let mid = (lo + hi) / 2
  let vp = vcm + mid / 2
  let vn = vcm - mid / 2
  alter vsrc_p dc = $&vp
  alter vsrc_n dc = $&vn
  tran 20p 7.5n
  let last = length(time) - 1
  let high = v(comp)[$&last] gt v(vdd)[$&last] / 2
  set comp_high = $&high
  destroy all
  if $comp_high
    let hi = mid
  else
    let lo = mid
  end
  let trial = trial + 1
end
let offset_mv = 1000 * (lo + hi) / 2
print offset_mv
.endc

.end
