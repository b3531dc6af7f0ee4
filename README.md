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

Every figure below is from the schematic (the core's layout is not yet extracted), simulated by
ngspice in one `signoff run signoff/kokvane.toml` of the tree at commit 914a854, bench by bench. The
CI run of the final commit gave the same figures.
Each is the worst over the operating points its bench runs: vtune 0.1, 0.6 and 1.1 V, and codes
0, 32 and 63 where the bank matters. Rows that miss are listed, with their reasons, in
`signoff/pending`.

| row | bench figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tuning_low | tune.f_vlo_ghz | at most 4.8 GHz | 4.59 | 4.51 | 4.71 | met on schematic |
| tuning_high | tune.f_vhi_ghz | at least 5.0 GHz | 5.26 | 5.14 | 5.41 | met on schematic |
| output_swing | outputs.swing_min_mv | at least 300 mV | 500 | 493 | 456 | met on schematic |
| iq_imbalance | outputs.imbalance_db | at most 0.5 dB | 0.58 | 0.76 | 0.33 | missed at codes 0 and 63, pending |
| vce_peak | outputs.vce_peak_v | at most 1.5 V | 1.31 | 1.32 | 1.24 | met on schematic |
| lv_stress | outputs.lv_vmax_v | at most 1.2 V | 1.11 | 1.11 | 1.14 | met on schematic |
| supply_current | outputs.idd_ma | at most 14 mA at tt | 14.51 | | | missed, pending (not settled, see pending) |
| startup | startup.t90_ns | at most 15 ns at slow | | 9.01 | | met on schematic |
| startup_loop_gain | loopgain.gm_r | 3 to 5 | 3.20 | 2.965 | 3.04 | missed at slow, pending |
| detector_gain | detector.gain_mv_deg | at least 5 mV/deg | 6.01 | 7.04 | 5.41 | met on schematic |
| comparator_offset | comparator.offset_mv, sigma of 30 seeds | at most 1.0 mV | 0.47 | 0.47 | 0.50 | met on schematic |
| decision_typical, decision_corners | decision.right | 1 | 1 | 1 | 1 | met on schematic |
| logic_bench | logic.failures | 0 | 0 | | | met |
| code_step_max | codestep.step_max_deg | at most 0.5 deg | 0.350 | 0.382 | 0.200 | met on schematic |
| code_step_min | codestep.step_min_deg | at least 0.2 deg | 0.347 | 0.378 | 0.198 | missed at fast, pending |
| buffer_stability | stability.g_min_ms | at least 0.1 mS | | 0.75 (lowest corner) | | met on schematic |
| buffer_crossing_shift | buffer.shift_deg, 10 seeds | at most 0.3 deg | 0.29 | | | met on schematic |
| crossing_shift | pretrim.unseen_abs_deg, 8 seeds | at most 0.3 deg | 0.97 | | | missed, pending |
| detector_offset | detector_offset.offset_mv, sigma of 10 seeds | at most 0.75 mV | 2.57 | | | missed, pending |
| phase_noise (stretch) | noise.pn_1mhz_dbc, Leeson estimate | at most -108 dBc/Hz | -107.8 | -107.4 | -108.4 | missed, gates nothing |
| model, reset, flow rows | cal, codecheck, agree, reset, flow | | | | | pending, not built |

The pre-trim output phase error at code 32 and vtune 0.6 V over 8 seeds at tt is 0.17 to 6.3
degrees (pretrim bench), inside the bank's span of 21.7 degrees (codestep bench, tt).

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the analog top kokvane |
| benches/ | ngspice testbenches, one for each row family of the sign-off limits |
| layout/ | the gdstk script that draws qvco_core with both trim banks from the kit's cells |
| rtl/ | sar_cal, the search logic |
| tb/ | the logic's self-checking testbench around a model of the loop |
| kokvane/ | Python: the phase extractor, the measures' readers, the sizing-table generator and the parallel-device merge of the extracted core |
| sizing/ | gm/ID and HBT tables written by `make tables` |
| signoff/ | sign-off configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, the specification's corner crossings outside CI |
| tests/ | pytest known-answer tests, their cases, and the planted faults |
| doc/ | design review, design notes, the datasheet and the layout's picture |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Verilator, Python 3 with NumPy, pytest and gdstk, KLayout's Python (`$PYTHON_EXE`)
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

Run each block's shortest bench at the specification's corner crossings, outside CI (results in
build/crossings/summary.txt):

    make crossings

Run the tests (pytest, then `signoff run` on each configuration, then the pending list):

    make test
