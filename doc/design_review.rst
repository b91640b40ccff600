Design review
=============

The findings of the Design review of the architecture, and the cases found
while building the first circuit. Each row names the failing case, its severity, what was done
and the test or run that covers it. Run records are kept in ``doc/runs``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Body effect leaves the class-AB NMOS no headroom at ss_cold, 3.0 V
       (review section Body effect)
     - serious
     - M1, M2, M5 and M6 sit in isolated p-wells on their own sources, each
       with the kit's isolbox. Every class-AB PMOS well is on its own source.
       The bias composites were widened after the first headroom run showed
       -18 mV on the M5 source.
     - ``make headroom`` (worst margin 67 mV, 50 mV needed), thd row at
       ss_cold
   * - Excess phase of five loop poles raises peaking at ff_cold, code 15
       (review section Excess phase)
     - serious
     - Feedback taken from X2. Signal mirrors use short drivers. C1:C2 moved
       from 2:1 to 2.5:1 once the sweep showed 1.05 dB at typical.
     - ``make conveyor``, peaking row at every corner, stability row
   * - Frequency plan sized on omega0 rather than the -3 dB corner
       (review section Frequency plan)
     - serious
     - Code 8 is sized on the simulated corner of the whole loop with its
       load. Base current 0.5 LSB.
     - corner_code0, corner_code15 and coverage rows at every corner, the
       coverage test with a 0-to-1 gap across 6 MHz
   * - A model with scalar beta and alpha misses the corner by 12 to 30%
       (review section Model)
     - serious
     - Not built yet. The model will take pole fits of block ac runs.
     - model_agreement row, pending
   * - Source and sink of the first follower's diodes meet at X1 and set the
       largest offset term (review section Offset)
     - minor
     - That branch runs at IB2/4 with wide bias devices.
     - offset row, 30 fixed-seed samples
   * - A dead output reads as a passing step or THD (review section Dead output)
     - minor
     - Measurements fail when they do not find the expected step or
       fundamental.
     - flat-output and half-step tests of the measurement code
   * - A 50 MHz tone is only 15 dB down at ff_cold (review section Two-tone rejection at the fast corner)
     - serious
     - The stopband tone is 100 MHz.
     - function row at every corner
   * - Output follower offset of 10.6 mV at typical, nominal
     - minor
     - Longer M5 to M8, M8 at 4.33 times M7.
     - offset row
   * - Newton lands on unstable equilibria with X1 or X2 below ground, and a
       sweep code reads -196 dB
     - serious
     - N-well junctions on the class-AB PMOS wells, a nodeset at the typical
       operating point, and every deck rejects an operating point whose
       output sits more than 100 mV from its input.
     - startup row at every corner, sweep rows at every corner
