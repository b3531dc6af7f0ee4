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
   most of the tuning happened above 0.6 V. The gates are now biased at 1.25 V from an rppd
   divider on vddo.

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
