Kokvane datasheet
=================

Kokvane makes the 5 GHz I and Q clocks of a chiplet link receiver in IHP SG13G2 and trims its
own quadrature at start-up. A series-coupled QVCO on vddo drives two CML buffers on vdd. A
passive I x Q mixer and a StrongARM comparator tell the 6-bit search logic on which side of
quadrature the trim code lies, and the code detunes the two tanks against each other.

All figures in this sheet are from ngspice simulations with the PDK's models, run through
``signoff run signoff/kokvane.toml`` in the CI run of commit ed08fea. The QVCO core with both
trim banks is simulated as extracted from its drawn layout (capacitance only); the buffers,
detector, comparator and bias are schematic. Each figure below names its source. The README's
results table gives each row's figure at every corner, its source and its margin.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vddo
     - supply
     - 1.425 to 1.575 V
     - oscillator core and coil centre taps
   * - vdd
     - supply
     - 1.14 to 1.26 V
     - buffers, detector, comparator, bias, code inverters
   * - vss
     - ground
     -
     - common ground and substrate
   * - tank_ip, tank_in, tank_qp, tank_qn
     - analog
     - vddo
     - tank nodes, one 2.0 nH differential coil (Q of 12) on each pair, centre tap on vddo
   * - ibias
     - input
     - vdd
     - 100 uA reference current sourced into the pin
   * - en
     - input
     - vdd
     - enable; low removes every bias leg
   * - vtune
     - input
     - 0.1 to 1.1 V
     - tuning voltage; frequency rises with vtune
   * - code5 to code0
     - input
     - vdd
     - trim code from sar_cal; a higher code lowers the phase error
   * - round
     - input
     - vdd
     - high during the search; adds half a code step on bank Q
   * - strobe
     - input
     - vdd
     - comparator clock, one pulse a decision
   * - comp
     - output
     - vdd
     - comparator decision, high when the code is above quadrature
   * - out_ip, out_in, out_qp, out_qn
     - output
     - vdd
     - differential I and Q clocks, 50 fF load a pin

Operating figures at typical
----------------------------

Worst over vtune 0.1, 0.6 and 1.1 V and codes 0, 32 and 63 where the bench sweeps them, from the
CI run of commit ed08fea. The README gives every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Tuning range at code 32
     - 4.650 to 5.157 GHz (4.557 to 5.031 at slow, 4.776 to 5.295 at fast)
     - tune bench, extracted core
   * - Output swing, peak differential, lowest point
     - 421 mV
     - outputs bench, extracted core
   * - I/Q amplitude imbalance, worst point
     - 0.42 dB (0.67 dB at slow, missed)
     - outputs bench, extracted core
   * - Output phase error before trim, code 32, 8 seeds
     - 0.44 to 2.48 degrees
     - pretrim bench, extracted core
   * - Trim step and span
     - 0.140 to 0.622 degree a code (limits 0.2 to 0.5, missed), span 16.5 degrees
     - codestep bench, extracted core
   * - Total supply current while oscillating
     - 12.93 mA
     - outputs bench, extracted core
   * - Start-up, enable to 90% amplitude (slow)
     - 7.9 ns
     - startup bench, extracted core
   * - Loop gain, lowest and highest over vtune and codes
     - 3.35 and 3.72
     - loopgain bench, extracted core
   * - Detector gain
     - 5.9 mV per degree
     - detector bench, schematic
   * - Comparator offset, sigma of 30 seeds
     - 0.47 mV
     - comparator bench, schematic
   * - Phase noise at 1 MHz, Leeson estimate
     - -107.9 dBc/Hz
     - noise bench, extracted core

Layout
------

.. image:: layout_qvco_core.png
   :width: 100%

qvco_core with both trim banks, drawn by layout/qvco_core.py from the kit's cells (picture made by
``make pictures`` from the drawn GDS): 80,235 um2, drc clean and lvs matched under
``signoff run signoff/qvco_core.toml``. Core I is on the left and core Q its mirror image on the
right; the tank pins are on TopMetal2 at the left and right edges, where the coils attach. The
code and round pins are on Metal2 at the bottom edge, the supplies, vtune and the bias inputs on
Metal4 and Metal1 inside the cell. The buffers, detector, comparator and bias block are not drawn
yet.

Integration notes
-----------------

- en may rise only after both supplies are in range. With en low the bias legs carry no current
  and the core and buffers are off.
- The coils are not part of the IP. Each tank pair takes a 2.0 nH differential coil with its
  centre tap on vddo, placed as close to the pins as the floor plan allows.
- Calibration runs at vtune 0.6 V. The drift of the phase error across vtune and temperature
  with the code held is not yet reported.
- sar_cal (rtl/sar_cal.sv) runs from the 100 MHz calibration clock. It waits 16 clocks after en,
  then decides one bit every 10 clocks, and raises done 76 clocks after en. A result of 0 or 63
  restarts the search once, and done stays low if it repeats.
