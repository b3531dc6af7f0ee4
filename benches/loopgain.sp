Kokvane small-signal loop gain of the oscillating stack over vtune and the trim bank
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

.param vtune_v=0.6 code=32 round_on=0 kick=0 t_en=0 t_strobe=1 en_dc=1

* PROBE
* differential test current into tank I
i_probe tank_in tank_ip dc 0 ac 1

.control
* With the tails running, the stack's negative conductance cancels part of the tank's
* conductance G. The loop gain at resonance is that part over G, so 1 - g_on/g_off.
set gm_values = ( )
foreach level 0.1 0.6 1.1
  foreach setting 0 32 63
    alterparam vtune_v = $level
    alterparam code = $setting
    alterparam en_dc = 1
    reset
    ac lin 401 3.5g 6.5g
    .include loopgain_read.inc
    set g_on = $&g_zero

    alterparam en_dc = 0
    reset
    ac lin 401 3.5g 6.5g
    .include loopgain_read.inc
    let g_on_kept = $g_on
    let gm_point = 1 - g_on_kept/g_zero
    let r_tank_ohm = 1/g_zero
    let f_ghz = f_zero*1e-9
    echo "point vtune $level V code $setting: gm_r $&gm_point, tank $&r_tank_ohm Ohm at $&f_ghz GHz"
    set gm_values = ( $gm_values $&gm_point )
    destroy all
  end
end

* EXTREMES
.include loopgain_pick.inc
.endc
.end
