Kokvane datasheet
=================

Kokvane makes the 5 GHz I and Q clocks of a chiplet link receiver in IHP SG13G2 and trims its
own quadrature at start-up. A series-coupled QVCO on vddo drives two CML buffers on vdd. A
passive I x Q mixer and a StrongARM comparator tell the 6-bit search logic on which side of
quadrature the trim code lies, and the code detunes the two tanks against each other.

All figures in this sheet are from ngspice simulations with the PDK's models, run through
``signoff run signoff/kokvane.toml`` in the CI run of commit 0b01f5f, unless a figure names another
run. The band edges are from ``make band`` on commit 081798a. The tuning and start-up plots are from
the datasheet's own benches, and the calibration plots from ``signoff sim`` of the cal and agree
benches, on the same core (tree of 4c26249 and commit eb501ab); the commits after them change the
documents, the planted fault's hunk offsets and the code of the bank's layout script, which draws
the same GDS. The QVCO core with both trim banks is simulated as extracted from its drawn layout
(capacitance only); the buffers, detector, comparator and bias are schematic. The calibrated phase
error comes from the error model, whose parameters are block simulations at the same corner and
mismatch seed. Each figure names its source. The README's results table gives each row's limit and
margin.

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

Operating figures
-----------------

Worst over vtune 0.1, 0.6 and 1.1 V and codes 0, 32 and 63 where the bench sweeps them. tt is
the typical process at 1.2 V, 1.5 V and 27 C; slow is ss at 1.14 V, 1.425 V and 0 C; fast is ff
at 1.26 V, 1.575 V and 105 C.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
     - Source
   * - Frequency at vtune 0.1 and 1.1 V, code 32 (GHz)
     - 4.630, 5.133
     - 4.533, 5.005
     - 4.758, 5.274
     - tune bench, settled frequency, extracted core
   * - vtune of the band edges, 4.8 and 5.0 GHz at code 32 (V)
     - 0.301, 0.435
     - 0.288, 0.980
     - 0.262, 0.456
     - band_edges bench, settled frequency, extracted core (``make band``)
   * - Output swing, peak differential, lowest point (mV)
     - 392
     - 420
     - 389
     - outputs bench, extracted core
   * - I/Q amplitude imbalance, worst point (dB)
     - 0.26
     - 0.46
     - 0.20
     - outputs bench, extracted core
   * - Peak npn13G2 Vce, peak thin-oxide stress (V)
     - 1.256, 1.136
     - 1.277, 1.119
     - 1.216, 1.148
     - outputs bench from enable on, extracted core
   * - Peak thin-oxide stress, supplies ramped in 20 and 25 ns with en low, and en rising 15 and
       50 ns after both supplies are in range (V)
     - 1.186
     - 1.183
     - 1.191
     - ramp bench, extracted core; 1.197 at ss and 1.192 at ff, both at 0 C and high supply
   * - Supply current while oscillating (mA)
     - 12.91
     - 12.83
     - 13.52
     - outputs bench, extracted core
   * - Start-up, enable to 90 % amplitude (ns)
     -
     - 7.9
     -
     - startup bench, both kick polarities, extracted core
   * - Loop gain gm R, lowest over vtune and codes
     - 3.34
     - 3.11
     - 3.18
     - loopgain bench, extracted core
   * - Trim step, smallest and largest (degree a code)
     - 0.244, 0.293
     - 0.307, 0.376
     - 0.159, 0.198
     - codestep bench at vtune 0.6 V, extracted core (smallest missed at fast)
   * - Trim span over codes 0 to 63 (degrees)
     - 17.5
     - 21.1
     - 11.2
     - codestep bench at vtune 0.6 V, extracted core
   * - Detector gain (mV a degree)
     - 5.77
     - 6.88
     - 5.20
     - detector bench, schematic
   * - Comparator offset, sigma of 30 seeds (mV)
     - 0.47
     - 0.47
     - 0.50
     - comparator bench, schematic
   * - Phase noise at 1 MHz, Leeson estimate (dBc/Hz)
     - -107.7
     - -107.3
     - -107.9
     - noise bench, extracted core (stretch row missed)

The current at tt and vtune 0.6 V, code 32, is 5.47 mA from vddo (the cores) and 7.44 mA from vdd
(buffers, bias legs, detector, comparator and code inverters). The search logic adds 0.23 mA at
1.2 V (below).

.. image:: tuning.png

Frequency against vtune at code 32, settled (tune_curve bench in datasheet/datasheet.toml on the
extracted core, run through ``signoff sim`` as ``make datasheet`` runs it, on the tree of
4c26249). The curve is steep below 0.6 V and flat above it, where the varactors have left their
transition.

.. image:: startup.png

Tank I envelope from enable at the slow corner, vtune 0.6 V, code 32 (startup_wave bench, same
design).

Phase error and calibration
---------------------------

The phase error is the lag of Q behind I at the output pins, less 90 degrees. A higher code adds
capacitance to tank I and takes it from tank Q, which lowers the phase error. The search sets
each bit from the top, keeps it while comp is low, and holds round high until done, so that it
ends on the code nearest quadrature. Calibration runs where the link runs (integration notes):
the figures below are at the tuning voltages of the band's two edges at each corner, with the
search run at each edge, and each is the worse of the two edges.

.. list-table::
   :header-rows: 1

   * - Quantity, 40 mismatch seeds
     - tt
     - slow
     - fast
     - Source
   * - Phase error at code 32 before trim, worst and mean (degrees)
     - 3.83, 1.30
     - 3.89, 1.29
     - 3.51, 1.04
     - cal bench, model
   * - Phase error after calibration, worst and mean (degrees)
     - 1.08, 0.37
     - 1.30, 0.43
     - 0.90, 0.34
     - cal bench, model (limit 1.5)
   * - Code found at one band edge and held at the other, worst and mean (degrees)
     - 3.65, 1.29
     - 2.74, 1.18
     - 2.02, 0.70
     - cal bench, model, stated
   * - Calibration time, enable to done (us)
     - 0.76
     - 0.76
     - 0.76 (1.52 in one seed)
     - cal bench, sar_cal's clock counts at 100 MHz
   * - Final codes at the 4.8 and 5.0 GHz edges
     - 9 to 43, 20 to 38
     - 18 to 38, 22 to 36
     - 0 to 49, 8 to 43
     - cal bench, model
   * - Mean step at the 4.8 and 5.0 GHz edges (degree a code)
     - 0.18 to 0.22, 0.25 to 0.29
     - 0.27 to 0.33, 0.35 to 0.43
     - 0.11 to 0.13, 0.15 to 0.17
     - cal bench, model, codes 24 to 40

Seed 15 is the worst at every corner; at slow it reads 1.30 degrees at the 5.0 GHz edge, where
its detector offset is about -0.96 degree. At fast, seed 25's search at the 4.8 GHz edge ends at
code 0 twice and leaves done low, with its pins 0.38 degree from quadrature: the bank's span
there, 7.1 to 8.3 degrees, keeps too little margin beyond that seed's pre-trim error of 3.51
degrees and its detector offset. That stands in ``signoff/pending``. With each edge's code held
on the whole circuit at that edge (extracted core, five seeds at tt) the phase error at the pins
read 0.13 to 0.55 degree (codecheck bench). The model's slope between codes 24 and 40 read -0.195
degree a code at the 4.8 GHz edge and -0.269 at the 5.0 GHz edge, against the transistors' -0.229
and -0.230, 14.7 and 17.2 % apart (agree bench, tt, limit 20 %). What is left after calibration
comes mostly from the detector's offset (1.14 mV sigma over 10 seeds at tt, about 0.25 degree,
and 1.3 to 1.8 mV over the 40 seeds of each corner), from the half step that the code's
resolution leaves, and from the shift of the pins' zero crossings that the detector, which mixes
their fundamentals, does not see.

.. image:: phase_vs_code.png

Output phase error against code at tt without mismatch, at the 4.8 and 5.0 GHz edges: the model
(agree bench's block runs) and the whole circuit at codes 24 and 40 (agree bench, extracted core,
``signoff sim`` on commit eb501ab).

.. image:: cal_histogram.png

Phase error over the 40 seeds of each corner, worse band edge, before trim at code 32 and at the
search's code (cal bench, model, ``signoff sim`` on commit eb501ab).

With the code held at 32, the phase error at the pins moves by 0.13 degree at most between vtune
0.1 and 1.1 V (-0.18 to -0.28 degree at tt, -0.22 to -0.35 at slow, -0.15 to -0.24 at fast,
outputs bench, extracted core, no mismatch).

Search logic
------------

sar_cal was taken through the kit's stock OpenROAD flow for ihp-sg13g2 at 100 MHz with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate (``make flow``, same CI
run): 2,751 um2 of cells on a 16,550 um2 die, setup slack 5.88 ns, hold slack 0.13 ns, no routing
or antenna violation, and 0.27 mW at the fast corner (0.18 mW at slow) with the flow's default
switching activity, which is 0.23 mA from the 1.2 V supply. Its reset test in Icarus, from
power-up and from en dropped in every state, leaves no unknown output.

Layout
------

.. image:: layout_qvco_core.png
   :width: 100%

qvco_core with both trim banks, drawn by layout/qvco_core.py from the kit's cells (picture made by
``make pictures`` from the drawn GDS): 94,027 um2, drc clean and lvs matched under
``signoff run signoff/qvco_core.toml``. Core I is on the left and core Q its mirror image on the
right; the tank pins are on TopMetal2 at the left and right edges, where the coils attach. The
code and round pins are on Metal2 at the bottom edge, the supplies, vtune and the bias inputs on
Metal4 and Metal1 inside the cell. The buffers, detector, comparator and bias block are not drawn
yet.

Integration notes
-----------------

- en may rise only after both supplies are in range. With en low the bias legs carry no current
  and the core and buffers are off. Both supplies must take at least 20 ns to ramp, with vtune
  driven through 1 kOhm as in the benches, and en must rise at least 15 ns after both are in
  range. A start sooner than that was seen to take a buffer input gate or a varactor gate past
  1.2 V at the cold, high-supply corners (at ss, 0 C, 1.26 and 1.575 V: 1.284 V 1 ns after both
  supplies were in range, and 1.2005 V at 14 ns). Faster ramps take the varactors' vtune node
  past 1.2 V at vtune 1.1 V (1.21 V at 16 ns and 1.27 V at 10 ns at the fast corner), and ramps
  of 4 ns or less take a buffer input gate past it as well (1.38 V at 1 ns). These figures are
  from the ramp bench run over ramps of 1 to 25 ns and over waits of 1 to 50 ns after a 20 ns
  ramp, on the extracted core (design notes, Supply ramp, and Start after the supply ramp).
- The coils are not part of the IP. Each tank pair takes a 2.0 nH differential coil with its
  centre tap on vddo, placed as close to the pins as the floor plan allows.
- Calibrate where the link runs. sar_cal searches from en, so vtune must already sit at the value
  that puts the output at the link's frequency when en rises: once the loop has locked,
  hold the loop filter (charge pump off), take en low and high again, and close the loop after
  done; or drive vtune from a preset. The calibrated figures hold at the band's edges with the
  search run there (Phase error and calibration). Under mismatch a code found at one edge and held
  at the other reads up to 3.7 degrees, so calibrate again when the operating frequency moves
  across the band. At code 32 and without mismatch the phase error moves by up to 0.13 degree
  over vtune and by 0.11 degree between the corners (above). How the calibrated error drifts with
  temperature was not simulated.
- sar_cal (rtl/sar_cal.sv) runs from the 100 MHz calibration clock. It waits 16 clocks after en,
  then decides one bit every 10 clocks, and raises done 76 clocks after en. A result of 0 or 63
  restarts the search once, and done stays low if it repeats.
