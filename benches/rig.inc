* IP
* First, so a mismatch seed draws the same deviations for the top in every bench
xdut tank_ip tank_in tank_qp tank_qn vddo vdd 0 ibias en vtune code5 code4 code3 code2 code1 code0 round
+ strobe out_ip out_in out_qp out_qn comp kokvane

* SUPPLIES
v_vddo vddo 0 {vddo}
v_vdd vdd 0 {vdd}

* BIAS CURRENT
* 100 uA into the ibias pin, 1 MOhm and 100 fF across the source
i_bias vdd ibias 100u
r_bias vdd ibias 1meg
c_bias vdd ibias 100f

* ENABLE
* en_dc=1 starts the bench enabled and keeps it so; en_dc=0 raises en at t_en.
v_en en_drive 0 dc {vdd*en_dc} pulse({vdd*en_dc} {vdd} {t_en} 50p 50p 1 2)
r_en en_drive en 50

* TUNING VOLTAGE
* 1 kOhm stands for the loop filter
v_tune tune_drive 0 {vtune_v}
r_tune tune_drive vtune 1k

* CODE AND ROUND
* held by the logic's output drivers, about 1 kOhm each
.param bit5='floor(code/32)' bit4='floor(code/16)-2*floor(code/32)' bit3='floor(code/8)-2*floor(code/16)'
.param bit2='floor(code/4)-2*floor(code/8)' bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
v_code5 code5_drive 0 {vdd*bit5}
v_code4 code4_drive 0 {vdd*bit4}
v_code3 code3_drive 0 {vdd*bit3}
v_code2 code2_drive 0 {vdd*bit2}
v_code1 code1_drive 0 {vdd*bit1}
v_code0 code0_drive 0 {vdd*bit0}
v_round round_drive 0 {vdd*round_on}
r_code5 code5_drive code5 1k
r_code4 code4_drive code4 1k
r_code3 code3_drive code3 1k
r_code2 code2_drive code2 1k
r_code1 code1_drive code1 1k
r_code0 code0_drive code0 1k
r_round round_drive round 1k

* STROBE
* one 10 ns pulse from the logic, 50 Ohm and 50 ps edges
v_strobe strobe_drive 0 pulse(0 {vdd} {t_strobe} 50p 50p 10n 1)
r_strobe strobe_drive strobe 50
c_comp comp 0 5f                                 ; logic input on comp

.include coils.inc

* KICK
* 1.5 uA for 20 ps into coil I leaves about 60 uV across the tank's 0.5 pF, below its
* kT/C noise of about 90 uV
i_kick tank_ip tank_in pulse(0 {1.5u*kick} {t_en+0.5n} 5p 5p 15p 1)

* OUTPUT LOADS
* link clock buffer input and its wire, 50 fF a pin
xload_ip out_ip 0 cap_cmim w=5.77u l=5.77u
xload_in out_in 0 cap_cmim w=5.77u l=5.77u
xload_qp out_qp 0 cap_cmim w=5.77u l=5.77u
xload_qn out_qn 0 cap_cmim w=5.77u l=5.77u

