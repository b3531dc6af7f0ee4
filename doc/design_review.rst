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
     - loopgain bench at every corner on the extracted core (CI run of 176d9be): lowest 3.34 tt, 3.11
       slow, 3.18 fast, met; outputs bench lv_vmax_v at most 1.147 V; startup 7.92 ns at slow.
   * - R2
     - A search that keeps a bit on comp low ends up to a whole step below quadrature.
     - calibrated error
     - Unit of two minimum cap_cmim in series, one extra unit on bank Q switched by round
       during the search.
     - Logic bench cases with fractional quadrature codes in both directions: pass. cal bench,
       40 seeds at every corner and both band edges (signoff sim of eb501ab): worst calibrated
       error 1.077, 1.302 and 0.901 degrees at tt, slow and fast, met (R38).
   * - R3
     - The model's K needs the large-signal coupling ratio, which a bias-point bench does not give.
     - model agreement
     - m from a describing function or a short core transient with a capacitor detune, never
       from the code-step slope.
     - K comes from two core transients at code 32 with a 2 fF bench capacitor on tank I and then
       on tank Q, never from a code step. agree at the band edges (signoff sim of 24ae5f0): 14.6
       and 17.3 %, met (5.7 % at vtune 0.6 V in the CI run of 176d9be); codecheck, 5 seeds at tt:
       0.10 to 0.77 degree, met. Closed.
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
     - outputs bench lv_vmax_v over all thin-oxide terminal pairs, vtune and codes: 1.135, 1.118
       and 1.147 V at tt, slow and fast on the extracted core (CI run of 176d9be).
   * - R7
     - A varactor DC-coupled between tank and vtune stays in accumulation and tunes 2.4%.
     - tuning rows
     - hv MOS varactors AC-coupled through cap_cmim with their gates biased inside.
     - tune bench at every corner on the extracted core (CI run of 176d9be): 4.538 to 5.003 GHz at
       slow and 4.759 to 5.269 at fast, met.
   * - R8
     - 50 uA bias legs take 15 ns to charge a tail gate at the slow corner.
     - start-up
     - Legs of 0.25 mA or more; en steers the bench current instead of breaking it.
     - startup bench at the slow corner, extracted core (CI run of 176d9be): 7.92 ns against 15. The
       bias legs settle in 6 ns, not the 3 ns planned.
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
     - outputs swing at least 389 mV and detector gain at least 5.20 mV per degree, through the
       real buffers, at every corner (CI run of 176d9be).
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
     - cal, codecheck and agree print magnitudes of the signed errors; pytest covers negative
       errors and a model slope half and twice the transistors' (50 % and 100 %). Closed.
   * - R14
     - ngspice draws mismatch in netlist order, so one seed gives different deviations in a
       block bench and in the whole circuit, and separate detector and comparator benches at
       one seed share one random sequence, so their offsets are correlated.
     - calibrated error, code check
     - Every seeded bench, cal's included, expands the same complete netlist first and in the
       same order; deviations are compared between benches at one seed.
     - Shown once: seed_check_mv (the threshold shift of one detector switch) reads 0.330 mV at
       seed 1 and -12.417 mV at seed 2 in both the pretrim and detector_offset benches, which
       now instantiate the top first. cal, codecheck and agree run their block and whole-circuit
       decks with the top expanded first as well, and print cal_seed_check_mv and
       hold_seed_check_mv. In the CI run of 176d9be seed 1 at tt read -4.511 mV in the cal bench,
       in both of codecheck's decks and in the pretrim bench, and seed 2 read 7.148 mV in cal and
       codecheck. Closed.
   * - R15
     - At vtune 1.1 V and fast the buffer's input gate reached 1.308 V to bulk during start-up.
     - lv_stress
     - Buffer gate bias from a threshold replica (about 0.71 V at fast), the bias turn-on pulse that overdrove the tails removed, and every stress figure taken over vtune and codes.
     - outputs bench over vtune 0.1, 0.6, 1.1 V and codes 0, 32, 63 at every corner. Now: lv_vmax_v 1.135 V
       tt, 1.118 slow, 1.147 fast on the extracted core (CI run of 176d9be), met; 1.164 V at the
       fast_cold_high crossing (extracted core, tree of 9e29c63), met.
   * - R16
     - The loop gain at vtune 0.1 V was about 2 at every corner.
     - startup_loop_gain
     - Thin-oxide varactors at L = 0.25 um (Q above 200 against 1.3), a fixed tank damping resistor, and the loop gain taken over vtune and codes.
     - loopgain bench over vtune and codes at every corner. Now: 3.34 tt, 3.11 slow, 3.18 fast on the
       extracted core (CI run of 176d9be), met; 2.46 at the slow_hot crossing (extracted core, tree of
       9e29c63), listed.
   * - R17
     - tuning_high at slow kept 25 MHz, less than the layout wiring would take, and the 3 ps step read 0.25% low.
     - tuning rows
     - Tank wire estimate raised from 10 to 25 fF a node, tuning recentred between slow and fast, step converged at 1 ps.
     - tune bench at every corner on the extracted core, settled reading, cv 30.15 um and cf 9.03 um
       (R37; signoff sim of 4c26249): 4.533 to 5.005 GHz at slow and 4.758 to 5.274 at fast, met
       with 4.8 and 42 MHz, and 4.5 MHz at the low end with slow devices and fast passives (design
       notes, Tuning re-centred on the extracted core, and Code step on the extracted core); step
       converged at 1 ps on the schematic.
   * - R18
     - A 1% load mismatch moved the output crossings by 0.58 degree, mostly as DC offset the detector cannot see.
     - calibrated error
     - Buffer outputs AC-coupled to the pins.
     - buffer bench (10 seeds) 0.259 degree, met; pretrim bench (8 seeds, whole circuit, extracted core)
       0.516 degree against 0.3 (seed 2), pending (CI run of 0b01f5f), after three recorded attempts. The model carries the shift per seed
       (a line in the detune from its two core transients), and the calibrated error includes it (R38).
   * - R19
     - The code step was 0.28 to 0.56 degree at the outputs with an unexplained code-dependent skew.
     - quantisation, model agreement
     - One-MIM cells, each bit's unit sized against its own bit node's wiring and bit 3's tracks carried to partner bars, banks on the varactor side of the series MIMs. The skew follows the tank amplitude imbalance away from quadrature (AM to PM in the buffers), and vanishes near the calibrated code.
     - codestep bench at every corner on the extracted core (signoff sim on 4c26249): 0.244 to 0.293
       degree at tt, 0.307 to 0.376 at slow, 0.159 to 0.198 at fast, every bit within 1.2 % of the
       mean a unit; code_step_max met, code_step_min pending after five recorded attempts, since
       the mean step at fast, 0.179 degree, is under the limit (design notes, Code step on the
       extracted core).
   * - R20
     - The HBT base-collector junction was 0.56 V forward in every cycle and 0.81 V in the start-up overshoot.
     - loss, phase noise
     - Bases AC-coupled and biased at 0.84 vddo, start-up overshoot removed.
     - outputs bench prints vbc_fwd_v over all points: 0.433 V tt, 0.362 slow, 0.505 fast on the extracted
       core (CI run of 176d9be).
   * - R21
     - At slow the coupling devices' trough overdrive was 12 mV, so m and the loop gain moved with corner.
     - loop gain, model's m
     - Kept on purpose: more overdrive cut m to 0.45 and the step to 2.3 degrees. The model takes m per corner.
     - codestep bench shows the step at each corner. The model takes K, which holds m, from two core
       transients at each corner and seed (cal bench): 708 to 951 degrees per unit of detune at tt over 40 seeds (CI run of 176d9be).
   * - R22
     - The bank's off bit nodes and middle nodes had no DC path and rectified the swing.
     - code step drift
     - One MIM a cell, each cell with its own switch and a weak pull-up to vdd, so every node has a DC path and rshunt is gone.
     - every simulation runs without rshunt; each unit's bit node has its switch and pull-up in the drawn
       bank too (lvs matched).
   * - R23
     - The comparator's SR latch sat at mid-rail for 25 ns.
     - logic input
     - comp cleared by en.
     - decision bench prints comp_idle_v before the first strobe: 0.6 uV at every corner on the extracted core (CI run of 176d9be).
   * - R24
     - The detector's switches sat on cm with no isolbox.
     - layout, accuracy
     - isolbox with its ring on vdd in the schematic.
     - the netlist; lv_stress covers its junctions. The detector is not drawn yet; the core's coupling
       devices sit in their isolboxes in the layout.
   * - R25
     - The comparator offset was taken at vdd/2, not at the detector's common mode.
     - comparator_offset
     - The comparator bench takes the common mode from the detector's own operating point at each corner.
     - comparator bench, 30 seeds at every corner: 0.474, 0.472 and 0.503 mV sigma, met (CI run of 176d9be).
   * - R26
     - The sequence check passed in-phase and anti-phase locking, and the noise bench had none.
     - function
     - Lag of Q behind I between 45 and 135 degrees in every bench that runs the core.
     - sequence include with known-answer tests; used by tune, outputs, startup, decision, noise,
       codestep, pretrim and core_tune, each of which prints an error line outside that lag.
   * - R27
     - No known-answer tests for the measurements written in ngspice.
     - unseen wrong figures
     - Each measurement moved to an include that a short PWL deck also runs.
     - pytest: stress, HBT, t90, decision margin, loop-gain pick, sequence, list extremes, and the
       parallel-device merge of the extracted core.
   * - R28
     - The buffer's assist loop had no stability evidence and a 1245 Ohm impedance peak near 1.1 GHz at slow.
     - stability
     - Stability bench on the real part of the output admittance, balanced and with a 3-sigma assist offset.
     - stability bench at every corner, row buffer_stability: 1.163, 0.886 and 1.311 mS, met (CI run of 176d9be).
   * - R29
     - The crossings of the specification's ranges were never run.
     - corners not closed
     - make crossings over five crossing corners.
     - make crossings over five crossing corners, rerun on the extracted core (tree of 9e29c63):
       three misses listed in signoff/pending and the design notes.
   * - R30
     - Detector offset sigma about 1.9 mV against 0.75 mV.
     - calibrated error
     - Sizing cannot reach it without losing the gain row; a chopped search is the remaining fix, not built.
     - row detector_offset from the cal bench's detector run, 10 seeds at tt: 1.140 mV sigma after
       the switches were doubled in area (1.73 before), pending after three recorded attempts
       (CI run of 0b01f5f); the calibrated error carries it per seed (R38).
   * - R31
     - Printing only the lowest loop gain let a 6 at one end pass, and the window is a product of spreads.
     - startup_loop_gain
     - The bench prints the extreme nearer its limit, with both extremes; the vtune spread is cut to about 1.1 by the thin-oxide varactors.
     - loopgain bench prints gm_r as the extreme nearer its limit with both extremes: lowest 3.34 and
       highest 3.71 at tt on the extracted core (CI run of 176d9be).
   * - R32
     - A chopped search needs matched Q-path switches and its own corner cases.
     - calibrated error
     - No chop was built, so nothing of R32 applies yet.
     - none; stands with R30.
   * - R33
     - The CI table was not redone for the sweeps and seeds.
     - CI time
     - Benches re-timed; seeded block benches run with the rest of the top idle.
     - run table in the design notes, re-timed with the model's benches (CI run of 176d9be): 183
       core-minutes for the spec check, 25.9 minutes of wall time for the whole of .ci/run on 8
       cores, against 30.
   * - R34
     - A model-agreement fault that both sides see cannot fail it.
     - planted fault
     - Planted diff_switch_off: the differential switches of bits 3 to 5 gated by vss, in the
       schematic and the layout alike. The model reads the cells' lower small-signal contrast, and
       the two slopes fall by different amounts.
     - agree on the patched, re-extracted core at the band edges (signoff sim on the tree of
       24ae5f0 with the patch): 63.9 % at tt, the model -0.168 degree a code against the
       transistors' -0.102 at the 5.0 GHz edge, so model_agreement fails. Without the slip 17.3 %.
   * - R35
     - Lowering the bases raises Vce by the same amount.
     - vce_peak
     - Swing and start-up overshoot cut together with the base shift.
     - outputs bench vce_peak_v over all points: 1.255 V tt, 1.276 slow, 1.216 fast on the extracted core
       (CI run of 176d9be), met.
   * - R36
     - Fast supply ramps with en low take thin-oxide terminals past 1.2 V (1.66 V at 1 ns and
       1.21 V at 16 ns, fast).
     - lv stress
     - The datasheet requires ramps of at least 20 ns.
     - supply_ramp_stress on the ramp bench: 1.190 V at fast.
   * - R37
     - Tune bench read 9 to 14 ns after enable; settled, the slow top was 4.996 GHz.
     - tuning_high
     - Settled reading from 15 ns, 0.5 MHz check; cv 30.15 um, cf 9.03 um.
     - tune bench, signoff sim of 4c26249: 5.005 GHz at slow, met.
   * - R38
     - Calibrated at 0.6 V, above the band; held in band, 2.9 degrees.
     - phase_error_calibrated
     - Search at each edge; bank units evened (R19).
     - cal bench, eb501ab: 1.302 degrees at slow, met; fast seed 25 ends at code 0, pending.
   * - R39
     - en 1 ns after the ramp: 1.284 V on a buffer gate (ss, 0 C, high supply).
     - lv stress
     - en at least 15 ns after both supplies are in range.
     - supply_ramp_stress_cold_high, signoff sim of 8bbe658: 1.199 V, met.
