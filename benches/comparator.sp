StrongARM comparator offset by bisection at the detector's output common mode
.include ../blocks/iq_detector.sp
.include ../blocks/strongarm.sp

* SUPPLY
vsupply vdd 0 {vdd}

* DETECTOR COMMON MODE
* A copy of the detector at its operating point. Its inputs are AC-coupled, so the level that
* holds them sets nothing. The whole circuit's detector dips about 0.1 V below this point at
* enable and is back within about 10 mV of it by the decision bench's strobe at 60 ns (tt), and
* nearer still by the search's first strobe.
vdet_in det_in 0 {vdd / 2}
xdet_cm det_in det_in det_in det_in cm_p cm_n vdd 0 iq_detector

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
op
.include common_mode.inc
set common_mode = $&common_mode_v
destroy all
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
