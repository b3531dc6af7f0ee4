.subckt iq_detector i_p i_n q_p q_n det_p det_n vdd vss

* BIAS
* Replicas of the transmission gates in one string from vdd, so the gate biases follow the
* thresholds and every switch sits just below conduction at each corner. cm is the midpoint.
xrep_top vdd vgn vss rppd w=1u l=135u                     ; 35 kOhm, about 6 uA at typical
xrep_n vgn vgn cm cm sg13_lv_nmos w=14u l=0.18u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u   ; five switches wide, so 6 uA is a subthreshold density
xrep_p vgp vgp cm cm sg13_lv_pmos w=42u l=0.18u ng=6 as=10.08p ad=7.98p ps=58.72u pd=44.28u   ; three times the nmos, as in the gates
xrep_bot vgp vss vss rppd w=1u l=135u
xvgn_cap vgn vss cap_cmim w=26u l=26u                     ; 1 pF each
xcm_cap cm vss cap_cmim w=26u l=26u
xvgp_cap vgp vss cap_cmim w=26u l=26u

* INPUT COUPLING
* Each buffer output drives one mixer's gates and the other mixer's switched side.
xcc_an_p an_p i_p cap_cmim w=20u l=20u                    ; 600 fF on every mixer node, so the switches' gates take under a tenth of the swing
xcc_an_n an_n i_n cap_cmim w=20u l=20u
xcc_ap_p ap_p i_p cap_cmim w=20u l=20u
xcc_ap_n ap_n i_n cap_cmim w=20u l=20u
xcc_sa_p sa_p q_p cap_cmim w=20u l=20u
xcc_sa_n sa_n q_n cap_cmim w=20u l=20u
xcc_bn_p bn_p q_p cap_cmim w=20u l=20u
xcc_bn_n bn_n q_n cap_cmim w=20u l=20u
xcc_bp_p bp_p q_p cap_cmim w=20u l=20u
xcc_bp_n bp_n q_n cap_cmim w=20u l=20u
xcc_sb_p sb_p i_p cap_cmim w=20u l=20u
xcc_sb_n sb_n i_n cap_cmim w=20u l=20u
xrg_an_p an_p vgn vss rppd w=0.5u l=32.3u                ; 17 kOhm, 10 ns with the coupling capacitor
xrg_an_n an_n vgn vss rppd w=0.5u l=32.3u
xrg_ap_p ap_p vgp vss rppd w=0.5u l=32.3u
xrg_ap_n ap_n vgp vss rppd w=0.5u l=32.3u
xrg_bn_p bn_p vgn vss rppd w=0.5u l=32.3u
xrg_bn_n bn_n vgn vss rppd w=0.5u l=32.3u
xrg_bp_p bp_p vgp vss rppd w=0.5u l=32.3u
xrg_bp_n bp_n vgp vss rppd w=0.5u l=32.3u

* MIXER A
* Transmission gates, so the switched signal moves the nmos and pmos overdrives in opposite senses
* and drops out of the conductance. The pmos wells and the nmos isolated p-wells are tied to cm, so
* no terminal pair sees more than about 0.9 V.
xiso cm vdd vss isolbox l=30u w=24u   ; the eight nmos switches and the replica, n-ring on vdd
xa1n ma_n an_p sa_p cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; twice the area of 2u x 0.13u, for 1.2 mV of offset sigma instead of 1.7
xa1p ma_n ap_n sa_p cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; three times the nmos, equal conductance
xa2n ma_n an_n sa_n cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xa2p ma_n ap_p sa_n cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p
xa3n ma_p an_p sa_n cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xa3p ma_p ap_n sa_n cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p
xa4n ma_p an_n sa_p cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xa4p ma_p ap_p sa_p cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p

* MIXER B
xb1n mb_n bn_p sb_p cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as mixer A, so both load I and Q alike
xb1p mb_n bp_n sb_p cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p
xb2n mb_n bn_n sb_n cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xb2p mb_n bp_p sb_n cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p
xb3n mb_p bn_p sb_n cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xb3p mb_p bp_n sb_n cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p
xb4n mb_p bn_n sb_p cm sg13_lv_nmos w=2.8u l=0.18u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u   ; as xa1n
xb4p mb_p bp_p sb_p cm sg13_lv_pmos w=8.4u l=0.18u ng=2 as=2.856p ad=1.596p ps=18.16u pd=9.16u   ; as xa1p

* LOW-PASS
* The comparator input adds about 0.55 pF a side at det, so the slower pole sits near 6 ns and the
* other below 1 ns.
xr1a_p ma_p n1_p vss rppd w=1u l=23.1u                   ; 6 kOhm from each mixer, far above the 160 Ohm of the coupling at 5 GHz
xr1b_p mb_p n1_p vss rppd w=1u l=23.1u
xr1a_n ma_n n1_n vss rppd w=1u l=23.1u
xr1b_n mb_n n1_n vss rppd w=1u l=23.1u
xc1_p n1_p vss cap_cmim w=18.3u l=18.3u                  ; 0.5 pF
xc1_n n1_n vss cap_cmim w=18.3u l=18.3u
xr2_p n1_p det_p vss rppd w=1u l=15.4u                   ; 4 kOhm
xr2_n n1_n det_n vss rppd w=1u l=15.4u
xc2_p det_p vss cap_cmim w=12.9u l=12.9u                 ; 0.25 pF
xc2_n det_n vss cap_cmim w=12.9u l=12.9u

* OUTPUT COMMON MODE
xrcm_p det_p cm vss rhigh w=0.5u l=93u                   ; 300 kOhm, costs 3 % of the gain
xrcm_n det_n cm vss rhigh w=0.5u l=93u

* WIRE LOADS
c_an_p an_p vss 2f     ; estimate, gate strap of two switches
c_an_n an_n vss 2f
c_ap_p ap_p vss 2f
c_ap_n ap_n vss 2f
c_bn_p bn_p vss 2f
c_bn_n bn_n vss 2f
c_bp_p bp_p vss 2f
c_bp_n bp_n vss 2f
c_sa_p sa_p vss 2f     ; estimate, switched side
c_sa_n sa_n vss 2f
c_sb_p sb_p vss 2f
c_sb_n sb_n vss 2f
c_ma_p ma_p vss 2f     ; estimate, mixer output to first resistor
c_ma_n ma_n vss 2f
c_mb_p mb_p vss 2f
c_mb_n mb_n vss 2f
c_det_p det_p vss 5f   ; estimate, route to the comparator
c_det_n det_n vss 5f
.ends iq_detector
