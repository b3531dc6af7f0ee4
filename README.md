# Kokvane

Kokvane is a self-calibrating 5 GHz quadrature clock source in IHP SG13G2, made as analog IP for
a chiplet link receiver. A series-coupled QVCO of npn13G2 pairs with sg13_lv NMOS coupling
devices makes I and Q, two CML buffers drive the link's clock buffers, and a passive I x Q mixer,
a StrongARM comparator and a 6-bit successive-approximation search trim the I/Q phase error at
start-up. The trim detunes the two tanks against each other through binary banks driven in
opposite senses.

```
 vddo 1.5 V                                   vdd 1.2 V
 +------------------------------------+     +-----------+
 | qvco_core                          |====>| cml_buf I |====> out_ip/out_in ---> link clock buffer
 |   core I  npn pair, lv NMOS coupl. |     +-----------+            |
 |   core Q  npn pair, lv NMOS coupl. |     +-----------+            |      +-------------+
 |   tail mirrors, hv MOS varactors   |====>| cml_buf Q |====> out_qp/out_qn ---> | iq_detector |
 |   trim bank I (code)               |     +-----------+            +----->| two mixers  |
 |   trim bank Q (inverted code)      |                                     | RC low-pass |
 +--^---------^---------^-------------+                                     +------+------+
    | tank    | code    | vtune, bias, en                                          | det_p, det_n
  coil_i, coil_q (lumped, outside the IP)                                          |
 +--------------------+   comp   +-------------+                                    |
 | sar_cal            |<---------| strongarm   |<-----------------------------------+
 | 6-bit search, done |--strobe->| SR latch    |        bias  100 uA in, one mirror leg a block
 +--------------------+          +-------------+
```

## Results

The figures below come from the CI run (`bash .ci/run`) of commit 0b01f5f on a clean clone with an
empty HOME (2,295 s), bench by bench; it ended SIGNOFF OPEN for kokvane and SIGNOFF PASS for
qvco_core. The commits after it change the documents, the planted fault's hunk offsets and the code
of the bank's layout script, which draws the same GDS (the extracted, merged netlist is the same
file). The band edges that the calibration rows use are from `make band` on commit 081798a
(benches/band_edges.toml). The QVCO core with both trim banks is simulated as extracted from its
drawn layout (capacitance only, with its parallel devices merged, plus an estimated 0.1 Ohm a tank
route); the buffers, detector, comparator, bias and coils are schematic. signoff labels every row
"on the schematic" for that reason. Each figure is the worst over the operating points its bench
runs: vtune 0.1, 0.6 and 1.1 V, and codes 0, 32 and 63 where the bank matters, the band's two edges
for the calibration rows, and the worst seed where a row has samples. The margin is the worst
corner's distance to the limit, negative where it is missed. Rows that miss are listed, with their
reasons, in `signoff/pending`.

| row | bench figure | limit | tt | slow | fast | source | margin | status |
|---|---|---|---|---|---|---|---|---|
| tuning_low | tune.f_vlo_ghz, settled | at most 4.8 GHz | 4.630 | 4.533 | 4.758 | extracted core | 0.042 GHz | met |
| tuning_high | tune.f_vhi_ghz, settled | at least 5.0 GHz | 5.133 | 5.005 | 5.274 | extracted core | 0.005 GHz | met |
| phase_error_calibrated | cal.err_after_deg, worst of 40 seeds and of both band edges | at most 1.5 deg | 1.077 | 1.302 | 0.901 | model, parameters from the extracted core | 0.198 deg | met (seed 15 the worst at each corner) |
| phase_error_model_code | codecheck.err_deg, worst of 5 seeds and of both band edges | at most 2.0 deg | 0.555 | | | extracted core | 1.45 deg | met |
| model_agreement | agree.slope_err_pct, worse band edge | at most 20 % | 17.16 | | | model against extracted core | 2.8 % | met (14.7 % at the 4.8 GHz edge) |
| output_swing | outputs.swing_min_mv | at least 300 mV | 392.2 | 420.1 | 388.5 | extracted core | 88 mV | met |
| iq_imbalance | outputs.imbalance_db | at most 0.5 dB | 0.259 | 0.461 | 0.204 | extracted core | 0.039 dB | met |
| vce_peak | outputs.vce_peak_v | at most 1.5 V | 1.256 | 1.277 | 1.216 | extracted core | 0.223 V | met |
| lv_stress | outputs.lv_vmax_v | at most 1.2 V | 1.136 | 1.119 | 1.148 | extracted core | 0.052 V | met |
| supply_ramp_stress | ramp.lv_vmax_v, supplies ramped in 20 and 25 ns with en low, and en rising 15 and 50 ns after both supplies are in range after a 20 ns ramp | at most 1.2 V | 1.186 | 1.183 | 1.191 | extracted core | 0.009 V | met (design notes, Supply ramp, and Start after the supply ramp) |
| supply_ramp_stress_cold_high | ramp.lv_vmax_v, the same runs at 0 C, 1.26 and 1.575 V | at most 1.2 V | | 1.197 (ss) | 1.192 (ff) | extracted core | 0.0027 V | met; 14 ns in place of 15 read 1.2005 V at ss (signoff sim on 8bbe658, core before the bank change) |
| supply_current | outputs.idd_ma | at most 14 mA at tt | 12.91 | (12.83) | (13.52) | extracted core | 1.09 mA | met |
| startup | startup.t90_ns | at most 15 ns at slow | | 7.92 | | extracted core | 7.1 ns | met |
| startup_loop_gain | loopgain.gm_r (lowest/3 or 5/highest) | 3 to 5 | 3.34 | 3.11 | 3.18 | extracted core | 0.11 | met |
| detector_gain | detector.gain_mv_deg | at least 5 mV/deg | 5.77 | 6.88 | 5.20 | schematic | 0.20 mV/deg | met |
| comparator_offset | comparator.offset_mv, sigma of 30 seeds | at most 1.0 mV | 0.474 | 0.472 | 0.503 | schematic | 0.50 mV | met |
| decision_typical | decision.right | 1 | 1 | | | extracted core | margin 11.8 mV | met |
| decision_corners | decision.right | 1 | 1 | 1 | 1 | extracted core | margin 6.2 mV at fast | met |
| logic_bench | logic.failures | 0 | 0 | | | model of the loop | 0 | met |
| logic_reset | reset.unknowns | 0 | 0 | | | RTL in Icarus | 0 | met |
| flow_setup_slack | flow.setup_slack_ns, slow and fast Liberty, 5% derate | at least 0 ns | 5.88 | | | routed logic | 5.88 ns | met |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.13 | | | routed logic | 0.13 ns | met |
| flow_violations | flow.violations | 0 | 0 | | | routed logic | 0 | met |
| code_step_max | codestep.step_max_deg | at most 0.5 deg | 0.293 | 0.376 | 0.198 | extracted core | 0.124 deg | met |
| code_step_min | codestep.step_min_deg | at least 0.2 deg | 0.244 | 0.307 | 0.159 | extracted core | -0.041 deg | missed at fast, pending |
| buffer_stability | stability.g_min_ms | at least 0.1 mS | 1.163 | 0.886 | 1.311 | schematic | 0.79 mS | met |
| buffer_crossing_shift | buffer.shift_deg, 10 seeds | at most 0.3 deg | 0.259 | | | schematic | 0.041 deg | met |
| crossing_shift | pretrim.unseen_abs_deg, 8 seeds | at most 0.3 deg | 0.516 | | | extracted core | -0.216 deg | missed, pending |
| detector_offset | cal.det_offset_mv, sigma of 10 seeds | at most 0.75 mV | 1.140 | | | schematic (core idle) | -0.39 mV | missed, pending |
| phase_noise (stretch) | noise.pn_1mhz_dbc, Leeson estimate | at most -108 dBc/Hz | -107.69 | -107.34 | -107.88 | extracted core | -0.66 dB | missed, gates nothing |
| calibration_time (stretch) | cal.t_cal_us, 40 seeds | at most 2 us | 0.76 | 0.76 | 1.52 | model of sar_cal | 0.48 us | met; 1.52 us where fast seed 25 restarts and ends with done low, pending |
| phase_error_before_trim (stretch) | cal.err_before_deg, 40 seeds, worse band edge | stated | 3.83 | 3.89 | 3.51 | model | | stated |
| phase_error_held_across_band (stretch) | cal.err_held_other_deg, 40 seeds | stated | 3.65 | 2.74 | 2.02 | model | | stated: a code found at one band edge, held at the other |
| phase_error_pretrim (stretch) | pretrim.out_err_abs_deg, 8 seeds | stated | 1.73 | | | extracted core | | stated |
| planted faults | faults | each caught | | | | | | 3 of 3 caught: strobe_not_reset fails logic_reset, assist_pair_oversized fails buffer_stability, diff_switch_off fails model_agreement; qvco_core's dropped_gate_via fails its lvs |

The drawn core alone (`signoff run signoff/qvco_core.toml` in the same CI run, SIGNOFF PASS): drc
clean, lvs matched, area 94,027 um2, and core_tune at code 32 and vtune 0.6 V, with the coil model,
read 5.189 GHz at tt, 5.076 at slow and 5.248 at fast (limit 4.6 to 5.4 GHz). In the same run the
search logic, routed by the stock flow, took 2,751 um2 of cells and 0.27 mW at the fast corner from
the flow's power report (0.23 mA at 1.2 V, with the flow's default switching activity), beside the
12.91 mA that the analog blocks drew at tt (5.47 mA from vddo and 7.44 mA from vdd at vtune 0.6 V
and code 32).

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the analog top kokvane |
| benches/ | ngspice testbenches, one for each row family of the sign-off limits |
| layout/ | the gdstk script that draws qvco_core with both trim banks from the kit's cells |
| rtl/ | sar_cal, the search logic |
| tb/ | the logic's self-checking testbench around a model of the loop, and its reset test |
| flow/ | the stock OpenROAD flow script and settings for sar_cal on ihp-sg13g2 |
| kokvane/ | Python: the error model and its calibration benches' driver, the phase extractor, the measures' readers, the flow's report reader, the sizing-table generator, the parallel-device merge of the extracted core and the datasheet's plots |
| sizing/ | gm/ID and HBT tables written by `make tables` |
| signoff/ | sign-off configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, the specification's corner crossings outside CI |
| datasheet/ | the configuration and make file of `make datasheet`, the benches that only the plots need |
| tests/ | pytest known-answer tests, their cases, and the planted faults |
| doc/ | design review, design notes, the datasheet, the layout's picture and the plots |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3 with NumPy, pytest, gdstk and matplotlib, KLayout's Python (`$PYTHON_EXE`)
for the kit's PCells, and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff run` judges every row of
the specification at the typical, slow and fast corners, and runs drc, lvs and extraction on the
drawn core. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Use

Run the whole circuit at typical, printing frequency, swings, phase error, current and one
search decision each way:

    make demo

Draw the core, extract it and merge its parallel devices for simulation, and redraw the layout's
picture:

    make layout
    make extracted
    make pictures

Run the logic's reset test in Icarus, and sar_cal through the stock flow (work folders in
build/flow):

    make reset
    make flow

Find the tuning voltages of the band's edges at tt, slow and fast, which the cal, codecheck and
agree benches read from benches/band_edges.toml (outside CI, about 25 minutes on three cores; run
it again after any change that moves the tuning):

    make band

Run each block's shortest bench at the specification's corner crossings, outside CI (results in
build/crossings/summary.txt):

    make crossings

Redraw the datasheet's plots in doc/ (tuning curve, phase error against code, start-up envelope,
histogram of the calibrated phase error). This runs the tune_curve bench at the three corners and
the startup_wave bench at slow (datasheet/datasheet.toml), and reads the agree and cal runs that
`make test` leaves in build/signoff/kokvane:

    make datasheet

Run the tests (pytest, then `signoff run` on each configuration, then the pending list):

    make test
