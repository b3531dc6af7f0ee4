Loop gain of a parallel tank with a known negative resistance across it
* 500 Ohm of tank loss and -500/gain Ohm of active conductance give a loop gain of gain.
.param active=1e15
i_probe tank_in tank_ip dc 0 ac 1
l_tank tank_ip tank_in 2n
c_tank tank_ip tank_in 0.5p
r_tank tank_ip tank_in 500
r_active tank_ip tank_in {active}
v_ground tank_in 0 0

.control
set gm_values = ( )
foreach gain 3.3 4.0 4.8
  let active_ohm = -500/$gain
  alterparam active = $&active_ohm
  reset
  ac lin 401 3.5g 6.5g
  .include ../../benches/loopgain_read.inc
  set g_on = $&g_zero
  alterparam active = 1e15
  reset
  ac lin 401 3.5g 6.5g
  .include ../../benches/loopgain_read.inc
  let g_on_kept = $g_on
  let gm_point = 1 - g_on_kept/g_zero
  set gm_values = ( $gm_values $&gm_point )
end
.include ../../benches/loopgain_pick.inc
.endc
.end
