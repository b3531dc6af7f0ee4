Kokvane phase noise at 1 MHz, Leeson estimate
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=1 t_en=1n t_strobe=1 en_dc=0
* The step is capped at 3 ps because a free step can end in a failed HBT solution at tstop.
.tran 2p 20n 0 3p

* PROBE
* .noise needs an input source; it carries no current in the transient
i_probe tank_ip tank_in dc 0 ac 1
* ngspice gives no access to the temperature from .control, so a resistor with a
* temperature coefficient of 1%/K reads it out
v_thermometer thermometer 0 1
r_thermometer thermometer 0 1k tc1=0.01

.control
* Amplitude and frequency from a short transient, then the noise factor F from .noise at
* the bias point: every contribution over that of the coils' own loss. ngspice has no
* periodic noise, so this is an estimate with the coil's Q of 12 and no flicker corner.
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn) i(v_thermometer)
run
let sequence_from = 12n
.include sequence.inc
meas tran t_last when vi=0 rise=31 td=12n
meas tran amplitude_pp pp vi from=12n to=20n
let f0 = 30/(t_last - t_first)
let amplitude = amplitude_pp/2
meas tran thermometer_a find i(v_thermometer) at=10n
let celsius = 27 + (1/(-thermometer_a*1k) - 1)/0.01

alterparam en_dc = 1
reset
noise v(tank_ip,tank_in) i_probe lin 1 $&f0 $&f0 1
let f0 = tran1.f0
let amplitude = tran1.amplitude
let celsius = tran1.celsius
let s_total = onoise_spectrum^2
let s_coil_i = noise1.onoise_r.xcoil_i.r_p^2 + noise1.onoise_r.xcoil_i.r_n^2
let s_coil_q = noise1.onoise_r.xcoil_q.r_p^2 + noise1.onoise_r.xcoil_q.r_n^2
let s_coils = s_coil_i + s_coil_q
let noise_factor = s_total/s_coils

let q_tank = 12
let r_tank = q_tank*2*3.14159265*f0*2e-9
let power = amplitude^2/(2*r_tank)
let kt = 1.380649e-23*(celsius + 273.15)
let pn_1mhz_dbc = 10*log10(2*noise_factor*kt/power*(f0/(2*q_tank*1e6))^2)
let f0_ghz = f0*1e-9
print f0_ghz amplitude noise_factor pn_1mhz_dbc
.endc
.end
