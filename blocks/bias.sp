.subckt bias ibias en out_core_i out_core_q out_buf_i out_buf_q vdd vss

* ENABLE
xinv_p en_b en vdd vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; drives the steering switch and the rise node
xinv_n en_b en vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* STEERING
* While en is low the bench current goes to vss through this switch, so its source keeps a path
* and ibias rests near 50 mV instead of running to the source's compliance.
xsteer ibias en_b vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; 100 uA at 52 mV at slow

* GATE KICK
* The en edge lifts ibias by about 0.55 V through this capacitor, so the bench current has only
* the last 0.1 V to charge. At turn-off the steering switch absorbs the opposite step.
xkick ibias en cap_cmim w=14u l=14u   ; 0.3 pF against 0.35 pF on ibias

* INPUT MIRROR
* Every mirror device is a self-cascode, short and wide over long and narrow. The leg drains sit
* at the PMOS gate level, 0.27 V at slow and 0.60 V at fast, and the stacked pair holds the legs
* within 6% of 0.25 mA over that range where single devices spread by 22%.
xdiode_top ibias ibias diode_mid vss sg13_lv_nmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; 100 uA
xdiode_bot diode_mid ibias vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; in triode, 0.2 V across

* NMOS LEGS
xleg_top_core_i gate_core_i ibias mid_core_i vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; half a leg, 50 uA
xleg_bot_core_i mid_core_i ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg_top_core_q gate_core_q ibias mid_core_q vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg_bot_core_q mid_core_q ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg_top_buf_i gate_buf_i ibias mid_buf_i vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg_bot_buf_i mid_buf_i ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xleg_top_buf_q gate_buf_q ibias mid_buf_q vss sg13_lv_nmos w=5u l=0.25u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xleg_bot_buf_q mid_buf_q ibias vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* PMOS MIRRORS
* Thick-oxide devices, since each output is pulled to vss by its load while en is low.
xpdiode_core_i gate_core_i gate_core_i vdd vdd sg13_hv_pmos w=34u l=0.45u ng=2 as=9.01p ad=6.46p ps=52.05u pd=34.76u   ; 50 uA at the density that leaves the legs 0.27 V at slow
xpout_core_i out_core_i gate_core_i vdd vdd sg13_hv_pmos w=89.5u l=0.45u ng=5 as=19.69p ad=17.0p ps=109.6u pd=91.4u   ; ratio 2.63, 0.125 mA into the core
xpdiode_core_q gate_core_q gate_core_q vdd vdd sg13_hv_pmos w=34u l=0.45u ng=2 as=9.01p ad=6.46p ps=52.05u pd=34.76u
xpout_core_q out_core_q gate_core_q vdd vdd sg13_hv_pmos w=89.5u l=0.45u ng=5 as=19.69p ad=17.0p ps=109.6u pd=91.4u
xpdiode_buf_i gate_buf_i gate_buf_i vdd vdd sg13_hv_pmos w=34u l=0.45u ng=2 as=9.01p ad=6.46p ps=52.05u pd=34.76u
xpout_buf_i out_buf_i gate_buf_i vdd vdd sg13_hv_pmos w=89.5u l=0.45u ng=5 as=19.69p ad=17.0p ps=109.6u pd=91.4u
xpdiode_buf_q gate_buf_q gate_buf_q vdd vdd sg13_hv_pmos w=34u l=0.45u ng=2 as=9.01p ad=6.46p ps=52.05u pd=34.76u
xpout_buf_q out_buf_q gate_buf_q vdd vdd sg13_hv_pmos w=89.5u l=0.45u ng=5 as=19.69p ad=17.0p ps=109.6u pd=91.4u

* WIRE LOADS
c_ibias ibias vss 5f                ; estimate, pin strap
c_gate_core_i gate_core_i vss 5f
c_gate_core_q gate_core_q vss 5f
c_gate_buf_i gate_buf_i vss 5f
c_gate_buf_q gate_buf_q vss 5f
c_out_core_i out_core_i vss 20f     ; estimate, route to the core
c_out_core_q out_core_q vss 20f
c_out_buf_i out_buf_i vss 20f       ; estimate, route to the buffer
c_out_buf_q out_buf_q vss 20f
.ends bias
