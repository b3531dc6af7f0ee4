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

Every figure below is from the schematic (no layout is extracted yet), simulated by ngspice in
the `signoff run signoff/kokvane.toml` that `.ci/run` makes, bench by bench. Rows marked pending
are listed, with their reasons, in `signoff/pending`.

| row | bench figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| tuning_low | tune.f_vlo_ghz | at most 4.8 GHz | 4.51 | 4.40 | 4.64 | met on schematic |
| tuning_high | tune.f_vhi_ghz | at least 5.0 GHz | 5.20 | 5.03 | 5.39 | met on schematic |
| output_swing | outputs.swing_min_mv | at least 300 mV | 468 | 509 | 434 | met on schematic |
| iq_imbalance | outputs.imbalance_db | at most 0.5 dB | 0.001 | 0.004 | 0.003 | met on schematic |
| vce_peak | outputs.vce_peak_v | at most 1.5 V | 0.97 | 0.98 | 1.07 | met |
| lv_stress | outputs.lv_vmax_v | at most 1.2 V | 1.10 | 1.07 | 1.17 | met |
| supply_current | outputs.idd_ma | at most 14 mA at tt | 13.82 | (13.79) | (14.44) | met |
| startup | startup.t90_ns | at most 15 ns at slow | | 5.21 | | met |
| startup_loop_gain | loopgain.gm_r | 3 to 5 | 3.72 | 3.45 | 2.40 | pending (fast) |
| detector_gain | detector.gain_mv_deg | at least 5 mV/deg | 6.37 | 7.21 | 5.58 | met |
| comparator_offset | comparator.offset_mv, sigma of 30 seeds | at most 1.0 mV | 0.42 | 0.42 | 0.42 | met |
| decision_typical, decision_corners | decision.right (margin_mv) | 1 | 1 (13.7) | 1 (19.8) | 1 (24.7) | met |
| logic_bench | logic.failures | 0 | 0 | | | met |
| phase_noise (stretch) | noise.pn_1mhz_dbc, Leeson estimate | at most -108 dBc/Hz | -105.4 | -106.0 | -103.9 | missed, gates nothing |
| phase_error_calibrated, phase_error_model_code, model_agreement | cal, codecheck, agree | | | | | pending, model not built |
| logic_reset, flow rows | reset, flow | | | | | pending, not built |

The outputs bench also prints the oscillation frequency and the phase error before any trim at
code 32 and vtune 0.6 V: 5.03 GHz and +0.19 degrees at tt, 4.99 GHz and +0.15 at slow,
4.92 GHz and -0.04 at fast, with no mismatch. Figures in brackets are outside the row's corners.
The loopgain bench also prints gm_r_vlo, the loop gain at vtune 0.1 V, which no row judges:
2.06, 1.96 and 1.89 at tt, slow and fast. The core still starts there at every corner (tune
bench).

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | one SPICE subcircuit a block, and the analog top kokvane |
| benches/ | ngspice testbenches, one for each row family of the sign-off limits |
| rtl/ | sar_cal, the search logic |
| tb/ | the logic's self-checking testbench around a model of the loop |
| kokvane/ | Python: the phase extractor and the sizing-table generator |
| sizing/ | gm/ID and HBT tables written by `make tables` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the datasheet |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Verilator, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `PDK_ROOT`.
`signoff run` judges every row of the specification at the typical, slow and fast corners.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

## Use

Run the whole circuit at typical, printing frequency, swings, phase error, current and one
search decision each way:

    make demo

Run the tests (pytest, then `signoff run` on each configuration, then the pending list):

    make test
