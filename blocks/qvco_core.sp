.include trim_bank.sp

.subckt qvco_core tank_ip tank_in tank_qp tank_qn vtune code5 code4 code3 code2 code1 code0 round
+ ibias_i ibias_q vddo vdd vss

* CORE I
* Nx=4 keeps 1.25 mA a side near a seventh of peak-ft current (about 165 GHz at tt)
* and gives re near 7 Ohm against the 340 Ohm loaded tank.
xq1 tank_ip tank_in emit_ip vss npn13G2 Nx=4
xq2 tank_in tank_ip emit_in vss npn13G2 Nx=4
* Coupling devices sit in deep triode, about 20 Ohm at 1.25 mA, so the stack keeps gm R near 3.6.
* Their bulk is the tail node inside an isolated p-well, so gate to bulk stays under 1.2 V.
xm1 emit_ip gate_ip tail_i tail_i sg13_lv_nmos w=90u l=0.13u ng=30 as=18p ad=17.1p ps=108u pd=101.4u
xm2 emit_in gate_in tail_i tail_i sg13_lv_nmos w=90u l=0.13u ng=30 as=18p ad=17.1p ps=108u pd=101.4u
xiso_i tail_i vddo vss isolbox l=30u w=40u     ; both coupling devices of core I
* 20:2 mirror of the 0.25 mA leg gives 2.5 mA, Vdsat near 0.2 V for the 0.4 V left at slow
xtail_i tail_i ibias_i vss vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xref_i ibias_i ibias_i vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CORE Q
xq3 tank_qp tank_qn emit_qp vss npn13G2 Nx=4
xq4 tank_qn tank_qp emit_qn vss npn13G2 Nx=4
xm3 emit_qp gate_qp tail_q tail_q sg13_lv_nmos w=90u l=0.13u ng=30 as=18p ad=17.1p ps=108u pd=101.4u
xm4 emit_qn gate_qn tail_q tail_q sg13_lv_nmos w=90u l=0.13u ng=30 as=18p ad=17.1p ps=108u pd=101.4u
xiso_q tail_q vddo vss isolbox l=30u w=40u
xtail_q tail_q ibias_q vss vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xref_q ibias_q ibias_q vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* COUPLING
* Core I takes Q, core Q takes inverted I. The 384 fF MIM against about 50 fF of gate
* passes most of the tank swing, which gives about 0.4 degrees a code step.
xcc_ip tank_qp lag_ip cap_cmim w=16u l=16u
xcc_in tank_qn lag_in cap_cmim w=16u l=16u
xcc_qp tank_in lag_qp cap_cmim w=16u l=16u
xcc_qn tank_ip lag_qn cap_cmim w=16u l=16u
* Short series poly with the gate capacitance adds a few degrees of lag in the coupling path.
xrl_ip lag_ip gate_ip vss rppd w=2u l=0.5u
xrl_in lag_in gate_in vss rppd w=2u l=0.5u
xrl_qp lag_qp gate_qp vss rppd w=2u l=0.5u
xrl_qn lag_qn gate_qn vss rppd w=2u l=0.5u
* 10 kOhm bias feeds load the tank by less than 4%
xrb_ip gate_ip gate_bias vss rppd w=0.5u l=20u
xrb_in gate_in gate_bias vss rppd w=0.5u l=20u
xrb_qp gate_qp gate_bias vss rppd w=0.5u l=20u
xrb_qn gate_qn gate_bias vss rppd w=0.5u l=20u
xrg_top vddo gate_bias vss rppd w=0.5u l=2u
xcg gate_bias vss cap_cmim w=10u l=10u

* VARACTORS
* AC-coupled hv devices, source and drain on vtune, so the frequency rises with vtune.
* The gates sit at 1.25 V from the divider, which puts the C-V step inside 0.1 to 1.1 V.
xcv_ip tank_ip var_ip cap_cmim w=40u l=40u    ; 2.4 pF, four times the varactor's peak
xcv_in tank_in var_in cap_cmim w=40u l=40u
xcv_qp tank_qp var_qp cap_cmim w=40u l=40u
xcv_qn tank_qn var_qn cap_cmim w=40u l=40u
* 10 um fingers at L=1u: Q near 15 in inversion, the best of the lengths tried
xv_ip vtune var_ip vtune vss sg13_hv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u
xv_in vtune var_in vtune vss sg13_hv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u
xv_qp vtune var_qp vtune vss sg13_hv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u
xv_qn vtune var_qn vtune vss sg13_hv_nmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u
xrv_ip var_ip var_bias vss rppd w=0.5u l=40u
xrv_in var_in var_bias vss rppd w=0.5u l=40u
xrv_qp var_qp var_bias vss rppd w=0.5u l=40u
xrv_qn var_qn var_bias vss rppd w=0.5u l=40u
xrv_top vddo var_bias vss rppd w=0.5u l=20u
xrv_bottom var_bias vss vss rppd w=0.5u l=100u
xcvb var_bias vss cap_cmim w=10u l=10u

* FIXED TANK CAPACITANCE
xcf_i tank_ip tank_in cap_cmim w=14.3u l=14.3u  ; centres the tuning range at tt
xcf_q tank_qp tank_qn cap_cmim w=14.3u l=14.3u

* TRIM BANKS
* Bank I adds capacitance with the code, bank Q with its inverse. The round unit
* sits on bank Q alone, and bank I carries the same unit tied off.
xbank_i tank_ip tank_in code5 code4 code3 code2 code1 code0 vss vdd vss trim_bank
xbank_q tank_qp tank_qn code5_b code4_b code3_b code2_b code1_b code0_b round vdd vss trim_bank
xinv5 code5_b code5 vdd vss inverter_hv
xinv4 code4_b code4 vdd vss inverter_hv
xinv3 code3_b code3 vdd vss inverter_hv
xinv2 code2_b code2 vdd vss inverter_hv
xinv1 code1_b code1 vdd vss inverter_hv
xinv0 code0_b code0 vdd vss inverter_hv

* WIRE LOADS
c_tank_ip tank_ip vss 10f                    ; tank routes to the coil pins, estimate
c_tank_in tank_in vss 10f
c_tank_qp tank_qp vss 10f
c_tank_qn tank_qn vss 10f
c_emit_ip emit_ip vss 2f
c_emit_in emit_in vss 2f
c_emit_qp emit_qp vss 2f
c_emit_qn emit_qn vss 2f
c_gate_ip gate_ip vss 3f
c_gate_in gate_in vss 3f
c_gate_qp gate_qp vss 3f
c_gate_qn gate_qn vss 3f
c_tail_i tail_i vss 5f
c_tail_q tail_q vss 5f
.ends qvco_core

* Code inverter on vdd, hv because it spans the rail
.subckt inverter_hv out in vdd vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp out in vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends inverter_hv
