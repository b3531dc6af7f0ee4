.include trim_bank.sp

.subckt qvco_core tank_ip tank_in tank_qp tank_qn vtune code5 code4 code3 code2 code1 code0 round
+ ibias_i ibias_q vddo vdd vss

* CORE I
* Nx=4 keeps 1.4 mA a side near a seventh of peak-ft current and re near 7 Ohm
xq1 tank_ip base_ip emit_ip vss npn13G2 Nx=4
xq2 tank_in base_in emit_in vss npn13G2 Nx=4
* The coupling devices stay in triode. Their gate trough comes within about 0.1 V of threshold, so
* the other tank modulates their on-resistance strongly and the coupling ratio stays near one.
* Their bulk is the tail node inside an isolated p-well, so gate to bulk stays under 1.2 V.
* The isolbox (l=30u w=40u, ring on vddo) is drawn in the layout only, since lvs has no isolbox device.
xm1 emit_ip gate_ip tail_i tail_i sg13_lv_nmos w=75u l=0.13u ng=25 as=15.1p ad=14.3p ps=90.6u pd=84.5u
xm2 emit_in gate_in tail_i tail_i sg13_lv_nmos w=75u l=0.13u ng=25 as=15.1p ad=14.3p ps=90.6u pd=84.5u
xtail_i tail_i ibias_i vss vss sg13_lv_nmos w=112u l=0.5u ng=22 as=22.6p ad=21.3p ps=131.2u pd=120.3u   ; 2.8 mA, 22.4 times the 0.125 mA leg
xref_i ibias_i ibias_i vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* CORE Q
xq3 tank_qp base_qp emit_qp vss npn13G2 Nx=4
xq4 tank_qn base_qn emit_qn vss npn13G2 Nx=4
xm3 emit_qp gate_qp tail_q tail_q sg13_lv_nmos w=75u l=0.13u ng=25 as=15.1p ad=14.3p ps=90.6u pd=84.5u
xm4 emit_qn gate_qn tail_q tail_q sg13_lv_nmos w=75u l=0.13u ng=25 as=15.1p ad=14.3p ps=90.6u pd=84.5u
xtail_q tail_q ibias_q vss vss sg13_lv_nmos w=112u l=0.5u ng=22 as=22.6p ad=21.3p ps=131.2u pd=120.3u
xref_q ibias_q ibias_q vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* BASE COUPLING
* The bases take the other collector through a MIM and sit at 0.84 vddo, so the base-collector
* junctions stay below about 0.5 V forward at full swing. The coupling gates share the bias.
xcb_ip tank_in base_ip cap_cmim w=18u l=18u   ; 0.49 pF, passes 90% of the swing
xcb_in tank_ip base_in cap_cmim w=18u l=18u
xcb_qp tank_qn base_qp cap_cmim w=18u l=18u
xcb_qn tank_qp base_qn cap_cmim w=18u l=18u
xrbb_ip base_ip base_bias vss rppd w=0.5u l=20u   ; 10 kOhm, 20 mV of base current drop
xrbb_in base_in base_bias vss rppd w=0.5u l=20u
xrbb_qp base_qp base_bias vss rppd w=0.5u l=20u
xrbb_qn base_qn base_bias vss rppd w=0.5u l=20u
xrbase_top vddo base_bias vss rppd w=0.5u l=6u
xrbase_bottom base_bias vss vss rppd w=0.5u l=32u   ; 0.84 vddo
xcbase base_bias vss cap_cmim w=20u l=20u

* COUPLING
* Core I takes Q, core Q takes inverted I.
xcc_ip tank_qp lag_ip cap_cmim w=26u l=26u   ; 1 pF against about 120 fF of gate
xcc_in tank_qn lag_in cap_cmim w=26u l=26u
xcc_qp tank_in lag_qp cap_cmim w=26u l=26u
xcc_qn tank_ip lag_qn cap_cmim w=26u l=26u
* Short series poly with the gate capacitance adds a few degrees of lag in the coupling path.
xrl_ip lag_ip gate_ip vss rppd w=2u l=0.5u
xrl_in lag_in gate_in vss rppd w=2u l=0.5u
xrl_qp lag_qp gate_qp vss rppd w=2u l=0.5u
xrl_qn lag_qn gate_qn vss rppd w=2u l=0.5u
* 10 kOhm bias feeds, under 4% of the tank's loss
xrb_ip gate_ip base_bias vss rppd w=0.5u l=20u
xrb_in gate_in base_bias vss rppd w=0.5u l=20u
xrb_qp gate_qp base_bias vss rppd w=0.5u l=20u
xrb_qn gate_qn base_bias vss rppd w=0.5u l=20u

* VARACTORS
* Thin-oxide devices, AC-coupled, with source and drain on vtune, so the frequency rises with vtune.
* A 0.25 um channel keeps their Q far above the coil's, so the loop gain barely moves with vtune.
* The series MIM is about the varactor's peak, which halves the gate swing at the low end and keeps
* every terminal pair under 1.2 V with the gates biased at 0.61 vdd.
xcv_ip tank_ip var_ip cap_cmim w=30.15u l=30.15u    ; 1.36 pF, sized with cf so the settled band covers 4.8 to 5.0 GHz at every corner and crossing
xcv_in tank_in var_in cap_cmim w=30.15u l=30.15u
xcv_qp tank_qp var_qp cap_cmim w=30.15u l=30.15u
xcv_qn tank_qn var_qn cap_cmim w=30.15u l=30.15u
xv_ip vtune var_ip vtune vss sg13_lv_nmos w=480u l=0.25u ng=120 as=70p ad=70p ps=520u pd=520u   ; 4 um fingers, 1.5 pF inverted, 0.45 pF depleted
xv_in vtune var_in vtune vss sg13_lv_nmos w=480u l=0.25u ng=120 as=70p ad=70p ps=520u pd=520u
xv_qp vtune var_qp vtune vss sg13_lv_nmos w=480u l=0.25u ng=120 as=70p ad=70p ps=520u pd=520u
xv_qn vtune var_qn vtune vss sg13_lv_nmos w=480u l=0.25u ng=120 as=70p ad=70p ps=520u pd=520u
xrv_ip var_ip var_bias vss rppd w=0.5u l=40u   ; 20 kOhm, under 1% of the tank's loss
xrv_in var_in var_bias vss rppd w=0.5u l=40u
xrv_qp var_qp var_bias vss rppd w=0.5u l=40u
xrv_qn var_qn var_bias vss rppd w=0.5u l=40u
xrv_top vdd var_bias vss rppd w=0.5u l=30u
xrv_bottom var_bias vss vss rppd w=0.5u l=47u   ; 0.61 vdd
xcvb var_bias vss cap_cmim w=10u l=10u

* TANK DAMPING
* A fixed shunt lowers the loaded Q. The quadrature error per code step grows with the loaded
* Q, and a fixed loss keeps the loop gain flat over vtune where a varactor's loss would not.
xrq_i tank_ip tank_in vss rppd w=2u l=15.2u   ; 2.0 kOhm
xrq_q tank_qp tank_qn vss rppd w=2u l=15.2u

* FIXED TANK CAPACITANCE
xcf_i tank_ip tank_in cap_cmim w=9.03u l=9.03u  ; centres the extracted, settled tuning range over the corners and crossings
xcf_q tank_qp tank_qn cap_cmim w=9.03u l=9.03u

* TRIM BANKS
* Bank I adds capacitance with the code, bank Q with its inverse. The round unit
* sits on bank Q alone, and bank I carries the same unit tied off. The banks hang on the varactor
* side of the series MIMs, which passes about 0.7 of the swing at vtune 0.6 V, so a unit's share of
* the tank is about half its own capacitance and the step lands near a third of a degree.
xbank_i var_ip var_in code5 code4 code3 code2 code1 code0 vss vdd vss trim_bank
xbank_q var_qp var_qn code5_b code4_b code3_b code2_b code1_b code0_b round vdd vss trim_bank
xinv5 code5_b code5 vdd vss inverter_hv
xinv4 code4_b code4 vdd vss inverter_hv
xinv3 code3_b code3 vdd vss inverter_hv
xinv2 code2_b code2 vdd vss inverter_hv
xinv1 code1_b code1 vdd vss inverter_hv
xinv0 code0_b code0 vdd vss inverter_hv

.ends qvco_core

* Code inverter on vdd, hv because it spans the rail
.subckt inverter_hv out in vdd vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp out in vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends inverter_hv
