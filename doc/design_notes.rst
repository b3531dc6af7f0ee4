Design notes
============

These notes keep each design failure met while building Kokvane, with its cause and fix, and
every recorded attempt at a limit that is still missed. Figures name the run that made them.
All figures here are from schematic simulations in ngspice with the kit's models; nothing has
been extracted yet.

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
   operating point failed with a singular matrix. The benches now run with ``rshunt=1e12``,
   which leaves the node at 1 TOhm to ground. The unit itself is unchanged.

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

Detector offset under mismatch
   Over 10 seeds at tt the detector's offset sigma is about 1.9 mV (0.29 degrees), against the
   0.12 degrees the error budget allows. A version with 0.26 um switches gave 1.2 mV but only
   5.3 mV per degree at fast. The comparator (0.42 mV sigma) takes back part of the budget. The
   cal bench must carry both offsets, and the budget is to be recomputed then.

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

CI time
-------

``bash .ci/run`` on a clean clone of the repository, on this machine's 8 cores with an empty
HOME, took 800 s (13.3 minutes) for the first whole run, while other simulations shared the
cores, and 851 s (14.2 minutes) for the run before the kick and step changes, both green with
SIGNOFF OPEN. The run after the kick and step changes took 638 s (10.6 minutes), and the run of
the current tree 544 s, both green with SIGNOFF OPEN. The 3 ps step cap made the transients
faster, not slower. The run with the varactor bias change took about 15 minutes and failed lv_stress, so that
change was taken back. The plan's budget is 30 minutes. The spec check (every bench at every
corner, 90 comparator samples) takes most of it, 538 s in the last run.
