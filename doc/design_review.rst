Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the
plan. They worked concrete cases by hand and reported faults they could show. A second reading
of the plan added R13 and R14. Each finding below keeps its failing case, the fix now in the
design and the test or run that covers it. Status says what has been run so far, and a row
whose cover is not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A coupling device with 0.25 V across it at 0.75 mA adds over 330 Ohm to each emitter,
       so gm R falls to 0.7 and the core never starts. Deep triode needs the gate 0.5 V above
       the emitter, which puts gate to bulk over 1.2 V.
     - no oscillation
     - Coupling devices in deep triode (about 45 mV and 50 Ohm at 0.875 mA), npn13G2 Nx=4,
       bulk on the tail node inside an isolated p-well.
     - loopgain bench at every corner: 3.72 tt, 3.45 slow, 2.40 fast (pending at fast).
       outputs bench lv_vmax_v at most 1.17 V; startup 5.2 ns at slow. Schematic.
   * - R2
     - A search that keeps a bit on comp low ends up to a whole step below quadrature.
     - calibrated error
     - Unit of two minimum cap_cmim in series, one extra unit on bank Q switched by round
       during the search.
     - Logic bench cases with fractional quadrature codes in both directions: pass. cal row:
       not built yet.
   * - R3
     - The model's K needs the large-signal coupling ratio, which a bias-point bench does not give.
     - model agreement
     - m from a describing function or a short core transient with a capacitor detune, never
       from the code-step slope.
     - agree and codecheck benches (not built yet).
   * - R4
     - A silent, symmetric transient starts from round-off and may pick either sequence, which
       flips the detector's sign.
     - decision rows
     - Every bench kicks coil I from outside the IP with a kT/C-sized pulse, and every
       transistor bench checks the sequence and fails on a swap.
     - startup bench with both kick polarities, extractor's swapped-sequence tests, sequence
       check in every transistor bench: pass at every corner run.
   * - R5
     - With det_p on in_p the search runs to 63.
     - decision rows
     - det_p drives the comparator's in_n; comp is high when the error is negative.
     - decision bench at codes 24 and 40: right at tt, slow and fast (schematic).
   * - R6
     - Rail-spanning sg13_lv devices see 1.26 V at the fast corner.
     - lv stress
     - Rail-spanning devices are sg13_hv; the CML bleed keeps lv drains below 1.15 V.
     - outputs bench lv_vmax_v over all 212 thin-oxide terminal pairs: 1.10, 1.07 and 1.17 V
       at tt, slow and fast.
   * - R7
     - A varactor DC-coupled between tank and vtune stays in accumulation and tunes 2.4%.
     - tuning rows
     - hv MOS varactors AC-coupled through cap_cmim with their gates biased inside.
     - tune bench at every corner: met on the schematic; extraction not built yet.
   * - R8
     - 50 uA bias legs take 15 ns to charge a tail gate at the slow corner.
     - start-up
     - Legs of 0.25 mA or more; en steers the bench current instead of breaking it.
     - startup bench at the slow corner: 5.2 ns against 15. The bias legs settle in 6 ns, not
       the 3 ns planned.
   * - R9
     - A dead core or an error beyond the range drives every decision one way and done rises
       on a wrong code.
     - function in a system
     - sar_cal restarts once on 0 or 63 and leaves done low on a repeat.
     - Logic bench cases with a dead oscillator and errors beyond the range each way: pass.
   * - R10
     - At m = 1 the tank swings about 0.37 V, and 3 mA buffers give less than the 0.56 V the
       detector needs at slow.
     - detector gain
     - Buffers of about 3.2 mA into 240 Ohm with an assist pair, and the core tails carry 2.5 mA,
       so its tank swings about 0.5 V.
     - outputs swing at least 434 mV and detector gain at least 5.58 mV per degree, through the
       real buffers, at every corner.
   * - R11
     - Counting every run came to 240 core-minutes against 150.
     - CI time
     - Run table, short low-pass, small-signal tank figures, model-moving fault at typical.
     - CI wall time recorded in the design notes.
   * - R12
     - The analog top's clk pin drove nothing.
     - tidiness
     - clk goes to sar_cal alone; the analog top has strobe.
     - The analog top's netlist has no clk pin.
   * - R13
     - Phase error is signed but its rows set only a maximum, so one seed at -4 degrees passes
       a 1.5 degree row when the others sit near +1. A model slope half the transistors' reads
       -50% against a 20% maximum.
     - calibrated error, model agreement
     - err_after_deg, err_before_deg, err_deg and slope_err_pct are magnitudes, taken before
       the worst seed is picked. The search keeps the signed error.
     - cal, codecheck and agree benches, each with a negative-value test (not built yet).
   * - R14
     - ngspice draws mismatch in netlist order, so one seed gives different deviations in a
       block bench and in the whole circuit, and separate detector and comparator benches at
       one seed share one random sequence, so their offsets are correlated.
     - calibrated error, code check
     - Every seeded bench, cal's included, expands the same complete netlist first and in the
       same order; deviations are compared between benches at one seed.
     - cal and codecheck benches (not built yet).
