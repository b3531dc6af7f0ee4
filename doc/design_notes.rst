Design notes
============

These notes keep each design failure met while building Kokvane, with its cause and fix, and
every recorded attempt at a limit that is still missed. Figures name the run that made them.
Figures up to the section "Drawing the core" are from schematic simulations in ngspice with the
kit's models. From there on the core (qvco_core with both trim banks) is simulated as extracted
from its drawn layout, capacitance only, and the rest of the circuit as schematic.

Interfaces changed from the plan
--------------------------------

- The coils are not inside the analog top. ``kokvane`` has the four tank pins, and every bench
  places the lumped ``coil`` model on them, so the kT/C kick reaches coil I from outside the IP.
- ``qvco_core`` has no ``en`` pin. The bias block removes every leg current when ``en`` is low,
  which turns the tails off, so the core needs no switch of its own.
- The core tails carry 2.5 mA each instead of 1.75 mA, and the coupling devices are 90 um wide
  instead of about 30 um. See the loop gain notes below.

QVCO core
---------

Operating point failed on the trim bank
   The middle node between the two series MIMs of a trim unit has no DC path, and ngspice's
   operating point failed with a singular matrix. The benches ran with ``rshunt=1e12`` until the
   bank was rebuilt from one-MIM cells with a DC path on every node (see Bank nonlinearity below).

Weak coupling and a drifting quadrature
   The first coupling network had 96 fF of coupling MIM and a 1.3 kOhm series poly against
   about 75 fF of gate. It lagged the coupling by about 70 degrees and passed only a quarter of
   the tank swing. At code 32 the lag settled at 77.5 degrees instead of 90, with I and Q
   amplitudes 3% apart, and one code step moved the phase by 7.2 degrees (core-only transient at
   tt, 40 ns). The coupling MIMs were raised to 384 fF and the series poly cut to about 65 Ohm.
   The same run then gave 89.4 degrees at code 32 and 0.42 degrees a code step, and the sequence
   came out right with either kick polarity.

Tuning centred too high
   With the varactor gates at vddo, the C-V step sat near the top of the 0.1 to 1.1 V range, so
   most of the tuning happened above 0.6 V. The gates were moved to 1.25 V from an rppd
   divider on vddo, and later to 1.1 V (loop gain, attempt 3).

Larger varactors stopped the oscillator
   Doubling the varactors to widen the tuning range left no oscillation at vtune 0.1 and 0.6 V.
   A 0.45 um varactor of the same area did no better. An AC run of a single varactor at 5 GHz
   gave a Q of only 13 to 18 in inversion, so the larger varactor loaded the tank past the
   loop gain. The varactors stay at 150 um by 1 um in 10 um fingers.

Loop gain below 3
   The loopgain bench compares the tank's conductance with the tails on and off, so gm_r is the
   stack's negative conductance over the tank's own loss. The first core gave 2.08 at tt. With
   the varactors taken out it rose to 5.5, so half of the tank's loss beyond the coil's is the
   varactors'. Attempt 1: 90 um coupling devices (about 20 Ohm) and 2.5 mA tails gave 3.57 at
   tt and 3.43 at slow, but 2.39 at fast, where the tank's loss rises by 40% and the HBTs' gm
   falls with temperature.
   At vtune 0.1 V, where the varactors present their full capacitance, the same bench gives
   2.06, 1.96 and 1.89 at tt, slow and fast (printed as gm_r_vlo, no row).

Sizing of the supply current
   With 2.5 mA tails and the buffers at 3.7 mA each, the outputs bench read 14.7 mA at tt
   against the 14 mA row. The buffer tail mirror went from 14 to 12, and the bench then read
   13.8 mA with 468 mV of output swing. The margin is small, and the bias block (1.38 mA) is the
   next place to save.

Sequence
   Every transistor bench measures the lag of Q behind I and stops with an error if Q leads.
   With the short series poly in the coupling path the core came up in the right sequence with
   either kick polarity at every corner tried so far (startup bench at slow, tune bench at all
   three corners). No extra lag was needed to suppress the other mode, so the series poly stays
   short. This is a measured result for these corners, not a margin, and the mismatch runs must
   confirm it.

Benches
-------

Kick larger than the tank's noise
   The first kick, 5 uA for 20 ps, left about 0.18 mV across the tank's 0.5 pF of differential
   capacitance, twice its kT/C noise of about 90 uV. It is now 1.5 uA, about 60 uV, and the
   startup bench at slow went from 5.10 to 5.21 ns.

Failed HBT solution at the end of a transient
   The noise bench, and later the startup bench at slow, stopped with 'timestep too small' at
   exactly tstop, in an npn13G2 of the core. Every whole-circuit transient now caps its step at
   3 ps, which cleared it and moved the tune bench's figures by about 0.1%.

CML buffer
----------

Swing short at 5 GHz
   3.5 mA into 170 Ohm with 80 fF outside gave 0.46 to 0.50 V. 0.37 V at the gates steers only
   part of the tail, and the output pole near 6 GHz costs about a quarter. The buffer now has an
   assist pair that shares the tail and takes its gates from the outputs through cap_cmim
   (positive feedback at 5 GHz, none at DC), 240 Ohm loads and a 19 um pair. The net output
   conductance stays positive from 10 MHz to 30 GHz, so it cannot latch.

Tail mirror out of headroom at slow
   The tail node sits at 40 to 80 mV. The reference device now sits under a replica of one pair
   device, so its drain follows the tail node.

Thin-oxide drains at 1.26 V with en low
   With the tail off the loads pull every drain to vdd. Switched rppd bleed legs hold them at
   1.144 V at fast. The first version released on a fixed 3 ns RC, before the tail had turned
   on, and reached 1.24 to 1.26 V. The release now follows a sense of the tail gate.

Assist gates at 1.185 V when en falls
   The outputs step up by 0.3 V as the tail turns off. The assist bias resistors were halved to
   2.5 kOhm, which gives 1.136 V with no loss of swing.

Buffer offset reached the pins (R18)
   The pair, the assist pair and the tail all carry length mismatch at 0.13 um, and the buffer's
   DC gain passed it to the pins, where a DC offset moves the zero crossings that the link uses
   and the AC-coupled detector cannot see. A split tail with degeneration was rejected, since two
   tail devices add their own mismatch almost in full. The pins are now AC-coupled through 1 pF
   and biased from the gate bias through 20 kOhm, which costs about 9% of swing. The buffer bench
   over 10 seeds at tt gave a worst crossing shift of 0.18 degree, against 2.61 before. The
   pins' 20 ns time constant is still settling in a short whole-circuit run, which the pre-trim
   bench's figure includes.

Gate bias followed vdd instead of threshold (R15)
   The 0.73 vdd divider put the gates highest at fast, where the tank swings most, and the gate
   reached 1.308 V to bulk at vtune 1.1 V. A diode at the pair's density over a 2 kOhm head now
   sets vbias, about 0.71 V at fast where the divider gave 0.92 V.

Assist stability (R28)
   The stability bench reads the real part of the differential output admittance from 10 MHz
   to 30 GHz, balanced and with a 14.5 mV threshold offset on one assist device (3 sigma). Its
   lowest value is 0.75 to 1.06 mS over the corners. The low-frequency impedance peak the review
   found is still there (1165 Ohm at 1.06 GHz at slow). It is a peak of a stable, positive
   conductance, and the assist's share was not retuned.

Bias block
----------

Leg current spread
   The leg drains sit between 0.27 and 0.60 V across corners, so single mirror devices spread
   by -13% to +9%. Self-cascode mirror devices and a PMOS ratio of 2.63 hold the legs within 6%.

Slow turn-on
   The 1.3 pF tail-gate load alone takes 3.1 ns at 0.25 mA, so the 3 ns budget cannot hold at
   that leg current. A kick capacitor from en onto ibias and a short turn-on pulse on the PMOS
   gates save 2 to 3 ns, and the legs settle to 2% in 6.0 ns at slow. The startup row (15 ns at
   slow) is met with this, at 5.2 ns. A thin-oxide PMOS mirror behind a thick-oxide head switch,
   switched boost legs and a charge-sharing capacitor were tried and dropped.

Comparator
----------

Thick-oxide latch did not resolve at slow
   At ss and 0 C the hv thresholds are about 0.68 V and 0.76 V, together above the 1.14 V
   supply, and both latch outputs stalled near 0.65 V through the strobe. The latch is now
   thin-oxide on a 6/7 vdd rail from an rppd divider with 1 pF, and only the output stages and
   the SR latch are sg13_hv. The worst thin-oxide pair is 1.157 V at fast.

Input pair kicked its drains over 1.2 V
   After a long reset the tail floats high, and when it turns on the large pair's channel charge
   is pushed into its drains, 1.4 to 1.7 V at fast. The large pair now sits in a static two-stage
   preamplifier and the latch pair is only 1 um square.

Hysteresis from the latch outputs
   The first latch gave an offset sigma of 4.6 mV, because its internal nodes were precharged
   through followers and the SR latch loaded the two outputs by its state. Identical buffers now
   drive a NOR SR latch.

Preamplifier drains near vdd
   Fully steered, a drain reached vdd and its load went past 1.2 V at fast. A common resistor
   above each stage's loads holds the drains at least 0.1 V below vdd, and 100 fF on each latch
   input holds the tail recharge kick under 1.2 V.

Clock level shifter
   A thick-oxide inverter across both rails undershot to -0.25 V and delayed the reset at slow.
   The strobe is divided down by a 6:1 rppd divider instead.

I/Q detector
------------

PMOS-only mixer
   The Q swing on the switches is as large as the I swing on their gates, so the conductance
   followed Q - I. Each mixer had a 28 mV offset and the gain was 3.3 mV per degree.
   Transmission gates take Q out of the conductance. Their NMOS sit in isolated p-wells on the
   output common mode, which the layout must draw with isolbox.

Gain across corners
   A divider gate bias gave 9.8 mV per degree at slow and 3.5 at fast. The gates are now biased
   from replica devices in one string from vdd, whose midpoint is the output common mode.

Slow low-pass
   With 50 kOhm, 200 fF, 2.5 kOhm and 2 pF the first resistor charged every capacitor and the
   slow time constant was about 80 ns. Since the preamplifier keeps the comparator's kickback
   to 25 to 40 uV, the network is now 6 kOhm, 0.5 pF, 4 kOhm and 0.25 pF.

Detector offset under mismatch (R30)
   Over 10 seeds at tt the detector's offset sigma was about 1.5 mV at 3.2 mV per degree (0.46
   degree). Turning mismatch off group by group showed that it comes from the 16 switches (0.06 mV
   without them), and mostly from their 2 nm length mismatch, which area does not reduce. Switches
   at 0.26 um gave 0.62 to 0.80 mV but cut the gain to 2.3 to 2.5 mV per degree, which would take
   the detector gain row below 5 mV per degree at fast with the real buffers. The switches stay,
   and the row of 0.75 mV stays pending. The chopped search of the plan is the remaining fix and
   was not built in this issue. The offset bench now expands the whole top first (review R14)
   and drives the pins with the core and buffers idle.

Comparator latch at mid-rail (R23)
   The SR latch had no reset and sat at 0.603 V on both outputs from the operating point. comp is
   now NOR(reset, comp_b, en_b), so en clears it, and comp stays within 5 mV of vss before the
   first strobe in a 45 ns whole-circuit run at tt.

Loop gain, attempt 2 (not adopted)
   The varactors take 60% of the tank's loss at fast: with them removed the loopgain deck gives
   5.8 there instead of 2.4. Their loss peaks where the channel is weakly inverted, which at
   fast sits right at vtune 0.6 V. Each varactor was split into two halves biased at 1.40 V and
   1.05 V, so that only one half is in that region at a time. gm_r rose to 2.84 at fast but fell
   to 3.24 at tt, and the tuning range moved down by 3%. These figures are from plain ngspice
   runs of the loopgain and tune decks with the detector and comparator left out. The change
   does not meet the row at fast either, so the single-bias varactor stays.

Loop gain, attempt 3 (not adopted)
   A single varactor's Q is about 13 at every bias, so its loss follows the capacitance it
   presents. At fast the 1.31 V gate bias left it mostly inverted at vtune 0.6 V. The gate bias
   was lowered to 1.1 V (the divider's top resistor from 10 to 19 kOhm), which puts the
   calibration point on the low-capacitance side of the C-V step. The ends of the tuning range
   did not move, since the varactors are fully inverted at 0.1 V and depleted at 1.1 V either
   way. The whole signoff run on a clean clone gave gm_r of 3.75, 3.44 and 3.47 at tt, slow and
   fast, so the row was met. At vtune 0.1 V the loop gain was 2.10, 2.01 and 1.92, although the
   core still starts there at every corner (tune bench); the loopgain bench prints that figure
   as gm_r_vlo, which no row judges.

   The same run failed lv_stress at fast with 1.269 V. The tank now swings more at vtune 0.6 V,
   and during start-up, 2 ns after en, the CML buffers' input gates (biased at 0.73 vdd and fed
   93% of the tank swing) reached 1.27 V against the grounded bulk. The change was taken back,
   so the row stays pending at 2.40. Keeping the lower varactor bias needs the buffers' gate
   bias lowered or the start-up overshoot of the tank amplitude removed, and the buffer's tail
   headroom at slow must then be checked.

Core rework over the operating range
------------------------------------

The first cut was judged at vtune 0.6 V alone. Over the whole range it missed the loop gain
(about 2 at vtune 0.1 V at every corner, review R16) and the stress rows. The figures below are
from short schematic runs of our scratch loop-gain, core transient and code-step decks, and from
``signoff sim`` of the project's benches, as named.

Varactor loss set the loop gain's spread
   An AC run of one sg13_hv_nmos varactor (150 um, L = 1 um) gave a Q of only 1.3 in inversion
   and 1.8 depleted at 5 GHz, so at vtune 0.1 V the varactors carried most of the tank's loss and
   the loop gain moved by 1.6 to 1.8 between the tuning ends. hv devices at L = 0.45 um gave a Q of
   about 5, and the loop gain still moved by 1.6. The varactors are now sg13_lv_nmos at
   L = 0.25 um, whose Q in the same run is above 200. Their gates are biased at 0.61 vdd and take
   the tank through a 1.35 pF MIM of about their own size, which halves the gate swing at the low
   end, so every terminal pair stays under 1.2 V (largest 0.98 V from gate to bulk at fast,
   vtune 1.1 V). The loop gain now moves by about 1.1 over vtune.

Base-collector forward bias (R20) and start-up overshoot (R35)
   The bases now take the other collector through a 0.49 pF MIM and sit at 0.84 vddo, so the
   base-collector junctions see at most about 0.5 V forward in the settled swing. The start-up
   overshoot came from the bias block's turn-on pulse, which drove the tail gates 50% past their
   final level for 2 ns and the tank amplitude 72% past its final value at fast. The pulse is
   removed. The overshoot went with it, and the start-up row moved from 5.2 to 8.3 ns at slow
   (startup bench, vtune 0.6 V).

Coupling strength against overdrive (R21)
   Giving the coupling devices 0.3 V of trough overdrive, by biasing their gates from vddo while
   the bases sat lower, cut the coupling ratio to about 0.45. The code step grew to 2.3 degrees a
   code and the core left quadrature lock at the code ends. The coupling strength comes from the
   modulation of the coupling devices' on-resistance, so their gate trough is kept within about
   0.1 V of threshold (gates on the base bias). The model takes m per corner, as R21 allows.

Loaded Q and the code step
   With the lossless varactors the tank's loaded Q rose to about 8 and the step to 1.4 to 1.6
   degrees a code. A fixed rppd shunt across each tank (1.5 kOhm) now sets the loaded Q near 6,
   which keeps the loop gain flat over vtune, and the banks hang on the varactor side of the series
   MIMs, where a unit counts about half. The coupling MIMs went from 384 fF to 1 pF so the gate
   sees more of the other tank. Code-step bench at tt after these changes, with the first cut's
   bank: 0.32 degree a code on average but 0.59 at the carry into bit 5.

Bank nonlinearity and floating nodes (R19, R22)
   The carry into bit 5 was 2.2 times the LSB. An AC run of one bank showed the capacitance per
   unit rising from 0.58 fF in bit 0 to 0.71 fF in bit 5, because a single-finger switch and a
   32-finger switch of the same width per unit do not present the same off capacitance in the
   model. Pull-ups shared by each bit made it far worse (11 times the LSB at the carry), since a
   bit's pull-up adds a fixed capacitance that weighs most on bit 0. The bank is now built from
   identical cells, each one 1.15 um MIM over its own 1 um switch and its own weak pull-up to
   vdd, so the bits ratio exactly and there is no middle node. The code-step bench at tt gives
   0.342 to 0.346 degree a code over 0 to 63, monotonic, and 21.7 degrees of span. rshunt is no
   longer needed in any simulation.

Current budget
   With the cores at 2.8 mA, the buffers' AC-coupled outputs and their new gate bias, the outputs
   bench read 14.93 mA at tt. The core and buffer bias legs were halved to 0.125 mA with the
   mirror ratios raised to match, and the buffer tail ratio went from 12 to 9.5 (in units of the
   old leg). The outputs bench then read 13.55 mA at tt, vtune 0.6 V.

Loop gain, attempts 4 to 6
   Attempt 4: thin-oxide varactors and AC-coupled bases with 1.4 mA tails gave 3.07 to 4.12 over
   vtune, codes and corners, but the code step was 1.6 degrees. Attempt 5: the damped tank
   (1.0 kOhm) with 2.8 mA tails gave 2.69 to 3.34 with a step of 0.42 to 0.66. Attempt 6: the banks
   on the varactor side and 1.5 kOhm of damping gave 3.09 to 3.73 (scratch loop-gain deck over
   vtune 0.1, 0.6 and 1.1 V and codes 0, 32 and 63, at tt, slow and fast). The loopgain bench's
   figures for the final circuit are in the README.

Closing the rows on the schematic
---------------------------------

Figures here are from ``signoff sim`` of the project's benches on the schematic, one bench at one
corner, and from our scratch decks where named.

Loop gain at slow, attempt 7 (R16)
   With 1.5 kOhm of damping the loopgain bench read 2.965 at slow (vtune 0.1 V). 1.8 kOhm gave
   3.07 and 2.0 kOhm 3.12, and the code step moved by under 1%. A 5% rise for a quarter less
   shunt conductance puts the shunt near a fifth of the tank's loss, with the coil and the other
   loads carrying the rest. A cell's switch of about 5 kOhm with its 2 fF MIM has a Q near 3, and
   64 such cells on one side make a loss of the same order as the shunt.
   Each cell pair now has a third switch between its two bottom plates (differential switch,
   below). With it and 2.0 kOhm the loopgain bench reads 3.20 at slow and 3.28 at fast.

I/Q imbalance at the bank ends
   At codes 0 and 63 one bank has every cell on and the other none, so the two tanks carried
   different losses. Our scratch amplitude deck at slow, code 0, read 1.19 dB between the tanks
   and 0.67 dB at the pins. With the differential switches the tanks part by 0.60 dB and the pins
   by 0.39 dB. The outputs bench now reads 0.40 dB at tt and 0.39 dB at slow over its nine points.
   The switches also raised every cell's contrast, so the code step went from 0.203 to 0.233
   degree at fast and from 0.39 to 0.49 degree at slow, which leaves the slow corner 3% under
   the 0.5 degree limit on the schematic.

Supply current read while the pins settled
   The outputs bench read 14.51 mA at tt between 20 and 32 ns. Our scratch current deck showed the
   vdd current falling from 10.1 mA to 7.8 mA over 60 ns. The pins were biased from the buffer's
   gate bias through 20 kOhm, and when en rose the drains stepped down by about 0.35 V, which the
   1 pF coupling carried to the pins. The pins then drew on vbias for about 20 ns, and the replica
   mirror raised the tail current while vbias sagged. The pins now return through 4 kOhm to the
   drains' own common mode, taken by two 20 kOhm legs across the drains, so both plates of the
   coupling capacitor step together and vbias carries no DC. The outputs bench reads 13.16 mA at
   tt (13.27 mA at slow).

Pins' DC offset during settling (R18)
   The drains' DC offset still reaches the pins as a step at enable and decays with the coupling
   time constant, which was 20 ns. At 8 ns the buffer bench's pins carried about 1 mV of offset
   and the worst of its 10 seeds read 0.385 degree of crossing shift. 0.5 pF into 4 kOhm (2 ns)
   brought the worst seed to 0.236 degree but took the detector gain at fast from 5.41 to 5.03
   mV per degree, since the detector's coupling capacitors load the pins. The coupling is now
   1 pF into 4 kOhm (4 ns). The buffer bench's pins carry at most 0.24 mV of offset, its worst
   seed reads 0.228 degree, and the detector bench reads 5.30 mV per degree at fast.

Crossing shift in the whole circuit is still missed (R18)
   The pretrim bench reads 0.83 degree for the worst of 8 seeds at tt, with the buffers alone at
   0.24. The pins' offset is gone, so the rest is waveform shape. A differential second harmonic
   of 1% moves a zero crossing by about 0.6 degree, and the whole circuit gives the buffers the
   tanks' own harmonics, which the buffer bench's sine drive does not. The row stays pending.

Where the whole-circuit crossing shift comes from (R18)
   We ran the pretrim bench at tt on the design of 192dd7a (8 seeds, extracted core), which read
   0.800 degree at seed 7 as in CI, and split its waveforms into DC, second and third harmonic
   against each channel's fundamental, at the tanks and at the pins. The tanks carry under 0.13 mV
   of differential DC, 0.04 to 0.31% of differential second harmonic and 35 to 42 mV of common-mode
   second harmonic. Their own Q less I crossing shift is -0.12 to +0.31 degree. The pins carry 4.0
   to 5.5% of third harmonic, and its phase behind the drain pole moves each channel's rising
   crossing by -2.3 to -3.1 degree. That term follows the buffer's tail current and gate swing, so
   it cancels between I and Q only when both buffers match. It made -0.59 of seed 7's -0.80 degree,
   -0.29 of seed 4's -0.40 and +0.42 of seed 5's +0.32.

   With en high and no swing the two buffer tails drew 0.93 to 1.26 times each other over the 8
   seeds (operating points of scratch copies of the bench's decks). Each buffer's mirror runs in
   triode behind its 2.07 um by 0.13 um replica, and that ratio alone differed by -6 to +28%
   between I and Q. Seed 2 has a 20.6 mV threshold shift on one replica. The bias block's two
   buffer legs added -5 to +9%.

   The rest is second harmonic, which the limiting buffers pass on as crossing shift. In seed 2
   the tanks hold 0.20% (I) and 0.31% (Q), or +0.29 degree. It comes from the core's coupling
   devices. With their mismatch switched off (``mm_ok=0``, which also redraws every device after
   them) the tanks fell to 0.05 and 0.08% and to 0.06 degree. The kit draws a 2 nm length
   deviation for each device whatever its area, 1.5% at 0.13 um. The buffers' own mismatch adds
   as much again in some seeds. With every thin-oxide buffer device free of mismatch, seed 2's
   pins read 0.30 degree against the tanks' 0.32, where they read 0.64 with mismatch and a shared
   tail gate (below). The pins also hold a differential mean of up to 0.9 mV (0.12 degree), which
   in seed 7 stays level from 10 to 27 ns instead of decaying. We did not find its path.

Attempts at crossing_shift (R18)
   Three changes aimed at the causes above. None met the row. The shared tail gate is kept, since
   it matches the pins' skew as well (below), and the other two were not taken.

   - Shared tail gate. Both buffers' ibias pins and both of the bias block's buffer legs were put
     on one net in ``kokvane``, so the tails differ only by their own devices (within 3.4% at DC
     in seeds 2, 4, 7 and 8). The third-harmonic term fell to 0.15 degree or less. Seed 2 had
     hidden +0.72 degree of second harmonic behind -0.75 of third, and now shows it. The buffer,
     stability and detector decks do not include the top level and were not rerun.
   - Longer buffer pairs, on top of the shared gate. The input pair went to 26 um by 0.18 um and
     the assist pair to 14 um by 0.18 um, so the fixed length deviation is a smaller share of the
     channel. Seed 2 improved by 0.14 degree only. The 0.18 um pair has less gm and took the
     detector gain at fast under its limit, and its larger gates pulled the tank down by 42 MHz
     at vtune 0.6 V, more than the 29 MHz that tuning_high has at slow.
   - Longer coupling devices in the core, on top of the shared gate, on the schematic only (the
     layout was not redrawn). xm1 to xm4 went to 104 um by 0.18 um for the same on-resistance.
     Their larger gate capacitance changed the coupling's phase and strength. The core ran at
     5.38 GHz instead of 5.61, with 500 to 590 mV of tank swing instead of 675 to 795 mV and 5.9
     to 29 degrees of phase error before trim. At that swing the buffers limit less, and the
     third-harmonic term followed the tanks' amplitudes (seed 3, 593 and 498 mV, +0.65 degree).

   .. list-table::
      :header-rows: 1

      * - Run (8 seeds at tt)
        - Source
        - crossing_shift, worst seed
        - Seeds over 0.3 degree
        - Other rows
      * - Design of 192dd7a
        - extracted core
        - 0.800 (seed 7)
        - 3
        -
      * - Shared tail gate
        - extracted core
        - 0.641 (seed 2)
        - 1
        - outputs at tt: swing 392.7 mV, imbalance 0.236 dB, 12.91 mA, lv 1.137 V
      * - Shared gate, longer buffer pairs
        - extracted core
        - 0.503 (seed 2)
        - 1
        - buffer_crossing_shift 0.230, 0.250 and 0.130 and detector_gain 5.67, 6.74 and
          4.89 mV/deg at tt, slow and fast, buffer_stability 0.828 mS lowest (slow), all
          schematic
      * - Design of 176d9be (shared gate, cf 9.15 um, CI run)
        - extracted core
        - 0.597 (seed 2)
        - 1
        - seeds 7 and 8 at 0.205, the rest 0.17 or less
      * - Design of 192dd7a
        - schematic
        - 0.717 (seed 8)
        - 4
        -
      * - Shared gate, longer coupling devices
        - schematic
        - 0.765 (seed 3)
        - 3
        - pretrim phase error 5.9 to 29 degrees

   We kept the shared tail gate after checking it on the rows that see the top level. The cal
   bench at tt over its first 8 seeds gave the pins' skew at mid code a sigma of 0.51 degree
   against 1.37 without it, the unseen crossing shift 0.17 against 0.36, and a worst calibrated
   error of 0.55 degree against 0.62. The outputs bench at slow and fast (swing 421.5 and 388.8
   mV, imbalance 0.42 and 0.19 dB, 12.84 and 13.53 mA, lv_stress 1.118 and 1.149 V) and the
   decision bench at fast (right, margin 5.5 mV) stayed met. These are runs of the extracted core
   in a work tree of commit 9e29c63 with the change. The generated lv_stress lists were rewritten
   by ``make lvstress``, since they name the bias nets.

   The row needs matched I and Q tail currents, which the shared gate gives, and less second
   harmonic from both the core's coupling devices and the buffers' own offset. Both move a
   channel's rising and falling crossings apart, so a duty-cycle loop in the buffer (the drains'
   mean back to the gates through a low-offset integrator) could cancel them together. It was
   not tried.

Crossings (R29)
---------------

``make crossings`` runs each block's shortest bench once at the five crossings of
crossings/crossings.toml (tune, loopgain, startup, outputs, stability, detector, comparator and
decision, 40 runs). The first run was on the schematic core, between commits fef7cdd and 4b313ad,
and missed startup_loop_gain at slow_hot (2.53), lv_stress at fast_cold_high (1.210 V) and
detector_gain at fast_cold_high and fast_hot_low (4.73 and 4.97 mV/deg with the 0.5 pF pin
coupling of that time).

We ran it again on the extracted core with the detector of 192dd7a, in the tree of commit 9e29c63
(the last six runs of the last crossing started after the shared buffer tail gate of c2e0d2c went
in; at nominal process both buffers draw the same current either way). Every other row was met at
every crossing. The misses, before cf went to 9.15 um:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row
     - Figure
     - Limit
     - Cause, status
   * - slow_hot (ss, 105 C, low supply)
     - startup_loop_gain
     - 2.46
     - 3 to 5
     - The npn13G2's gm per mA falls with temperature and the slow passives add tank loss. The
       3 to 5 window is narrower than the spread of temperature and vtune (R31). Listed.
   * - fast_cold_high (ff, 0 C, high supply)
     - detector_gain
     - 4.98 mV/deg
     - at least 5
     - The 1 pF pin coupling into 4 kOhm left it 0.02 mV/deg short. Listed.
   * - slow_devices_fast_passives (ss devices, 0 C, low supply, fast passives)
     - tuning_low
     - 4.817 GHz
     - at most 4.8 GHz
     - New on the extracted core. The fast MIMs lower the bank and fixed capacitance while the
       slow devices keep the varactors' range, so the whole band sits high. Met since cf went to
       9.15 um (4.799 GHz, tune bench, item "Tuning re-centred on the extracted core").

The tune bench's settled readings at the crossings, on commit 84e22f0, are under Integration limits,
Tuning read before the core settled. lv_stress at fast_cold_high now reads 1.164 V, met.
fast_hot_low's detector gain reads 5.08 mV/deg, met.

Drawing the core
----------------

``layout/qvco_core.py`` draws qvco_core with both trim banks in gdstk, from the kit's PCells (made
one a process by ``layout/pcells.py``) and the kit's npn13G2 cell. ``make layout`` writes
build/layout/qvco_core.gds and ``make pictures`` the picture in doc/layout_qvco_core.png.
signoff/qvco_core.toml (kind analog) runs drc, lvs and pex on it, and one row on the core alone:
core_tune, the frequency at code 32 and vtune 0.6 V with the coil model.

The floor plan: core I left of the centre line and core Q its mirror image, so the two cores and
their routes mirror each other. Each core's four npn13G2 parts a side sit in one row in common
centroid (p n n p p n n p), with the collectors strapped on TopMetal2 to the tank bus, which runs
out to the tank pins on the outer edges for the coils outside. The coupling pair sits in its
isolbox, each device in two cross-placed parts. The p side's varactors, series MIMs and bias
feeds fill the upper half of a core and the n side's the lower half, as mirror images.

The trim banks
   A bank's two sides are drawn together. Each array is 8 by 8 units in a ring of dummy units
   whose plates are both on the bank node. A column holds units of one side, and each pair of
   columns holds the same bits on both sides, so each unit's partner is one column over. One
   half's array holds bit 5 (four pairs of whole columns), the other bits 4, 3 and 4 in whole
   pairs and a mixed pair (bit 2 four rows, bit 1 two, bit 0 and the round unit one each). The
   units' top plates join on one TopMetal1 plate a column: this half's side (near) up to a bar
   above the array and to the tab beside it, the other side (far) down to a bar below it and on
   a TopMetal2 strap past the centre line to the other half's near bar. A pair of whole columns
   has its eight differential fingers in one device in a strip under the array, between the
   two bit tracks; the mixed pair has one finger a row in the dummy column beside it, fed on
   Metal4 in the row.

First drawing without the differential switch
   The first drawing gave each side its own array in its own half of the core, about 60 um from
   its partner. A route from a bit node to the other side's would put a few fF on bit 0's node,
   near the 2 fF of its MIM, and take about half of its contrast. The bank was redrawn with the
   sides interleaved as above.

Mutual capacitance between the bank nodes
   With near and far columns alternating, the extraction gave 30.2 fF between var_ip and var_in.
   The order near, near, far, far, ... keeps a near plate beside a far one only within a pair,
   and the extraction now gives 16.6 fF.

Extracted run time
   Magic's netlist of the core has 1,724 devices, since every unit's switch, pull-up and MIM and
   every varactor finger is its own device; the schematic has about 150. The tune bench at tt took
   18.7 minutes, and core_tune at fast did not finish in signoff's 30 minutes.
   ``kokvane/merge_parallel.py`` merges the devices whose terminals are on the same nets, as lvs
   does: MOS devices to one instance with m = N and the junctions averaged, MIM units to one MIM
   with their total area and total perimeter (which keeps the capacitance, edge included, and the
   mismatch of the sum), and dummy MIMs dropped; every parasitic capacitor is kept. 164 devices remain. ``make extracted`` writes the
   merged netlist and signoff simulates it through the cell's ``extracted`` key, after checking
   it against the schematic and against Magic's capacitance. The tune bench then took 2.5 to 2.8
   minutes a corner and core_tune at fast about a minute. Its tests are in
   tests/test_merge_parallel.py.

Tuning re-centred on the extracted core (R17)
   The schematic's wire loads (25 fF a tank node and a few fF on the emitters, gates and tails)
   were taken out, since the extraction replaces them. With the fixed MIM cf at 11 um the tune
   bench on the extracted core read 4.322 to 4.726 GHz at slow and 4.556 to 5.005 GHz at fast:
   tuning_high missed at slow by 274 MHz. Each bank node (var_ip and the others) carries about
   160 fF of wiring and coupling, against 62 fF in a copy of the layout drawn without the banks,
   so the varactors' share of the tank fell and the range narrowed. cf is now 9 um: the tune bench
   reads 4.557 to 5.032 GHz at slow, 4.650 to 5.157 GHz at tt and 4.776 to 5.296 GHz at fast.
   tuning_high keeps 32 MHz at slow and tuning_low 24 MHz at fast, about 0.5% each; the MIM's
   own corner spread moves cf in the helpful direction at both ends.

   The crossings on the extracted core then read tuning_low 4.817 GHz at slow devices with fast
   passives, where the fast MIMs lower the fixed and bank capacitance and the slow devices keep
   the varactors' range. The band had to move down by 17 to 26 MHz to meet both ends at every
   corner and crossing. cf is now 9.15 um on both tanks, about 4 fF more. The tune bench on the
   extracted core (tree of f40b195 with the change) read 4.632 to 5.129 GHz at tt, 4.538 to 5.003
   at slow and 4.759 to 5.269 at fast, and at the crossings 4.547 to 5.016 (slow_hot), 4.758 to
   5.257 (fast_hot_low), 4.741 to 5.258 (fast_cold_high), 4.799 to 5.259 (slow devices, fast
   passives) and 4.490 to 5.009 (fast devices, slow passives). Every end is met, with 1.4 MHz to
   spare at the low end with fast passives and 3.2 MHz at the high end at slow. The two ends pull
   against each other by that much, so the band has no more room than this. These readings were
   taken before the core had settled; the band was widened and re-centred on the settled frequency
   later (Integration limits, Tuning read before the core settled).

Code step on the extracted core (R19), attempts on the layout
   On the schematic the codestep bench read 0.233 to 0.235 degree at fast and 0.482 to 0.486 at
   slow. On the extracted core (cf 9 um) it read 0.100 to 0.547 degree at fast and 0.196 to
   1.089 at slow, the worst steps at codes 8, 24, 40 and 56, with the mean step down to 0.166
   degree at fast. The extraction puts about 2 fF of wiring on each unit's bit node in the whole
   columns (1.8 fF for bit 3, which has no bus, 2.0 for bit 5 and 2.2 for bit 4) and about 3.2 fF
   in the mixed pair, whose Metal4 feeds to the row switches are 8 to 14 um long, against a 2 fF
   MIM. An off unit keeps the series of its MIM and its bit node, so the wiring takes about a
   third of each unit's contrast, and unevenly: per unit, bit 3 weighed 1.43 least steps, bit 4
   1.27 and the mixed bits 1.0 to 1.13. The attempt moved the bit tracks off the gate tracks and
   from under the plates to u = 5 um, and put the mixed pair's two bit feeds on Metal3 and
   Metal4 1 um apart. The per-unit wiring hardly moved, but the steps evened somewhat: 0.083 to
   0.403 degree at fast and 0.175 to 0.793 at slow (worst at code 16 at fast, code 39 at slow).
   The mean step, 0.167 degree at fast, is itself under the 0.2 limit, so evening the units
   alone cannot meet code_step_min. Both rows are pending. What is left to try: bit nodes with
   equal wiring a unit (every pair's switches in the strip, the small bits on their own tracks)
   and a larger unit MIM, which raises the contrast against the wiring; the window of 0.2 to 0.5
   degree against a slow to fast ratio of about 1.93 leaves about 13% for the steps' spread.

   Summing Magic's netlist by net pair shows where a bit node's capacitance goes. A unit of bit 5
   has 0.61 fF to vss, 0.49 to its code line, 0.40 to its own bank node, 0.32 to its partner on
   the other side and 0.30 to vdd; a unit of bit 3 has the same except 0.16 to its partner, since
   bits 5 and 4 also have their buses on Metal4 0.4 um apart. A unit of the mixed pair has 0.7 to
   0.9 fF to vss, 0.6 to 0.7 to its code line, 0.4 to 0.5 to its own bank node and 0.14 to the
   other one, 0.33 to 0.38 to its partner and 0.1 to 0.35 to each neighbouring bit. The coupling
   to the own bank node lies across the MIM and adds to it. The partner swings the other way
   while the bit is off, so that coupling counts twice against ground, and the coupling to the
   other bank node takes contrast away.

   - Attempt 2: every unit MIM 1.3 um square instead of 1.15 um, with the column plates widened to
     match, the near bars 0.1 um higher to keep TopMetal1 spacing, and cf 8.87 um to hold the
     tuning. On the extracted core the codestep bench read 0.126 to 0.525 degree at fast (mean
     0.217) and 0.266 to 1.026 at slow (mean 0.419), and the tune bench 4.557 to 5.020 GHz at slow
     and 4.780 to 5.287 at fast. The mean step rose with the unit's capacitance to the power 1.17,
     as planned, but the bits' weights a unit, read from the single-bit codes, moved by under 1%:
     in mean steps at fast, bit 3 1.09, bit 5 1.01, bit 0 1.0, bit 4 0.975, bit 1 0.91 and bit 2
     0.87. The carries into bit 3 (codes 7, 23, 39 and 55) still made 2.4 mean steps and those
     into bit 4 (codes 15 and 47) 0.6. The spread grows with the unit, which the plain divider of
     MIM and wiring would not do, so a larger unit alone cannot meet the rows. Not kept.
   - The merged netlist loses edge capacitance. kokvane/merge_parallel.py makes N unit MIMs one
     MIM of N times the width, which keeps the area but about half of the perimeter, and the kit's
     MIM has 0.04 fF of edge a micron. A unit of bit 5 loses about 0.1 fF against none for bit 0,
     which moves the carry into bit 5 by about 0.2 of a step in simulation alone. Attempt 3 gave
     the merged MIM the units' total area and total perimeter, as lvs adds them.
   - Attempt 3: each bit's unit MIM sized against its own wiring, with cf 8.83 um and the merge
     change above. The bits' MIMs went into the schematic as one instance each with m = N. The
     first sizes came from attempt 2's weights, taking a unit's weight as its simulated
     capacitance to the power 1.17 (the fit between attempts 1 and 2, within 0.01 for every bit),
     and two corrections followed from the codestep runs themselves. All figures below are on the
     extracted core.

   .. list-table::
      :header-rows: 1

      * - Cut
        - Unit MIMs, bits 5 to 0 (um)
        - codestep at fast (deg)
        - codestep at slow (deg)
        - Smallest step
      * - 1
        - 1.295, 1.34 by 1.295, 1.255, 1.39, 1.375 by 1.37, 1.335 by 1.33
        - 0.200 to 0.246
        - 0.401 to 0.469
        - carry into bit 3, 0.86 mean steps at fast
      * - 2
        - bits 3 to 0 at 1.26, 1.385, 1.37 and 1.335
        - 0.201 to 0.236
        - 0.394 to 0.456
        - carry into bit 5, 0.86 mean steps at fast
      * - 3
        - bit 5 at 1.3 by 1.295
        - 0.225 to 0.237
        - 0.431 to 0.462
        - every step within 3% of the mean at fast and 6% at slow

   With cut 3 every bit's weight a unit is within 0.6% of the mean at both corners. The codestep
   bench read 0.333 to 0.380 degree at tt, so both rows are met at every corner, with 12% to spare
   on code_step_min at fast and 8% on code_step_max at slow. The tune bench read 4.559 to 5.020
   GHz at slow, 4.654 to 5.146 at tt and 4.782 to 5.287 at fast, which keeps 20 MHz on
   tuning_high and 18 MHz on tuning_low. signoff/qvco_core.toml passed, with drc clean, lvs
   matched and core_tune at 5.084 to 5.263 GHz. The sizes would hold for this drawing only, and
   the schematic's units would differ by up to a fifth in area.

   The outputs bench at slow then read iq_imbalance 0.658 dB against 0.5 (0.429 in the last CI
   run), at the bank ends only: 0.63 to 0.66 dB at codes 0 and 63 for vtune 0.6 and 1.1 V, 0.36 to
   0.38 at vtune 0.1 V and under 0.01 dB at code 32. The imbalance follows the output phase error
   at the ends, about 0.044 dB a degree (9.1 degrees gave 0.377 dB and 14.7 gave 0.658), and the
   larger step took the ends' phase error to 14.7 degrees. The rows pull against each other.
   The code_step_min row needs a mean step of about 0.206 degree at fast even with every step
   within 3%, which at the slow to fast ratio of 1.90 is a span of 24.7 degrees at slow, ends
   near 12 degrees and an imbalance of about 0.54 dB. The cal bench with attempt 3 also read
   phase_error_calibrated 1.642 degree at tt, worst of 40 seeds, against 1.5 (1.395 in the last
   CI run), and 1.297 at slow (1.286), which was not looked into. Attempt 3 was therefore taken
   back with the merge change, and both code-step rows stay pending. The merge change then went
   back in on its own, since it corrects the simulation and not the design. With it the tune bench
   read 4.555 to 5.026 GHz at slow and 4.775 to 5.290 at fast, and agree 5.6 % at tt (extracted
   core, tree of 6cccf15 with the change). Meeting all three rows needs
   a step that moves less between the corners, or less amplitude imbalance for a given detune at
   the bank ends.

   The CI run of commit 176d9be (the merge change and cf at 9.15 um, unit MIMs as drawn) read the
   codestep bench at 0.191 to 0.669 degree at tt (mean 0.271, span 17.0 degrees), 0.231 to 0.833
   at slow (mean 0.328) and 0.121 to 0.442 at fast (mean 0.175). code_step_min is met at slow and
   missed at tt and fast, code_step_max missed at tt and slow; both rows stay pending.

   - Attempt 4, for the calibration inside the band (R38) as well: bit 3's unit stays near the
     smallest MIM and the lighter bits' units grow until they weigh as much, so the mean step
     rises only by the lighter bits' deficit and not to attempt 3's 0.23 degree at fast. All
     figures below are on the extracted core, from ``signoff sim`` on a work tree of commit
     ad90ea9 with the change; signoff/qvco_core.toml passed on every cut.

   .. list-table::
      :header-rows: 1

      * - Cut
        - Unit MIMs, bits 5 to 0 (um square), cf
        - codestep at tt, slow, fast (deg)
        - Worst carry, mean steps at fast
      * - 1
        - 1.19, 1.21, 1.15, 1.27, 1.245, 1.195; cf 9.05 um
        - 0.275 to 0.378, 0.342 to 0.455, 0.178 to 0.234
        - 1.23 into bit 4; tune at slow reached only 4.9954 GHz
      * - 2
        - bits 1 and 0 at 1.25 and 1.22; cf 8.94 um
        - 0.253 to 0.356, 0.344 to 0.427, 0.175 to 0.224
        - 1.16 into bit 4, 0.91 into bit 3
      * - 3
        - bit 3 at 1.165
        - 0.230 to 0.335, 0.302 to 0.440, 0.155 to 0.226
        - 0.80 into bit 5 (bit 3 now 1.6 % heavy)
      * - 4
        - bit 3 at 1.155
        - 0.278 to 0.329, 0.357 to 0.396, 0.189 to 0.208
        - 1.07 into bit 4; every bit within 1.2 % of the mean a unit

   The round unit was sized as bit 0. With cut 4 the mean step was 0.194 degree at fast, 11 %
   above the 1.15 um units': code_step_max was met at every corner and code_step_min at tt and
   slow, and fast stayed short at 0.189. cf at 8.94 um put the low end with slow devices and fast
   passives at 4.8025 GHz, past tuning_low, so cf went to 8.99 um: the tune bench read 4.5344 to
   5.0041 GHz at slow, 4.7600 to 5.2736 at fast, 4.7971 GHz at the low end with slow devices and
   fast passives and 5.0096 at slow_hot's top. The cal bench on that core (40 seeds a corner, the
   band edges of benches/band_edges.toml, not measured again for this core) read
   phase_error_calibrated 1.336 degrees at tt, 1.295 at slow and 0.985 at fast, every sample
   ending with done high; fast seed 25 read 0.505 degree. With even carries the row is met at
   every corner, against 1.674 at slow with the drawn units.

   The outputs bench at slow (cut 4 with cf 8.94 um) read iq_imbalance 0.509 dB against 0.5, at
   code 0 and vtune 1.1 V (0.497 and 0.486 dB at codes 0 and 63 at vtune 0.6 V), where the output
   phase error at the bank ends reached 11.9 to 12.4 degrees, about 0.042 dB a degree. The row
   held at 0.441 dB before, so the attempt was not kept, and the drawn units are 1.15 um square
   again. Attempts 3 and 4 together bound the units: the imbalance at slow leaves the mean step
   at most about 6 % above that of the 1.15 um units, and the units alone can even the carries
   only at bit 3's weight, 9 % above the mean. What is left is on the wiring, not the MIMs: give
   bit 3's nodes the wiring a unit that the bussed bits 4 and 5 have (their tracks carried down
   to a bus of their own, or a small MIM to vss on each bit 3 node), so that bit 3 weighs like
   the others with every unit at about 1.15 um.

   - Attempt 5, kept (commit 4c26249): bit 3's wiring brought up to bit 5's. Summing Magic's netlist
     as above, with the own bank node left out, the partner counted twice and bit r left out of bit
     0 (it is off with it), a unit's bit node had 2.04 fF for bit 5, 2.32 for bit 4, 1.68 for bit 3
     and 2.34 to 2.87 for the mixed bits. In the divider of a unit's MIM (with its coupling to its
     own bank node, about 2.4 fF) and this wiring, bit 3's 0.36 fF deficit gives 1.088 times bit 5's
     weight, against 1.079 read. A small MIM was out: the smallest, 1.15 um, is about 2 fF, more
     than five times the deficit. Bit 3's near track now goes on down on Metal3 to a bar under the
     code lines, and its far track steps down to Metal2 above that bar and goes on to a bar under
     it, so the two sides couple across the bars as the bussed bits' sides do. Bars of 21.2 um gave
     bit 3 2.22 fF, 13.5 um gave 2.04 and 11 um 1.98 (extraction only); 13.5 um was drawn. Bit 5 and
     bit 3 keep the 1.15 um MIM, bits 4, 2, 1 and 0 grow to 1.165, 1.225, 1.205 and 1.175 um, and
     the round unit is sized as bit 0: attempt 4's cut 4 sizes scaled to bit 5's weight, taking a
     unit's weight as its side to the power 2.34 (the 1.17 of attempt 3 on the area). The first cut
     was kept. On the extracted core (``signoff sim`` on the tree of 356b9b0 with the change) the
     codestep bench read every bit within 1.2 % of the mean a unit at every corner and the carries
     at 0.88 to 1.12 mean steps. With cf 9.05 um the tune bench read 5.0018 GHz at slow's top, 1.8
     MHz inside tuning_high, so cf went to 9.03 um. On commit 4c26249 (cf 9.03 um):

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow
        - fast
      * - codestep, smallest to largest step (deg)
        - 0.244 to 0.293
        - 0.307 to 0.376
        - 0.159 to 0.198
      * - codestep, mean step (deg)
        - 0.277
        - 0.335
        - 0.179
      * - outputs, iq_imbalance (dB)
        - 0.259
        - 0.461
        - 0.204
      * - tune, vtune 0.1 and 1.1 V (GHz)
        - 4.6297, 5.1329
        - 4.5331, 5.0048
        - 4.7581, 5.2738

   At the crossings the tune bench read 4.7955 GHz at the low end with slow devices and fast
   passives and 5.0099 at slow_hot's top, and the outputs bench 0.470 dB of iq_imbalance at
   worst, at slow_hot. code_step_max is met at every corner. code_step_min misses at fast only,
   where the mean step, 0.179 degree, is itself under the limit; the mean step is about 2 % above
   that of the 1.15 um units (0.271, 0.328 and 0.175 degree in the CI run of 176d9be), within
   the 6 % that iq_imbalance at slow leaves.

I/Q imbalance on the extracted core
   The outputs bench on the extracted core read 0.67 dB at slow (0.39 on the schematic) and 0.36
   at fast, at the bank ends. At slow and vtune 0.6 V the points read 0.66, 0.26 and 0.12 dB at
   codes 0, 32 and 63, so the whole line sat 0.26 dB off at mid code. The tanks themselves ran
   0.5 to 0.7 dB apart at mid code in the model's transients at every corner, with the pins'
   limiting buffers taking it down to 0.2 to 0.4 dB. Summing the merged netlist's capacitors by net
   pair under the QVCO's I-to-Q rotation showed the cause: the coupling nets' routes picked up each
   core's own tank signal in opposite senses (lag_ip and lag_in 1.43 fF to var_ip and var_in, lag_qp
   and lag_qn 2.3 fF to var_qn and var_qp, with no image on the other core) and coupled the two
   cores' coupling paths (lag_ip to lag_qn and lag_in to lag_qp, 3.0 fF each). Ideal bench
   capacitors that cancelled these, in a whole-circuit run at code 24 at tt, took the tanks from
   0.66 to 0.16 dB apart and the pins from 0.24 to 0.04 dB.

   - Attempt 1 on the layout: the lag channels moved clear of the bank's near bars with a vss
     shield between them and a track swap at the centre line, so the four lag routes have equal
     length and the corridors cross no channel; the corridors from the coupling resistors to the
     channels run on Metal2 between vss walls under a vss strip, and the gate exits of the two
     cores have equal lengths. Every coupling pair came within 0.2 fF of its image, but each lag
     net gained 9 fF to vss and the tuning range lost 11 to 15 MHz. iq_imbalance at slow read 0.425
     dB.
   - Attempt 2: the same with the channels and their shield on Metal5, which takes most of the
     added lag capacitance back out (lag nets 35.5 fF against 30.9 before). iq_imbalance at slow read
     0.4252 dB (0.26, 0.03 and 0.19 dB at codes 0, 32 and 63 at vtune 0.1 V, 0.41, 0.02 and 0.36 at
     1.1 V), and the tune bench read 4.553 to 5.025 GHz at slow and 4.773 to 5.289 at fast. The
     drawn core grew from 80,235 to 94,027 um2. This is the layout now.

   The figures are from outputs and tune runs at slow and fast on the extracted core, in a work
   tree of commit ce9dabf, before cf_q was set back (next item). The CI run of 192dd7a, with cf_q
   back at 9 um and the detector resized, read 0.25, 0.43 and 0.20 dB at tt, slow and fast.

Symmetric cf again
   With the coupling routes symmetric, the model's nominal runs put the cores' own offset within
   0.02 degree of zero at every corner, so the 1.3 fF that cf_q had carried (the centring item
   under "Error model and calibration") put quadrature at codes 35 and 36. cf_q is 9 um again, and the
   nominal model puts quadrature at code 31 at tt, slow and fast (agree runs at the three corners
   on commit a885440's core).

Decision at fast on the extracted core
   In the CI run the decision bench at fast read det_mv -0.96 at code 24 and -14.9 at code 40, so
   both decisions pointed down and decision_corners read 0; tt and slow held (margins 7.1 and 12.1
   mV). The tank lag read 89.4 degrees at code 24 and 87.2 at code 40, which puts quadrature near
   code 20 at the tanks and near code 23 at the detector, about 1.7 degrees off at code 32. Part
   of it is the mid code itself: bank I at code 32 has bit 5 on, in one array, and bank Q bits 4 to
   0 and round, in the other, and the two arrays' units weigh differently on the extraction (code
   step above). Where the rest comes from was found later: the coupling routes' asymmetry (I/Q
   imbalance item above) gave the cores an offset of their own of -1.0 to -1.5 degrees. With the
   routes symmetric, the CI run of 192dd7a read the decision right at every corner, with margins
   of 10.3, 14.7 and 5.4 mV at tt, slow and fast.

Schematic changes for lvs
   The isolbox instances of the coupling devices are drawn in the layout only, since the
   extraction has no isolbox device (its ring appears as a net with capacitance). The schematic's
   wire loads are gone (above), and the tank shunt rq is 15.2 um long in both.

Tank route resistance
   The extraction is capacitance only. The TopMetal2 bus from a tank pin to the farthest MIM is
   about 62 mOhm and the four collector straps about 29 mOhm in parallel (layout/qvco_core.py
   prints both from the drawn widths and lengths), so the benches put 0.1 Ohm in each tank route
   beside the coil model (benches/rig.inc, benches/core_tune.sp). It is an estimate.

Search logic and tables
-----------------------

Wrong expected code in a logic case
   The late-oscillator case expected code 25 with a 1.5 mV detector offset, but that offset
   stays once the core runs and moves the target by 0.6 of a code, so the right answer was 26.
   The case now uses 0.3 mV, which still sends the dead first search to 63. The logic was not
   changed.

HBT operating points when hot
   At 80 C and above every fresh npn13G2 operating point prints a NaN warning from the
   temperature limiting function, and some print a singular matrix at the base node, which
   dynamic gmin stepping recovers. The sizing runs accept the warnings but check each point's
   collector current against a continuous DC sweep to 0.5%.

Error model and calibration
---------------------------

The model (kokvane/model.py) takes every parameter from block runs at the same corner and seed,
all in one ngspice run (benches/cal.inc) that expands the whole top first. The tanks and the core
are read at the tuning voltage of each band edge at the corner, one model an edge (item
Calibration inside the band below); the detector and the comparator are read once:

- The tanks' small-signal resonances with the bias current at 1 uA (tank readings item below), at
  code 0, bits 3 to 5 alone, the bank's mixed row (code 7 with round high, split by unit count),
  and code 32 with a 2 fF bench capacitor across tank I and then across tank Q. Each tank's
  capacitance goes as 1/f^2, so any code's resonances follow from the readings by adding
  capacitance, not by a straight line.
- Two whole-circuit transients at code 32 with the same bench capacitors, started with a 3 mA
  kick so the tanks begin near their final swing. Their phase errors at the tanks and at the pins
  give K (degrees per unit of relative detune d), the cores' own offset at zero detune, the pins'
  line and the shift of the pins' crossings that the detector cannot see.
- The detector with the core and buffers off, its pins driven by sines at the swing and frequency
  of the core at the 4.8 GHz edge, with Q lagging by 90 and then 92 degrees, which gives its gain
  and offset.
- The comparator's trip level, by bisection with det_p and det_n held through 10 Ohm.

The search is sar_cal's own, with round high until done, and the 0/63 restart, run on each edge's
model. The cal bench prints, at each edge and as the worse of the two, err_before_deg at code 32
and err_after_deg at the search's code, both magnitudes of the signed errors, err_held_other_deg
with each edge's code held at the other edge, and t_cal_us from the logic's clock counts (76
clocks, 0.76 us, with no restart).

Buffer skew moves with the detune
   The first model added a constant skew from the tanks to the pins. In the nominal run at tt
   the pins' phase moved 894 degrees per unit of d against the tanks' 771, because the buffers'
   delays follow the I and Q amplitudes, which part with the detune. The model's slope read
   -0.254 degree a code against the transistors' -0.279 (9.0%). The pins now have their own
   line through the two bench-capacitor runs, and agree read 5.4% at tt on the next run.

Detector's coupling capacitors started charged
   The first detector run applied the sines at full amplitude from the operating point, so every
   coupling capacitor on a Q input started with half a swing on it, which the 10 ns input networks
   took tens of ns to lose. The fitted levels moved by several mV with the window. The sines now
   rise from zero over 0.5 ns. Against an 80 ns run of the same seed (offset 1.42 mV and gain 5.80
   mV per degree from the settled means), the 11 ns run with its levels fitted to two poles read
   1.32 mV and 5.40 mV per degree. The 0.1 mV is 0.02 degree. The gain's 7% does not matter to the
   search, which uses only the sign.

Settling fit's range check
   The detector fit refused a slow time constant at the end of its grid, but it checked the pole
   after the fine search had moved it, which left it at the grid's end only when no finer point
   fitted better. A test with a 300 ns pole, ten times past the grid, passed the old check. The
   coarse pole is now checked before the fine search. Read again with the new check, the 127
   detector runs of the CI run of commit 176d9be gave the same offsets and none failed.

Comparator read too early
   The first bisection read comp 1.1 ns after a 1 ns strobe and found the trip at the end of its
   range (-3.95 mV) at every seed, because the latch's clock comes through a resistive divider
   and the preamplifiers need about 10 ns to follow a step. A single transient with the levels
   moved between strobes failed the same way. Each trial now starts from its own operating point,
   strobes for 4.95 ns as the comparator bench does, and reads comp after the strobe has fallen.
   A trip within 0.2 mV of the range's end fails the run.

Centring quadrature at mid code (decision_corners)
   The model's nominal runs put the cores' own offset at -1.0 to -1.5 degrees at the tanks, with
   quadrature at code 28 at tt, 29 to 30 at slow and 24 at fast at the pins, so the decision at
   code 24 read above quadrature at fast. cf_q is now 9.05 um against cf_i's 9 um, about 1.3 fF
   or four codes on tank Q. The nominal model then puts quadrature at code 32 at tt, 33 at slow
   and 30 at fast, and the decision bench read margins of 11.1, 14.5 and 4.1 mV at tt, slow and
   fast. The shift moves code 0 further from quadrature, which the imbalance item below takes up.

Tank readings with the tails off
   In the first whole run (CI run of commit 4a4affd) one sample (slow, seed 26) read tank I 13.6
   MHz higher at code 7 with round high than at code 0, where every other sample read about 5 MHz
   lower, and the model's steps turned non-monotonic, so that sample's calibrated error read 4.36
   degrees. Rerun bit by bit, code 0, code 1 or round alone each moved tank I by about +18 MHz,
   and code 4 by -3 MHz. With en low the cores' emitter and tail nodes have no DC path but
   leakage, so their operating point, and the junction capacitance on the tanks, jumped with the
   seed and the inputs. The tank readings now run with en high and the bias current at 1 uA: the
   same seed then read -0.90, -1.63, -3.09 and -5.55 MHz for codes 1, 2, 4 and 7, which add up,
   and round left tank I alone. The codestep bench's readings moved the same way and its figures
   stayed within 0.002 degree, since the nominal runs had not jumped.

Calibrated error (phase_error_calibrated), attempts 1 to 3
   Attempt 1 is the first whole run with the model (commit 4a4affd): the worst of 40 seeds read
   1.645 degrees at tt (seed 31), 1.627 at slow (seed 15, not counting seed 26 above) and 1.337
   at fast, against 1.5. The detector's offset had a sigma of 1.73 mV over the first 10 seeds at
   tt (2.2 to 2.4 mV over 40 seeds at each corner), which at 5 to 6 mV a degree puts about 1.1
   degree into the worst seeds at 3 sigma; the comparator's trip had 0.44 mV, and the crossing
   shift the detector cannot see reached 1.07 degree (tt seed 31). The budget allows 0.40 degree
   for the detector.

   - Attempt 2: the mixer switches at l = 0.26 um and four times their area (cal bench, 10 seeds at
     tt): offset sigma 0.73 mV, but the detector bench read 4.36, 5.46 and 3.74 mV per degree at tt,
     slow and fast, so detector_gain failed. Coupling capacitors of twice the area brought fast to
     4.06 only.
   - Attempt 3: l = 0.18 um at twice the area, with 600 fF coupling capacitors and 17 kOhm gate
     bias resistors (10 ns as before): offset sigma 1.17 mV over 10 seeds at tt, gain 5.77, 6.88 and
     5.20 mV per degree. This is the detector now. The CI run of commit 176d9be read
     detector_offset 1.16 mV sigma over the first 10 seeds at tt, and the row stays pending.

Calibrated error after the merge change and the shared tail gate
   The CI run of commit f40b195, with the shared buffer tail gate and the merge that keeps the
   MIMs' perimeter, read phase_error_calibrated 1.423, 1.513 and 1.586 degrees at tt, slow and
   fast, all at seed 15, against 1.5. At fast the search stopped at code 23. The carry from code
   23 to 24 (bits 0 to 2 off, bit 3 on) is a 0.57 degree step in that seed's model, three mean
   steps (the code-step item under Drawing the core), and the detector output at code 24 sat
   0.013 mV under the trip level. The seed's detector offset, -3.05 mV at 3.93 mV a degree, puts
   0.8 degree into the result by itself.

   - Without the shared gate (tree of f40b195 with the gate taken out and cf at 9.15 um) the cal
     bench read 1.547 at tt and 1.542 at slow, both at seed 31, whose unseen crossing shift is
     1.20 degrees with separate tail gates and 0.21 with the shared one. The gate stays.
   - With cf at 9.15 um and the shared gate the cal bench read 1.233 degrees at tt (40 seeds),
     1.404 at slow and 1.071 at fast (first 15 seeds each), seed 15 the worst at each corner. This
     is the design now. The CI run of commit 176d9be read the same figures over all 40 seeds at
     each corner, seed 15 the worst at each, with means of 0.36, 0.37 and 0.32 degree; the row is
     met at vtune 0.6 V with 0.096 degree to spare at slow (inside the band it is not: item
     Calibration inside the band). The detector's offset over the 40 seeds had a sigma of
     1.60, 1.78 and 1.31 mV at tt, slow and fast, and the unseen crossing shift reached 0.50, 0.57
     and 0.42 degree (seed 24 at each corner).
   - The bit-sized unit MIMs of the code-step item's attempt 3, with the shared gate, read 1.111 at
     tt, 1.201 at slow (40 seeds) and 0.961 at fast (first 22 seeds), since every carry is then one
     step. They were not kept, because iq_imbalance at slow misses with them (0.658 dB).

Calibration inside the band (R38)
   The calibrated rows bind over the band of 4.8 to 5.0 GHz, and the cal, codecheck and agree
   benches calibrated and held the code at vtune 0.6 V, where the core runs read 5.08 to 5.10 GHz
   at tt and 5.15 to 5.17 at fast, above the band. Below 0.6 V the varactors' C-V curve is steep,
   so their mismatch detunes the tanks differently there, and the model's mean step falls: 0.19
   to 0.22 degree a code at the 4.8 GHz edge and 0.26 to 0.31 at the 5.0 GHz edge at tt, against
   0.29 to 0.35 at 0.6 V (40 seeds).

   Band edges. The band_edges bench (benches/band_edges.sp with benches/band_search.inc) takes the
   tune bench's settled reading at code 32 and finds each edge's vtune by regula falsi with the
   Illinois step, to within 0.5 MHz, and ``make band`` writes benches/band_edges.toml. On the tree
   of bc97da7 (``signoff sim``, 9 to 11 readings a corner of about 2.5 minutes each) the edges
   are at 0.3009 and 0.4355 V at tt, 0.2883 and 0.9779 V at slow and 0.2639 and 0.4562 V at fast.
   One bracket reading at slow (0.25 V) moved by 0.56 MHz between its two runs and failed the
   settled check; the generator takes an edge only from a settled reading of its own, and both
   were. The table has to be made again after any change that moves the tuning. The cal bench's
   core runs, read 3 to 4.5 ns after the kick, sat 29 MHz below to 6 MHz above the edges over 40
   seeds at each corner, so a run more than 45 MHz off fails as a stale table.

   The miss shown (commit 4325548). The model was built at vtune 0.6 V and at both edges, the
   search ran at 0.6 V, and its code was read at the edges: phase_error_calibrated 2.910 degrees
   at tt (seed 17), 2.168 at slow (seed 34) and 2.238 at fast (seed 17), with 10, 3 and 4 of the
   40 seeds over 1.5. Held on the whole circuit at both edges, the same codes read 0.999 to 1.562
   degrees over codecheck's five seeds at tt, within its 2.0. Read at each of the three levels,
   the detector's offset moved by 0.11 mV at most and its gain by under 6 %, so the bench now
   reads it once.

   Attempt 1 in the band: calibrate where the link runs (commit 24ae5f0). The search runs on each
   edge's model and each row takes the worse edge. ``signoff sim`` of the cal bench on that commit
   read 1.176 degrees at tt, 1.674 at slow and 1.003 at fast (seed 15 the worst at each; means
   0.37, 0.45 and 0.34), so the row misses at slow in one seed. That seed's detector offset is
   -0.94 degree and its unseen crossing shift 0.23 degree, and at the slow 4.8 GHz edge the search
   stops at code 23, before the carry into bit 3, which is 0.79 degree in its model there, 2.6
   mean steps (code-step item under Drawing the core). The carry and the offset set the worst
   seed at 0.6 V as well (items above). At fast, seed 25's search at the 4.8 GHz edge ended at
   code 0 twice and left done low, in 1.52 us: 63 steps of 0.118 to 0.137 degree span 7.4 to 8.7
   degrees there, and the pre-trim error of that seed reached 3.15 degrees, so the detector's
   offset put the point the search aims at past the bank's end. The bank hangs on the varactor
   side of the series MIMs, and its share of the tank falls where the varactors are inverted.
   A code found at one edge and held at the other read up to 4.22 degrees at tt, 3.14 at slow and
   2.14 at fast (phase_error_held_across_band, stated). codecheck read 0.103 to 0.765 degree at tt
   with each edge's code held at that edge.

   Model against transistors at the edges. agree read 14.6 % at the 4.8 GHz edge and 17.3 % at
   the 5.0 GHz edge (model -0.201 and -0.276 degree a code, transistors -0.2356 and -0.2355),
   against 5.7 % at 0.6 V, within the row's 20 %. The transistors' slope did not move between the
   edges while the model's moved by 37 %. The model reads the tanks small-signal with the bias at
   1 uA, where each varactor sits at its DC point, while in the oscillating core they swing across
   their C-V curve; whether that is the cause was not looked into. With the planted fault the same
   bench read 63.9 % at the 5.0 GHz edge (signoff sim on the tree of 24ae5f0 with the patch).

   Not moved: the decision, codestep and pretrim benches still run at vtune 0.6 V, and their
   figures at the band edges were not run. What is left for the row is the carry into bit 3 and
   the detector's offset (code_step_max and detector_offset, both pending after three attempts;
   bit-sized unit MIMs, which even the carries, read 1.201 degrees at slow at 0.6 V), and bank range
   at the low edge at fast, which the bank's place behind the series MIMs limits.

   Attempt 2 evened the carries at the band edges with bit-sized units that raised the mean step
   by 11 % (attempt 4 under "Code step on the extracted core"): the row read 1.336 degrees at tt,
   1.295 at slow and 0.985 at fast, met, and fast seed 25 ended with done high, but iq_imbalance
   read 0.509 dB at slow against 0.5, so it was not kept.

   Attempt 3, kept: the carries evened by wiring at a mean step about 2 % higher (attempt 5 under
   "Code step on the extracted core", commit 4c26249), with the band edges measured again for that
   core (commit 081798a: 0.3006 and 0.4352 V at tt, 0.2880 and 0.9803 V at slow, 0.2618 and
   0.4558 V at fast). ``signoff sim`` of the cal bench on commit eb501ab (40 seeds a corner, the
   search at each edge) read:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - phase_error_calibrated, worst (seed) and mean (deg)
        - 1.077 (15), 0.37
        - 1.302 (15), 0.43
        - 0.901 (15), 0.34
      * - before trim at code 32, worst and mean (deg)
        - 3.83, 1.30
        - 3.89, 1.29
        - 3.51, 1.04
      * - code found at one edge held at the other, worst (deg)
        - 3.65
        - 2.74
        - 2.02
      * - final codes, 4.8 and 5.0 GHz edges
        - 9 to 43, 20 to 38
        - 18 to 38, 22 to 36
        - 0 to 49, 8 to 43
      * - model's mean step, 4.8 and 5.0 GHz edges (deg a code)
        - 0.178 to 0.215, 0.248 to 0.294
        - 0.269 to 0.334, 0.348 to 0.428
        - 0.112 to 0.132, 0.151 to 0.173

   The row is met at every corner. Seed 15 is now the worst at each corner; at slow its 1.30
   degrees is at the 5.0 GHz edge, where its detector offset, -4.74 mV at 4.95 mV a degree, is
   about -0.96 degree. The codecheck bench read 0.127 to 0.555 degree over its five seeds at tt
   and the agree bench 14.7 % at the 4.8 GHz edge and 17.2 % at the 5.0 GHz edge (``signoff sim``
   on eb501ab).

   Still short: at fast, seed 25's search at the 4.8 GHz edge ends at code 0 twice and leaves done
   low, with its pins 0.38 degree from quadrature there (1.52 us; the other 119 runs end with done
   high in 0.76 us). Its pre-trim error there is 3.51 degrees, 28.6 codes of its 0.123 degree
   step, and its detector's offset, -1.55 mV at 4.36 mV a degree, takes the point that the search
   aims at past code 0. The final codes sit 1.1 to 3.4 codes below 32 on average at every corner
   and edge (means of the 40 seeds); without mismatch the outputs bench reads -0.15 to -0.35
   degree at code 32, about one code of that, and the rest was not traced. Centring
   the bank by the three codes that seed 25 would need (cf_q about 1 fF above cf_i) was worked
   out and not run: the outputs bench reads iq_imbalance at slow at code 0 (0.461 dB at 11.1
   degrees, against 0.445 dB at 11.4 degrees at code 63), and three codes there, about 1 degree,
   would take it to about 0.50 dB. A larger span hits the same row (attempt 2). The bank's share
   of the tank falls at the fast corner's low edge, where the varactors are inverted; the
   remedies are the chopped search (detector_offset) or a bank whose share does not fall there.

Planted fault against model_agreement (R34)
   A slip that the model's benches and the transistors' slope see alike moves both slopes and
   cannot fail agree. The first planted slip wired the core's vdd to en, which the tank readings
   saw while they ran with en low (agree 37 %), and both sides saw it alike once the readings
   moved to en high at 1 uA. Two more were tried and did not stand: 100 kOhm in each code line
   (agree 5.8 %) and a detector common-mode resistor to vdd aimed at phase_error_model_code,
   which ran the comparator's bisection out of its range, a crash rather than a miss.

   Slips whose effect at the slope's codes differs from what the model composes out of
   single-bit readings at 1 uA and two transients at code 32 were then run through agree at tt
   on the schematic core (1.3 % without a slip): the differential switches gated off 17.2 %, the
   coupling capacitors at a tenth 11.0 %, a 6 kOhm leak into each core mirror (cores on during
   the tank readings) 8.6 %, the varactor bias divider swapped 3.7 %, and the pull-ups gated off
   0.1 %. The planted fault is the first one on the extracted core, with the strip switches of
   bits 3 to 5 gated by vss in both the schematic and the layout (tests/faults, rebuilt by make
   extracted). An on cell pair then reaches ground through its two grounded switches alone, three
   times the designed resistance. On the tree before the MIM merge and cf changes the model read
   -0.177 degree a code against the transistors' -0.134, 31.9 % (-0.290 against -0.274 without
   the slip); in the CI run of 176d9be it read -0.188 against -0.144, 30.95 % (-0.310 against
   -0.294, 5.69 %, without it). On the earlier tree the tank amplitudes in the hold runs
   parted by +1.8 and -2.6 % at codes 24 and 40 against +1.5 and -1.7 % without it, so the
   larger fall on the transistors' side is not the amplitude split alone; the rest was not
   isolated.

Integration limits
------------------

Supply ramp
   With en low, a fast ramp of both supplies takes a buffer input gate past 1.2 V against vss,
   because the tank's step reaches the gate through the 0.6 pF input capacitor faster than the 5
   kOhm gate resistor can pull it back (about 3 ns). The ramp bench (benches/ramp.sp) ramps vddo,
   vdd, the bias current and the code drivers together from 1 ns, with en low and code 32 as
   sar_cal holds it, and reads the thin-oxide stress of the outputs bench over the whole run. We
   ran it through ``signoff sim`` at fast over ramps of 1 to 20 ns at vtune 0.1 and 1.1 V, and at
   every corner over 10 to 25 ns at vtune 0.1, 0.6 and 1.1 V, on the tree of commit 6f7bbf6 with
   the bench added.

   The buffer gate read 1.385 V at 1 ns, 1.243 V at 3 ns, 1.208 V at 4 ns and 1.181 V at 5 ns at
   fast. At vtune 1.1 V a second node goes over for much slower ramps. The tank's rise reaches
   vtune through the series MIMs and the varactors, and the 1 kOhm of the loop filter lets it rise
   above its 1.1 V (source and drain of the varactors against their bulk). It read 1.656 V at 1 ns,
   1.271 V at 10 ns, 1.212 V at 16 ns, 1.200 V at 18 ns and 1.190 V at 20 ns at fast, and 1.206 V
   at tt and 1.203 V at slow at 16 ns. 20 ns is the shortest ramp of these that holds at every
   corner, so the datasheet now requires ramps of at least 20 ns, and the row supply_ramp_stress
   holds ramps of 20 and 25 ns at vtune 0.1, 0.6 and 1.1 V at every corner (1.186, 1.183 and 1.190
   V at tt, slow and fast). The bench's six runs take about 50 s a corner. The circuit was not
   changed.

Start after the supply ramp (R39)
   The datasheet let en rise once both supplies were in range and did not say how long after.
   While the supplies ramp, the tanks push charge onto the AC-coupled gates: the buffers' input
   gates through their 0.6 pF couplings against 5 kOhm, and the varactor gates through the series
   MIMs against 20 kOhm. These levels take from a few ns to some tens of ns to return once the
   ramp ends, and a core started in that time adds its growing swing to a displaced level. The
   ramp bench held en low through its whole run, and the outputs and startup benches enable the
   core with settled supplies, so no bench started the core soon after a ramp.

   The ramp bench now also ramps both supplies in 20 ns with en low at vtune 1.1 V and code 32,
   raises en a wait after the later supply enters its range (vdd 1.14 V, vddo 1.425 V;
   benches/start_time.inc), kicks the tank as the outputs bench does, and ran 20 ns past en. We
   ran it through ``signoff sim`` at tt, slow and fast and, with ``--at temp=0 --at vdd=1.26 --at
   vddo=1.575``, at ss and ff (the second is the fast_cold_high crossing), with waits of 1, 10,
   20, 30 and 50 ns, on the tree of commit 31cadf2 with the bench change. Plain ngspice on the run
   decks that it wrote, with the wait changed, ran 11 to 19 ns at ss and 2 to 8 ns at ff, both at
   0 C and high supply. Each figure is the largest voltage across any two terminals of any sg13_lv
   device over the whole run, ramp included; 1.1916 V at high supply and 0 C is the vtune node's
   own peak during the ramp.

   .. list-table::
      :header-rows: 1

      * - wait from both supplies in range to en
        - ss, 0 C, 1.26 and 1.575 V
        - ff, 0 C, 1.26 and 1.575 V
        - tt
        - slow
        - fast
      * - 1 ns
        - 1.2837 (buffer Q input gate)
        - 1.2439 (buffer Q input gate)
        - 1.1936
        - 1.1829
        - 1.2060
      * - 2 ns
        -
        - 1.2236 (buffer I input gate)
        -
        -
        -
      * - 4 ns
        -
        - 1.1980
        -
        -
        -
      * - 6 and 8 ns
        -
        - 1.1916
        -
        -
        -
      * - 10 ns
        - 1.2080 (varactor gate)
        - 1.1916
        - 1.1863
        - 1.1829
        - 1.1908
      * - 11 to 14 ns
        - 1.2061, 1.2042, 1.2023, 1.2005 (varactor gate)
        -
        -
        -
        -
      * - 15 ns
        - 1.1986 (varactor gate)
        - 1.1916
        - 1.1863
        - 1.1829
        - 1.1908
      * - 16 to 19 ns
        - 1.1969, 1.1951, 1.1934, 1.1916
        -
        -
        -
        -
      * - 20, 30 and 50 ns
        - 1.1916
        - 1.1916
        - 1.1863
        - 1.1829
        - 1.1908

   At ss, 0 C and high supply the varactor gate falls by about 1.8 mV a ns of wait, and 15 ns is
   the shortest wait in whole ns that holds, by 1.4 mV. With the step capped at 5 ps in place of 20 ps,
   14 ns read 1.2002 V and 15 ns 1.1983 V. A run taken to 40 ns after en, in place of 20, read the
   same 1.1986 V at 15 ns. The datasheet now requires en to rise at least 15 ns after both
   supplies are in range. supply_ramp_stress holds the start runs at waits of 15 and 50 ns with
   the ramp runs at tt, slow and fast, and the new row supply_ramp_stress_cold_high holds the same
   bench at ss and ff at 0 C, 1.26 and 1.575 V. The first committed bench stretched the stress
   window of the generated includes to 120 ns for the start runs, and signoff then voided the
   outputs bench, whose 32 ns run ends inside that window. The window is 1 to 32 ns again, and
   the start runs all run to 95 ns and read the same pairs through lv_peak_long.inc, whose window
   ends there. ``signoff sim`` of the ramp bench on commit 8bbe658 read supply_ramp_stress at
   1.1863, 1.1829 and 1.1908 V at tt, slow and fast, and supply_ramp_stress_cold_high at 1.1986 V
   at ss and 1.1916 V at ff, the figures of the 20 ns runs past en. Only ss at 0 C and high supply
   was swept finer than 10 ns; a wait between the listed ones was not run elsewhere. The circuit
   was not changed.

Tuning read before the core settled (R37)
   The tune bench read the frequency 9 to 14 ns after enable, while the bases, the coupling gates
   and the tails were still moving after the bias came on. At slow, code 32 and vtune 1.1 V the
   deck enabled at 1 ns and run to 80 ns read 5.0033 GHz at 10 to 15 ns, 4.9982 at 20 to 25 and
   4.9956 to 4.9957 from 45 ns on (plain ngspice on the run folder that ``signoff sim`` wrote for
   the tune bench, tree of commit 296100b). The tuning had been centred on the early reading with
   3 MHz to spare, so the settled frequency missed tuning_high by 4.3 MHz.

   Bench. The tune and tune_curve benches now start enabled from the operating point, so the bias
   starts settled and only the swing, with the bias shift it brings, has to settle. The rig's
   enable source starts at its DC value, so en_dc=1 keeps a bench enabled through the transient.
   benches/settled_frequency.inc reads two runs of 25 periods from 15 ns; the second is the figure,
   and a run whose two readings differ by more than 0.5 MHz fails. In runs started this way (the
   kick 1 ns later than in the bench, tree of 296100b) and read as the bench reads from 15 ns, the
   frequency crept up towards the settled value: 0.5 to 0.8 MHz below the runs enabled at 1 ns and
   run to 70 or 80 ns, at slow and tt at vtune 1.1 V and at fast at 0.1 and 1.1 V, with 0.07 to
   0.33 MHz between the two readings. On commit 84e22f0 the bench read 0.5 and 0.6 MHz below such
   runs at the two binding ends (below), and at slow_hot its readings came from above (-0.05 to
   -0.10 MHz apart). A low reading errs safe for tuning_high and by under 1 MHz the other way for
   tuning_low. In the tune_curve runs on commit 84e22f0 the point at tt and vtune 0.35 V, inside
   the varactors' transition, moved by -0.49 MHz between the readings, near the bound; the other 14
   points moved by 0.01 to 0.30 MHz. The 27 ns runs took 248 to 310 s a corner with other runs
   sharing the cores, against 163 s on average for the 16 ns ones in the CI run of 176d9be. With
   the bench changed, the tune bench read 4.5285 to 4.9952 GHz at slow (``signoff sim``), so
   tuning_high failed and stood in signoff/pending.

   Re-centring. The top at slow had to rise by at least 5 MHz while the low end at the crossing of
   slow devices with fast passives, 4.7925 GHz on the settled reading, stayed below 4.8 GHz.
   Lowering cf alone lifts that low end by about 0.73 of the top's rise, which left a few MHz at
   each end. A larger series MIM cv gives the varactors more of the tank and widens the band. On
   the extracted netlist with the MIM sizes edited, cf from 9.15 to 8.9 um moved the slow top by
   +37 MHz and that low end by +27 MHz, and cv from 30 to 30.5 um by -15 and -26 MHz. cv is now
   30.15 um and cf 9.05 um, drawn and extracted. On commit 84e22f0 the tune bench read 4.629 to
   5.133 GHz at tt, 4.532 to 5.005 at slow and 4.757 to 5.274 at fast, and at the crossings 4.535
   to 5.010 (slow_hot), 4.757 to 5.262 (fast_hot_low), 4.740 to 5.264 (fast_cold_high), 4.795 to
   5.262 (slow devices, fast passives) and 4.489 to 5.014 (fast devices, slow passives), every end
   met (``signoff sim``). Runs enabled at 1 ns and run to 80 ns settle at 5.0054 GHz at slow,
   vtune 1.1 V, and 4.7952 GHz at slow devices with fast passives, vtune 0.1 V, 0.5 and 0.6 MHz
   above the bench's readings. Under the old reading that low end would have read 4.801 GHz at
   10 to 15 ns.

   The listed misses on the same tree (``signoff sim``): code_step_max 0.844 degree at slow (0.833
   in the CI run of 176d9be), code_step_min 0.117 at fast (0.121), crossing_shift 0.500 at tt
   (0.597), phase noise -107.34 dBc/Hz at slow (-107.37), and at the crossings startup_loop_gain
   2.447 at slow_hot (2.46) and detector_gain 4.978 mV/deg at fast_cold_high (4.98). None moved
   the wrong way by a tenth. Why crossing_shift read lower was not looked into.

CI time
-------

``bash .ci/run`` on a clean clone of the repository, on this machine's 8 cores with an empty
HOME, took 800 s (13.3 minutes) for the first whole run, while other simulations shared the
cores, and 851 s (14.2 minutes) for the run before the kick and step changes, both green with
SIGNOFF OPEN. The run after the kick and step changes took 638 s (10.6 minutes), and a later run,
before the error model's benches, 544 s, both green with SIGNOFF OPEN. The 3 ps step cap made the transients
faster, not slower. The run with the varactor bias change took about 15 minutes and failed lv_stress, so that
change was taken back. The plan's budget is 30 minutes. The spec check (every bench at every
corner, 90 comparator samples) took most of it, 538 s in that run; the run table below gives the
current figures.

Run table with the model's benches (R33)
   ``bash .ci/run`` of commit 176d9be on a clean clone with an empty HOME, on this machine's 8
   cores, took 1,554 s (25.9 minutes) of wall time. The spec check of signoff/kokvane.toml took
   1,409 s, its planted faults 72 s, and signoff/qvco_core.toml about 45 s. The seconds a run
   below are from the run folders' file times in that run (the first file of a run to its last),
   one ngspice thread a run; the core-minutes are their sum. The cal bench's 120 samples are half
   of it. Before its kick was taken away for the detector and comparator runs a sample took about
   55 s, and with the ten tank states about 65 s. The run of commit 192dd7a, before the shared
   tail gate and cf at 9.15 um, took 27.5 minutes and 195 core-minutes.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs
        - Seconds a run, mean (longest)
        - Core-minutes
      * - cal
        - 120
        - 44.6 (57.7)
        - 89.2
      * - outputs
        - 3
        - 536 (620)
        - 26.8
      * - decision
        - 3
        - 243 (272)
        - 12.1
      * - codestep
        - 3
        - 239 (253)
        - 11.9
      * - tune
        - 3
        - 163 (187)
        - 8.1
      * - comparator
        - 90
        - 5.2 (7.2)
        - 7.8
      * - pretrim
        - 8
        - 51 (59)
        - 6.8
      * - codecheck
        - 5
        - 52 (57)
        - 4.3
      * - startup
        - 1
        - 229
        - 3.8
      * - buffer
        - 10
        - 20 (23)
        - 3.3
      * - detector
        - 3
        - 51 (53)
        - 2.6
      * - noise
        - 3
        - 38 (53)
        - 1.9
      * - flow
        - 1
        - 92
        - 1.5
      * - agree
        - 1
        - 58
        - 1.0
      * - loopgain
        - 3
        - 20 (21)
        - 1.0
      * - logic
        - 1
        - 20
        - 0.3
      * - stability
        - 3
        - 1.3 (1.4)
        - 0.1
      * - reset
        - 1
        - under 1
        - 0.0
      * - total
        - 262
        - 
        - 182.6

   That is 183 core-minutes against the 150 of the plan's budget, which was set before the
   sweeps, the seeds and the extracted core. The detector_offset bench (21 core-minutes) is gone:
   its row now reads the cal bench's detector runs of the first 10 seeds at tt, which signoff
   runs once for both rows.

   The CI run of commit beece71, with the ramp bench added (three runs of 54 to 60 s), took
   1,677 s of wall time on a clean clone with an empty HOME, of which the spec check of
   signoff/kokvane.toml took 1,523 s, against the 30 minutes of the budget.

   The CI run of commit bc97da7, with the tune bench's 27 ns runs, took 1,682 s. The search at
   both band edges (Calibration inside the band) reads the tanks and the core twice a sample:
   in ``signoff sim`` of the cal bench on commit 24ae5f0, six runs at a time, a sample took 72.9
   s on average (98.5 s the longest), against 44.6 s in the CI run of 176d9be, and codecheck and
   agree each run four hold decks instead of two. From those times the whole of .ci/run should
   take about 33 to 36 minutes on this machine, over the 30 minutes of the budget. The CI run of
   commit 31cadf2 took 1,975 s (32.9 minutes). The detector is read once a sample, not at each
   edge, which saves about 10 s a sample. The ramp bench's start runs (Start after the supply
   ramp) take it from about 50 s to 210 to 260 s a condition, at five conditions in place of three.
   The CI run of commit 356b9b0, with them, took 2,289 s (38.2 minutes), and that of 0b01f5f,
   with the evened bank, 2,295 s.
