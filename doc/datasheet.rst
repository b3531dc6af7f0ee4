Kokvane datasheet
=================

Kokvane makes the 5 GHz I and Q clocks of a chiplet link receiver in IHP SG13G2 and trims its
own quadrature at start-up. A series-coupled QVCO on vddo drives two CML buffers on vdd. A
passive I x Q mixer and a StrongARM comparator tell the 6-bit search logic on which side of
quadrature the trim code lies, and the code detunes the two tanks against each other.

All figures in this sheet are from schematic simulations in ngspice with the PDK's models,
run through ``signoff run signoff/kokvane.toml``. No layout has been extracted yet. The
README's results table gives each row's figure at every corner and names its bench.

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

Worst over vtune 0.1, 0.6 and 1.1 V and codes 0, 32 and 63 where the bench sweeps them, from one
``signoff run`` of commit 914a854 on the schematic. The README gives every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Tuning range at code 32
     - 4.59 to 5.26 GHz
     - tune bench, schematic
   * - Output swing, peak differential, lowest point
     - 500 mV
     - outputs bench, schematic
   * - Output phase error before trim, code 32, 8 seeds
     - 0.17 to 6.3 degrees
     - pretrim bench, schematic
   * - Trim step and span
     - 0.347 to 0.350 degree a code, 21.7 degrees
     - codestep bench, schematic
   * - Total supply current, 20 to 32 ns after enable
     - 14.5 mA (13.55 mA from 30 to 45 ns at vtune 0.6 V, measured before the last bank change)
     - outputs bench, schematic
   * - Start-up, enable to 90% amplitude (slow)
     - 9.0 ns
     - startup bench, schematic
   * - Detector gain
     - 6.0 mV per degree
     - detector bench, schematic
   * - Comparator offset, sigma of 30 seeds
     - 0.47 mV
     - comparator bench, schematic
   * - Phase noise at 1 MHz, Leeson estimate
     - -107.8 dBc/Hz
     - noise bench, schematic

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
