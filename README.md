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

RESULTS_TABLE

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
