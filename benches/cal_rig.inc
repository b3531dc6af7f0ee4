* IP
* First, so a mismatch seed draws the same deviations for the top as in every other bench
xdut tank_ip tank_in tank_qp tank_qn vddo vdd 0 ibias en vtune code5 code4 code3 code2 code1 code0 round
+ strobe out_ip out_in out_qp out_qn comp kokvane

* SUPPLIES
v_vddo vddo 0 {vddo}
v_vdd vdd 0 {vdd}

* BIAS CURRENT
* 100 uA, 1 MOhm and 100 fF across the source. The detector's runs take the current away and let
* the pin go to vss through 1 MOhm, so the core and the buffers are off.
i_bias vdd ibias 100u
r_bias vdd ibias 1meg
c_bias vdd ibias 100f
r_bias_off ibias 0 1e12

* ENABLE, TUNING VOLTAGE, CODE AND ROUND
* Held levels, vtune from tune_v and the code from held_code, which the deck sets, and any of them
* set by alter between the runs.
v_en en_drive 0 {vdd}
r_en en_drive en 50
v_tune tune_drive 0 {tune_v}
r_tune tune_drive vtune 1k
.param bit5='floor(held_code/32)' bit4='floor(held_code/16)-2*floor(held_code/32)'
.param bit3='floor(held_code/8)-2*floor(held_code/16)' bit2='floor(held_code/4)-2*floor(held_code/8)'
.param bit1='floor(held_code/2)-2*floor(held_code/4)' bit0='held_code-2*floor(held_code/2)'
v_code5 code5_drive 0 {vdd*bit5}
v_code4 code4_drive 0 {vdd*bit4}
v_code3 code3_drive 0 {vdd*bit3}
v_code2 code2_drive 0 {vdd*bit2}
v_code1 code1_drive 0 {vdd*bit1}
v_code0 code0_drive 0 {vdd*bit0}
v_round round_drive 0 0
r_code5 code5_drive code5 1k
r_code4 code4_drive code4 1k
r_code3 code3_drive code3 1k
r_code2 code2_drive code2 1k
r_code1 code1_drive code1 1k
r_code0 code0_drive code0 1k
r_round round_drive round 1k

* STROBE
* one pulse at 0.4 ns in every transient; only the comparator's trials read it
v_strobe strobe_drive 0 pulse(0 {vdd} 0.4n 50p 50p 1n 100n)
r_strobe strobe_drive strobe 50
c_comp comp 0 5f                                 ; logic input on comp

.include coils.inc

* KICK
* 3 mA for 25 ps leaves about 0.15 V across tank I, so the core transients start near their
* final swing instead of from noise
i_kick tank_ip tank_in pulse(0 3m 50p 5p 5p 15p 1)

* TANK PROBES AND DETUNE
i_probe_i tank_in tank_ip dc 0 ac 0
i_probe_q tank_qn tank_qp dc 0 ac 0
c_detune_i tank_ip tank_in 1e-20
c_detune_q tank_qp tank_qn 1e-20

* OUTPUT LOADS
* link clock buffer input and its wire, 50 fF a pin
xload_ip out_ip 0 cap_cmim w=5.77u l=5.77u
xload_in out_in 0 cap_cmim w=5.77u l=5.77u
xload_qp out_qp 0 cap_cmim w=5.77u l=5.77u
xload_qn out_qn 0 cap_cmim w=5.77u l=5.77u
