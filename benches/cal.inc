* The model's block benches. Before this file the deck sets .param tune_v, and in a .control block
* of its own the list cal_levels: the tuning voltages at which the tanks and the core are read, one
* model each. The detector and the comparator are read once.
.param held_code=0
.include cal_rig.inc

* DETECTOR DRIVE
* Sines on the output pins behind 240 Ohm, connected for the detector's run alone. Amplitude,
* frequency and the lag of Q behind I in degrees are node voltages, so alter sets them. The
* amplitude rises from zero over 0.5 ns, so the detector's coupling capacitors start without the
* charge of a half swing, which would take its 10 ns input networks tens of ns to lose.
v_amp amp_level 0 1.15
v_freq freq_level 0 5e9
v_lag lag_level 0 pwl(0 90 5.5n 90 5.7n 92)
bs_ip src_ip 0 v = 0.8 + v(amp_level) / 2 * min(time / 0.5n, 1) * sin(2 * pi * v(freq_level) * time)
bs_in src_in 0 v = 0.8 - v(amp_level) / 2 * min(time / 0.5n, 1) * sin(2 * pi * v(freq_level) * time)
bs_qp src_qp 0 v = 0.8 + v(amp_level) / 2 * min(time / 0.5n, 1) * sin(2 * pi * v(freq_level) * time - v(lag_level) * pi / 180)
bs_qn src_qn 0 v = 0.8 - v(amp_level) / 2 * min(time / 0.5n, 1) * sin(2 * pi * v(freq_level) * time - v(lag_level) * pi / 180)
rs_ip src_ip out_ip 1e12
rs_in src_in out_in 1e12
rs_qp src_qp out_qp 1e12
rs_qn src_qn out_qn 1e12

* COMPARATOR INPUTS
* Held through 10 Ohm for the comparator's trials alone
v_force_p force_p 0 0.6
v_force_n force_n 0 0.6
r_force_p force_p xdut.det_p 1e12
r_force_n force_n xdut.det_n 1e12

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
+ v(xdut.det_p) v(xdut.det_n) v(comp) v(vdd)
set wr_vecnames
set wr_singlescale

* SEED CHECK
* One device's threshold shift, so benches at the same seed can be compared
op
let supply = v(vdd)
set vhi = "$&supply"
let seed_check_mv = @n.xdut.xdetector.xa1n.nsg13_lv_nmos[delvto]*1e3
echo "cal_seed_check_mv $&seed_check_mv"
destroy all
let vhi = $vhi

* Bench detune for the coupling ratio, about six code steps of d
let c_bench = 2e-15

* ONE MODEL A TUNING VOLTAGE
* Each level's files and lines carry its index in cal_levels, from 1.
set index = 0
foreach level $cal_levels
  let index = $index + 1
  set index = "$&index"
  echo "cal_level $index $level"
  alter v_tune dc = $level
  * the bias source on, the kick on and the pins free, as the netlist has them
  alter r_bias = 1meg
  alter r_bias_off = 1e12
  alter @i_kick[pulse] = [ 0 3m 50p 5p 5p 15p 1 ]
  alter rs_ip = 1e12
  alter rs_in = 1e12
  alter rs_qp = 1e12
  alter rs_qn = 1e12

  * TANK RESONANCES
  * The bias current at 1 uA, so the cores have no gain and the tanks do not couple, and each tank
  * read from its own probe. With en low instead, the emitter and tail nodes float and sit wherever a
  * seed's leakage leaves them, which moved tank I by up to 19 MHz when one code bit changed. States
  * 0 to 63 are codes, 107 is code 7 with round high (the bank's mixed row), 200 and 300 are code 32
  * with the bench detune on tank I and on tank Q.
  alter i_bias dc = 1u
  foreach state 0 8 16 32 107 200 300
    let code = $state
    let round_level = 0
    let c_i = 1e-20
    let c_q = 1e-20
    if code = 107
      let code = 7
      let round_level = vhi
    end
    if code = 200
      let code = 32
      let c_i = c_bench
    end
    if code = 300
      let code = 32
      let c_q = c_bench
    end
    let level5 = vhi * floor(code / 32)
    let level4 = vhi * (floor(code / 16) - 2 * floor(code / 32))
    let level3 = vhi * (floor(code / 8) - 2 * floor(code / 16))
    let level2 = vhi * (floor(code / 4) - 2 * floor(code / 8))
    let level1 = vhi * (floor(code / 2) - 2 * floor(code / 4))
    let level0 = vhi * (code - 2 * floor(code / 2))
    alter v_code5 dc = $&level5
    alter v_code4 dc = $&level4
    alter v_code3 dc = $&level3
    alter v_code2 dc = $&level2
    alter v_code1 dc = $&level1
    alter v_code0 dc = $&level0
    alter v_round dc = $&round_level
    alter c_detune_i = $&c_i
    alter c_detune_q = $&c_q

    alter i_probe_i acmag = 1
    alter i_probe_q acmag = 0
    ac lin 61 4g 7g
    let y = 1/(v(tank_ip) - v(tank_in))
    let y_im = imag(y)
    meas ac f_i when y_im=0 cross=1
    set f_i_text = "$&f_i"
    destroy all

    alter i_probe_i acmag = 0
    alter i_probe_q acmag = 1
    ac lin 61 4g 7g
    let y = 1/(v(tank_qp) - v(tank_qn))
    let y_im = imag(y)
    meas ac f_q when y_im=0 cross=1
    echo "cal_tank $index $state $f_i_text $&f_q"
    destroy all
  end
  alter i_probe_q acmag = 0

  * CORE AT CODE 32
  * The whole circuit from its operating point at full bias, kicked hard, once with the bench detune
  * on tank I and once on tank Q
  alter i_bias dc = 100u
  alter v_code5 dc = $&vhi
  alter v_code4 dc = 0
  alter v_code3 dc = 0
  alter v_code2 dc = 0
  alter v_code1 dc = 0
  alter v_code0 dc = 0
  alter v_round dc = 0
  alter c_detune_i = $&c_bench
  alter c_detune_q = 1e-20
  tran 2p 4.5n 0 3p
  wrdata cal_core_i_{$index}.txt v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
  let pins = v(out_ip) - v(out_in)
  let tank = v(tank_ip) - v(tank_in)
  meas tran pins_pp pp pins from=3n to=4.5n
  meas tran t_first when tank=0 rise=1 td=3n
  meas tran t_last when tank=0 rise=6 td=3n
  let amp_drive = 1.15 * pins_pp / 2 / 0.45
  let freq_drive = 5 / (t_last - t_first)
  set amp_drive = "$&amp_drive"
  set freq_drive = "$&freq_drive"
  echo "cal_core_hz $index $freq_drive"
  if $index = 1
    set det_amp = $amp_drive
    set det_freq = $freq_drive
  end
  destroy all

  alter c_detune_i = 1e-20
  alter c_detune_q = $&c_bench
  tran 2p 4.5n 0 3p
  wrdata cal_core_q_{$index}.txt v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
  destroy all
  alter c_detune_q = 1e-20
end

* DETECTOR
* Core and buffers off, the pins driven at the swing and frequency of the first level's core
* (1.15 V behind 240 Ohm gave 0.45 V), with Q lagging by 90 degrees, then by 92 from 5.5 ns. The
* detector is read once for all levels: read at each of three levels (vtune 0.6 V and both band
* edges) in 40 seeds at each corner (cal runs on the tree of 4325548), its offset moved by
* 0.11 mV at most and its gain by under 6 %. The kick is taken away here and in the comparator's
* trials, since a ringing tank held those to short steps.
alter i_bias dc = 0
alter r_bias = 1e12
alter r_bias_off = 1meg
alter @i_kick[pulse] = [ 0 0 50p 5p 5p 15p 1 ]
alter v_amp dc = $det_amp
alter v_freq dc = $det_freq
alter rs_ip = 240
alter rs_in = 240
alter rs_qp = 240
alter rs_qn = 240
tran 5p 11n
wrdata cal_detector.txt v(xdut.det_p) v(xdut.det_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)
destroy all

* COMPARATOR
* Bisection on det_p - det_n around the detector's resting level, as in the comparator bench. The
* preamplifiers take about 10 ns to follow a step, so each trial starts from its own operating
* point, strobes at 0.1 ns for 4.95 ns and reads comp at 5.3 ns, once the latch is back in reset
* and the SR latch holds the decision. comp is high while the difference is below the trip level.
* Core and buffers still off from the detector's run, the pins free.
alter rs_ip = 1e12
alter rs_in = 1e12
alter rs_qp = 1e12
alter rs_qn = 1e12
op
let rest = (v(xdut.det_p) + v(xdut.det_n)) / 2
set rest = "$&rest"
destroy all
let rest = $rest
alter @v_strobe[pulse] = [ 0 $vhi 0.1n 50p 50p 4.95n 100n ]
alter r_force_p = 10
alter r_force_n = 10
let lo = -2.5m
let hi = 2.5m
let trial = 0
while trial < 4
  let mid = (lo + hi) / 2
  let level_p = rest + mid / 2
  let level_n = rest - mid / 2
  alter v_force_p dc = $&level_p
  alter v_force_n dc = $&level_n
  tran 100p 5.3n
  let last = length(time) - 1
  let high = v(comp)[$&last] gt v(vdd)[$&last] / 2
  set comp_high = $&high
  destroy all
  if $comp_high
    let lo = mid
  else
    let hi = mid
  end
  let trial = trial + 1
end
let trip_mv = 1000 * (lo + hi) / 2
echo "cal_trip_mv $&trip_mv"
.endc
