.subckt strongarm in_p in_n clk en comp vdd vss

* BIAS
xref_res vdd nbias vss rppd w=1u l=320u                   ; about 9 uA at typical
xref nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same length as the tails, so the mirror ratio holds

* FIRST STAGE
* Its pair sets the offset, and the two static stages keep the latch's kickback off the detector.
xpre_p pre_n in_p tail_1 vss sg13_lv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   ; 120 um2 for 0.5 mV of Pelgrom offset
xpre_n pre_p in_n tail_1 vss sg13_lv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   ; weak inversion at 9 uA for a gm/id near 20
xtail_1 tail_1 nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; twice the reference, 18 uA
xtop_1 vdd top_1 vss rppd w=1u l=22u                      ; carries the whole tail, so pre_p and pre_n stay 0.1 V below vdd even when steered
xload_1p top_1 pre_p vss rppd w=1u l=174u                 ; 45 kOhm, 0.4 V drop and a gain near 8
xload_1n top_1 pre_n vss rppd w=1u l=174u

* SECOND STAGE
xamp_p amp_n pre_p tail_2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 16 um2, its offset is divided by the first gain
xamp_n amp_p pre_n tail_2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; matches xamp_p
xtail_2 tail_2 nbias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; same current as the first stage
xtop_2 vdd top_2 vss rppd w=1u l=33u                      ; 0.15 V, leaves room for the latch kick on amp_p and amp_n
xload_2p top_2 amp_p vss rppd w=1u l=174u                 ; gain near 7
xload_2n top_2 amp_n vss rppd w=1u l=174u
xcamp_p amp_p vss cap_cmim w=8.2u l=8.2u                  ; 100 fF, absorbs the kick when the latch tail recharges
xcamp_n amp_n vss cap_cmim w=8.2u l=8.2u

* LATCH SUPPLY
* The latch runs from six sevenths of vdd so that its thin-oxide devices stay below 1.2 V at the
* fast corner, with 50 mV left for clock feedthrough. Thick-oxide latch devices would not regenerate
* at the slow corner, where the two hv thresholds together exceed the 1.14 V supply.
xrail_top vdd vlat vss rppd w=1u l=20u                    ; one unit above, six below, 33 uA
xrail_bot1 vlat rail_1 vss rppd w=1u l=20u
xrail_bot2 rail_1 rail_2 vss rppd w=1u l=20u
xrail_bot3 rail_2 rail_3 vss rppd w=1u l=20u
xrail_bot4 rail_3 rail_4 vss rppd w=1u l=20u
xrail_bot5 rail_4 rail_5 vss rppd w=1u l=20u
xrail_bot6 rail_5 vss vss rppd w=1u l=20u
xrail_cap vlat vss cap_cmim w=26u l=26u                   ; 1 pF, holds a decision's charge to 20 mV

* CLOCK INTO THE LATCH SUPPLY
* A divider in the same ratio brings the strobe down to the latch supply. An inverter spanning both
* supplies would couple its edges through the gate overlap and drive the thin-oxide inverter past the
* rails.
xclk_top clk clk_div vss rppd w=1u l=55u                   ; 100 kOhm in all, 12 uA while the strobe is high
xclk_bot1 clk_div clk_1 vss rppd w=1u l=55u
xclk_bot2 clk_1 clk_2 vss rppd w=1u l=55u
xclk_bot3 clk_2 clk_3 vss rppd w=1u l=55u
xclk_bot4 clk_3 clk_4 vss rppd w=1u l=55u
xclk_bot5 clk_4 clk_5 vss rppd w=1u l=55u
xclk_bot6 clk_5 vss vss rppd w=1u l=55u
xclkb_n clk_b clk_div vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, drives one inverter
xclkb_p clk_b clk_div vlat vlat sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; twice the nmos for a centred threshold
xclkl_n clk_l clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives five gates
xclkl_p clk_l clk_b vlat vlat sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice the nmos for a centred threshold

* LATCH INPUT PAIR
xin_p x_p amp_p tail_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; small, so its channel charge barely kicks x past vlat
xin_n x_n amp_n tail_3 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches xin_p
xtail_3 tail_3 clk_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; pulls the tail below 50 mV within the decision

* CROSS-COUPLED LATCH
xlatn_p out_p out_n x_p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; longer than minimum for a lower threshold, offset divided by the preamplifier gain
xlatn_n out_n out_p x_n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches xlatn_p
xlatp_p out_p out_n vlat vlat sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice the nmos, the pmos threshold is higher
xlatp_n out_n out_p vlat vlat sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches xlatp_p

* RESET
xrst_p out_p clk_l vlat vlat sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, little clock feedthrough onto out
xrst_n out_n clk_l vlat vlat sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, little clock feedthrough onto out
xrsx_p x_p clk_l vlat vlat sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, little clock feedthrough onto x
xrsx_n x_n clk_l vlat vlat sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, little clock feedthrough onto x

* OUTPUT BUFFERS
* Equal loads on both latch outputs whatever the SR state, so the last decision leaves no hysteresis.
* These and the SR latch are thick oxide because they swing the full rail.
xbuf_pn set out_p vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, drives one SR input
xbuf_pp set out_p vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, stays off with vlat on its gate
xbuf_nn reset out_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, drives one SR input
xbuf_np reset out_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, stays off with vlat on its gate

* SR LATCH
* set rises when in_p is higher and drives comp high.
xsr_np1 comp_b set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, nor of set and comp
xsr_np2 comp_b comp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum
xsr_pp1 sr_p set vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; stack of two, twice the width
xsr_pp2 comp_b comp sr_p vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; stack of two, twice the width
* comp is also held low while en is low, so the search sees a clean low from power-up until the
* first strobe instead of the latch's metastable mid-rail point.
xsr_nn1 comp reset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, nor of reset, comp_b and en_b
xsr_nn2 comp comp_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum
xsr_nn3 comp en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum
xsr_pn3 sr_e en_b vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; stack of three, three times the width
xsr_pn1 sr_n reset sr_e vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; stack of three, three times the width
xsr_pn2 comp comp_b sr_n vdd sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; stack of three, three times the width

* CLEAR
xclr_p en_b en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum, drives two gates
xclr_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
c_pre_p pre_p vss 5f   ; estimate, load resistor to second pair
c_pre_n pre_n vss 5f
c_tail_1 tail_1 vss 4f
c_amp_p amp_p vss 5f   ; estimate, load resistor to latch pair
c_amp_n amp_n vss 5f
c_tail_2 tail_2 vss 2f
c_tail_3 tail_3 vss 1f
c_x_p x_p vss 2f
c_x_n x_n vss 2f
c_out_p out_p vss 3f   ; estimate, latch and buffer input
c_out_n out_n vss 3f
c_clk_div clk_div vss 2f
c_clk_b clk_b vss 1f
c_clk_l clk_l vss 4f   ; estimate, clock to five gates
c_set set vss 1f
c_reset reset vss 1f
c_comp comp vss 2f
c_comp_b comp_b vss 2f
c_en_b en_b vss 1f
.ends strongarm
