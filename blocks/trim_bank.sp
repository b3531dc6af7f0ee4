* UNIT CAPACITORS
* Two minimum MIMs in series give about 1 fF, half what the rules allow in one plate.
* The middle node has no DC path, so every simulation runs with rshunt (signoff/kokvane.toml).
.subckt trim_unit top bottom
xc_top top mid cap_cmim w=1.14u l=1.14u      ; smallest MIM the rules allow
xc_bottom mid bottom cap_cmim w=1.14u l=1.14u
.ends trim_unit

.subckt trim_unit2 top bottom
x1 top bottom trim_unit
x2 top bottom trim_unit
.ends trim_unit2

.subckt trim_unit4 top bottom
x1 top bottom trim_unit2
x2 top bottom trim_unit2
.ends trim_unit4

.subckt trim_unit8 top bottom
x1 top bottom trim_unit4
x2 top bottom trim_unit4
.ends trim_unit8

.subckt trim_unit16 top bottom
x1 top bottom trim_unit8
x2 top bottom trim_unit8
.ends trim_unit16

.subckt trim_unit32 top bottom
x1 top bottom trim_unit16
x2 top bottom trim_unit16
.ends trim_unit32

.subckt trim_bank tank_p tank_n code5 code4 code3 code2 code1 code0 round vdd vss

* POSITIVE SIDE
xu5_p tank_p bit5_p trim_unit32
xu4_p tank_p bit4_p trim_unit16
xu3_p tank_p bit3_p trim_unit8
xu2_p tank_p bit2_p trim_unit4
xu1_p tank_p bit1_p trim_unit2
xu0_p tank_p bit0_p trim_unit
xur_p tank_p round_p trim_unit
* One 1 um finger per unit keeps Ron near 5 kOhm a unit, so the bank's loss
* stays under 6% of the tank's at full code while the off capacitance stays small.
xsw5_p bit5_p code5 vss vss sg13_hv_nmos w=32u l=0.45u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xsw4_p bit4_p code4 vss vss sg13_hv_nmos w=16u l=0.45u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xsw3_p bit3_p code3 vss vss sg13_hv_nmos w=8u l=0.45u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xsw2_p bit2_p code2 vss vss sg13_hv_nmos w=4u l=0.45u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xsw1_p bit1_p code1 vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsw0_p bit0_p code0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswr_p round_p round vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NEGATIVE SIDE
xu5_n tank_n bit5_n trim_unit32
xu4_n tank_n bit4_n trim_unit16
xu3_n tank_n bit3_n trim_unit8
xu2_n tank_n bit2_n trim_unit4
xu1_n tank_n bit1_n trim_unit2
xu0_n tank_n bit0_n trim_unit
xur_n tank_n round_n trim_unit
xsw5_n bit5_n code5 vss vss sg13_hv_nmos w=32u l=0.45u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xsw4_n bit4_n code4 vss vss sg13_hv_nmos w=16u l=0.45u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xsw3_n bit3_n code3 vss vss sg13_hv_nmos w=8u l=0.45u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xsw2_n bit2_n code2 vss vss sg13_hv_nmos w=4u l=0.45u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xsw1_n bit1_n code1 vss vss sg13_hv_nmos w=2u l=0.45u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xsw0_n bit0_n code0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswr_n round_n round vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOAD
c_wire_p tank_p vss 4f                        ; bank spine to tank, estimate
c_wire_n tank_n vss 4f
.ends trim_bank
