* UNIT CAPACITORS
* One MIM a cell. A bit of N cells is one MIM with m=N on one bit node over one switch and one
* pull-up with m=N, which the kit's model multiplies exactly. The cells of a bit share one mismatch
* draw in simulation.
* An off cell keeps the series of its MIM and its bit node's wiring, so each bit's unit is sized
* against its own wiring in the drawn bank (layout/bank.py), so that every unit of the extracted
* core moves the tank by the same step. Bits 5 and 3 keep the smallest MIM that passes the rules,
* 1.15 um; the other bits' units are up to 14 % larger in area, so the schematic alone does not
* ratio exactly. The round unit is sized as bit 0.

.subckt trim_bank tank_p tank_n code5 code4 code3 code2 code1 code0 round vdd vss

* POSITIVE SIDE
xu5_p tank_p bit5_p cap_cmim w=1.15u l=1.15u m=32
xu4_p tank_p bit4_p cap_cmim w=1.165u l=1.165u m=16
xu3_p tank_p bit3_p cap_cmim w=1.15u l=1.15u m=8
xu2_p tank_p bit2_p cap_cmim w=1.225u l=1.225u m=4
xu1_p tank_p bit1_p cap_cmim w=1.205u l=1.205u m=2
xu0_p tank_p bit0_p cap_cmim w=1.175u l=1.175u
xur_p tank_p bitr_p cap_cmim w=1.175u l=1.175u
* Each cell's grounded switch is one 1 um finger, about 5 kOhm on. Each cell's pull-up holds the
* bit node at vdd while the switch is off, so the switch's drain junction stays reverse-biased
* under the swing and every node has a DC path. It is weak, so the off cell keeps most of its
* contrast.
xs5_p bit5_p code5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4_p bit4_p code4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_p bit3_p code3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_p bit2_p code2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_p bit1_p code1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_p bit0_p code0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr_p bitr_p round vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_p bit5_p code5 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4_p bit4_p code4 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3_p bit3_p code3 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2_p bit2_p code2 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1_p bit1_p code1 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp0_p bit0_p code0 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpr_p bitr_p round vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NEGATIVE SIDE
xu5_n tank_n bit5_n cap_cmim w=1.15u l=1.15u m=32
xu4_n tank_n bit4_n cap_cmim w=1.165u l=1.165u m=16
xu3_n tank_n bit3_n cap_cmim w=1.15u l=1.15u m=8
xu2_n tank_n bit2_n cap_cmim w=1.225u l=1.225u m=4
xu1_n tank_n bit1_n cap_cmim w=1.205u l=1.205u m=2
xu0_n tank_n bit0_n cap_cmim w=1.175u l=1.175u
xur_n tank_n bitr_n cap_cmim w=1.175u l=1.175u
xs5_n bit5_n code5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4_n bit4_n code4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_n bit3_n code3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_n bit2_n code2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_n bit1_n code1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_n bit0_n code0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr_n bitr_n round vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5_n bit5_n code5 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4_n bit4_n code4 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3_n bit3_n code3 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2_n bit2_n code2 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp1_n bit1_n code1 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp0_n bit0_n code0 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpr_n bitr_n round vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DIFFERENTIAL SWITCHES
* One finger between the two bottom plates carries the cell pair's differential current with a
* third of the loss of the two grounded switches alone. With every cell of one bank on and every
* cell of the other off, the tanks' losses then part by little, and so do their amplitudes.
xd5 bit5_p code5 bit5_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 bit4_p code4 bit4_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 bit3_p code3 bit3_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 bit2_p code2 bit2_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1 bit1_p code1 bit1_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0 bit0_p code0 bit0_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdr bitr_p round bitr_n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends trim_bank
