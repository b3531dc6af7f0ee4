* UNIT CELL
* One 1.15 um MIM, the smallest that passes the rules, over its own switch and pull-up. Every bit
* is built from whole cells, so the bits ratio exactly, and the bit node has a DC path in both
* states: the switch holds it at vss when on, and the pull-up holds it at vdd when off, which
* keeps the switch's drain junction reverse-biased under the swing.
.subckt trim_cell top code vdd vss
xc top bit cap_cmim w=1.15u l=1.15u
xs bit code vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; about 5 kOhm on, a Q near 4 with the MIM
xp bit code vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, so the off cell keeps most of its contrast
.ends trim_cell

.subckt trim_cell2 top code vdd vss
x1 top code vdd vss trim_cell
x2 top code vdd vss trim_cell
.ends trim_cell2

.subckt trim_cell4 top code vdd vss
x1 top code vdd vss trim_cell2
x2 top code vdd vss trim_cell2
.ends trim_cell4

.subckt trim_cell8 top code vdd vss
x1 top code vdd vss trim_cell4
x2 top code vdd vss trim_cell4
.ends trim_cell8

.subckt trim_cell16 top code vdd vss
x1 top code vdd vss trim_cell8
x2 top code vdd vss trim_cell8
.ends trim_cell16

.subckt trim_cell32 top code vdd vss
x1 top code vdd vss trim_cell16
x2 top code vdd vss trim_cell16
.ends trim_cell32

.subckt trim_bank tank_p tank_n code5 code4 code3 code2 code1 code0 round vdd vss

* POSITIVE SIDE
xu5_p tank_p code5 vdd vss trim_cell32
xu4_p tank_p code4 vdd vss trim_cell16
xu3_p tank_p code3 vdd vss trim_cell8
xu2_p tank_p code2 vdd vss trim_cell4
xu1_p tank_p code1 vdd vss trim_cell2
xu0_p tank_p code0 vdd vss trim_cell
xur_p tank_p round vdd vss trim_cell

* NEGATIVE SIDE
xu5_n tank_n code5 vdd vss trim_cell32
xu4_n tank_n code4 vdd vss trim_cell16
xu3_n tank_n code3 vdd vss trim_cell8
xu2_n tank_n code2 vdd vss trim_cell4
xu1_n tank_n code1 vdd vss trim_cell2
xu0_n tank_n code0 vdd vss trim_cell
xur_n tank_n round vdd vss trim_cell

* WIRE LOAD
c_wire_p tank_p vss 4f                        ; bank spine, estimate
c_wire_n tank_n vss 4f
.ends trim_bank
