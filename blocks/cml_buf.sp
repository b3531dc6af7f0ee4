.subckt cml_buf in_p in_n out_p out_n ibias en vdd vss

* INPUT COUPLING
* The bottom plate (minus pin) faces the gate, so its substrate capacitance divides the gate swing
* by under 1% instead of loading the tank.
xcouple_p in_p gate_p cap_cmim w=20u l=20u   ; 0.6 pF, gate swing 93% of the tank's
xcouple_n in_n gate_n cap_cmim w=20u l=20u
xbias_p gate_p vbias vss rppd w=0.5u l=9.5u   ; 5 kOhm, settles the gate level in 3 ns
xbias_n gate_n vbias vss rppd w=0.5u l=9.5u

* GATE BIAS
* A diode at the pair's current density over a fixed drop sets the gates, so their level follows the
* threshold. It sits lowest at the fast corner, where the tank swings most, and leaves the tail its
* headroom at slow.
xbias_top vdd vbias vss rppd w=0.5u l=14.5u   ; 7.5 kOhm, about 55 uA
xbias_diode vbias vbias head vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 55 uA/um, the pair's density at balance
xbias_head head vss vss rppd w=0.5u l=3.6u    ; 2 kOhm, 0.06 V for the tail at slow and 0.15 V at fast
xvbias_cap vbias vss cap_cmim w=20u l=20u      ; holds vbias against 2 f0 ripple

* INPUT PAIR
xpair_p drain_n gate_p tail vss sg13_lv_nmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u   ; 19 um holds the tank load near 35 fF
xpair_n drain_p gate_n tail vss sg13_lv_nmos w=19u l=0.13u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u

* ASSIST PAIR
* At 0.4 V of tank swing the input pair steers only part of the tail at the slow corner. This pair
* shares the tail and takes its gates from the outputs through cap_cmim, so it adds positive
* feedback at 5 GHz and none at DC. It cancels about two thirds of the load conductance at slow
* and half at fast, and the net output conductance stays positive from 10 MHz to 30 GHz.
xfeed_p drain_p cross_p cap_cmim w=10u l=10u   ; 0.15 pF against about 15 fF of gate
xfeed_n drain_n cross_n cap_cmim w=10u l=10u
* The assist gates see the full output step when en falls. Their bias resistors are half the input
* ones so that step decays in 0.4 ns and the gates stay under 1.15 V.
xfbias_p cross_p vbias vss rppd w=0.5u l=4.75u   ; 2.5 kOhm
xfbias_n cross_n vbias vss rppd w=0.5u l=4.75u
xcross_p drain_n cross_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; a third of the tail at balance
xcross_n drain_p cross_n tail vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* LOADS
xload_p top drain_p vss rsil w=2u l=68u   ; 240 Ohm, 1 mA/um average
xload_n top drain_n vss rsil w=2u l=68u
xhead vdd top vss rsil w=8u l=13.5u        ; 13 Ohm, 50 mV off the high level

* TAIL MIRROR
* The reference device sits under a replica of one pair device at the pair's current density, so its
* drain matches the tail node and the ratio holds with the tail at the edge of saturation.
xtail tail ibias vss vss sg13_lv_nmos w=114u l=0.13u ng=19 as=23.16p ad=21.66p ps=131.6u pd=121.2u   ; ratio 19, 19 fingers of 6 um
xref tail_ref ibias vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; 0.125 mA, one finger of 6 um
xreplica ibias vbias tail_ref vss sg13_lv_nmos w=2.07u l=0.13u ng=1 as=0.704p ad=0.704p ps=4.82u pd=4.82u    ; 60 uA/um, the pairs' density at balance

* ENABLE
xinv_p en_b en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives one switch gate
xinv_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail_off ibias en_b vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; holds the tail off even against twice the 0.125 mA leg

* OFF-STATE BLEED
* With the tail off, the loads would pull every drain to vdd, 1.26 V at the fast corner. These legs
* pull the outputs down by 0.12 V while en is low and until the tail gate is up after en rises, so
* release follows the tail current rather than a fixed delay. They draw about 0.9 mA with en low at
* fast and nothing in operation.
xbleed_en bleed_on en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u       ; engages as en falls
xbleed_keep bleed_on vss vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; about 3 uA, loses to the sense
xsense_shield bleed_on vdd sense vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; keeps vdd off the thin-oxide sense
xsense sense ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; senses the tail gate
xbleed_p drain_p bleed_p vss rppd w=0.5u l=3u             ; 1.5 kOhm with the switch, 0.45 mA a side at fast
xbleed_n drain_n bleed_n vss rppd w=0.5u l=3u
xbleed_sw_p bleed_p bleed_on vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbleed_sw_n bleed_n bleed_on vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* OUTPUT COUPLING
* The pins are AC-coupled, so a DC offset of the pair, the assist pair or the loads never reaches
* them. A DC offset shifts the zero crossings that the link samples, and the AC-coupled detector
* cannot see it. The pins return to the drains' own common mode, which steps by about 0.35 V when
* en rises, so the common mode needs no recovery and the pins draw nothing from vbias, which sets
* the tail current. The drains' DC offset still reaches the pins as a step at enable, and it decays
* with the 4 ns time constant.
xout_p out_p drain_p cap_cmim w=26u l=26u   ; 1 pF against the pin's load and the detector's
xout_n out_n drain_n cap_cmim w=26u l=26u
xpin_p out_p drain_cm vss rppd w=0.5u l=7.6u     ; 4 kOhm, 4 ns, under 6% of the load
xpin_n out_n drain_cm vss rppd w=0.5u l=7.6u
xcm_p drain_p drain_cm vss rppd w=0.5u l=38u    ; 40 kOhm across the drains, under 2% of the load
xcm_n drain_n drain_cm vss rppd w=0.5u l=38u
xcm_cap drain_cm vss cap_cmim w=10u l=10u       ; 0.15 pF, 1.5 ns with 10 kOhm, filters the 2 f0 ripple

* WIRE LOADS
c_in_p in_p vss 2f         ; estimate, top plate and strap from the tank
c_in_n in_n vss 2f
c_gate_p gate_p vss 3f     ; estimate, bottom plate and gate strap
c_gate_n gate_n vss 3f
c_cross_p cross_p vss 2f
c_cross_n cross_n vss 2f
c_drain_p drain_p vss 15f    ; estimate, drain straps and the coupling capacitor's bottom plate
c_drain_n drain_n vss 15f
c_out_p out_p vss 3f         ; estimate, output route
c_out_n out_n vss 3f
c_tail tail vss 4f
c_top top vss 3f
c_ibias ibias vss 3f
.ends cml_buf
