Texvell datasheet
=================

Texvell is a second-order continuous-time low-pass filter for IHP SG13G2,
built from sg13_hv MOS and cap_cmim for a 3.0 to 3.6 V supply and -20 to
85 C. A 4-bit code tunes its -3 dB corner from about 2 MHz to 24 MHz at
typical by bias current alone, so no resistor sits in the signal path. The
response is close to Butterworth, with at most 0.70 dB of peaking at any
code at the four sign-off corners, driven from 50 ohm. A differential
band-pass output with the same Q peaks near the corner.

Two identical current-controlled voltage conveyors (CVCII) form a
two-integrator loop. Each integrates on a grounded cap_cmim at its X node
(C1 = 8.21 pF and C2 = 2.84 pF at typical, by their drawn area), and
the integrating resistances are the conveyors' own R_Y and R_Z. A binary-weighted current DAC turns the
10 uA reference into the bias current, and a bias block copies it into the
conveyors, so the corner follows the code::

      IREF  D0..D3
        |     |
     +--v-----v---+  IOUT  +-------------------+
     | tuning_dac |------->| bias_distribution |----> IBP, IBN
     +------------+        +-------------------+
                              | IB1A  IB2A      | IB1B  IB2B
                        +-----v-------+    +----v--------+
      IN -------------->| Y         Z |-z1-->| Y         Z |-------> OUT
                   +--->| YREF  X     |  | +>| YREF  X    |
                   |    +-------+-----+  | | +-------+----+
                   |            |        | |         |
                   |           C1-damper-C2      |
                   +---------------------|-+---------+
          YREF1 from X2 through a switch |           |
                                   +-----v----+ +----v-----+
                                   | follower | | follower |
                                   +-----+----+ +----+-----+
                                         v BPP       v BPN

The damper, two PMOS diodes between X1 and X2, conducts only past about
0.6 V between them and gives the loop a damping path that grows with the
amplitude, so that the filter recovers from an input overload at every
code (see Overload below).

The filter's top, ``spice/texvell.spice``, also holds C_T and the
automatic tuner's analog blocks (tref, tune_switch, the comparator, the
level shifters and the code selector). This datasheet describes manual
mode, AUTO low, in which the tuning bits are static pins that reach the
DAC through the code selector and the tuner's blocks draw under 1 uA. The
tuner in closed loop and power-down are not built yet (see the overview's
section Automatic tuning).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Level and load
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V. The filter draws about 1.0 mA at typical and code 8
       (the power row's 3.319 mW).
   * - IN
     - input
     - Signal around VDD/2, 0.5 Vpp full scale. Drive it from 50 ohm or
       less. At low frequency the loop holds the first follower's input
       current near zero, so the input draws almost nothing. Above the
       corner the input impedance falls to about R_Y1 (3.4 kohm at
       typical, code 8). The response figures are for a 50 ohm
       source. A lower source impedance damps the loop less and raises
       the peaking.
   * - OUT
     - output
     - Drives 2 pF. Its DC level equals the input's within the offset.
       The output resistance is about R_Z2 (0.93 kohm at typical, code 8)
       with a series inductance near 0.4 uH. A larger load moves the output
       pole toward the corner. Only 2 pF is simulated, but the model takes
       the load as a parameter.
   * - BPP, BPN
     - output
     - Band-pass output BPP - BPN, a differential pair for an ADC input.
       Each pin drives 2 pF at the input's DC level, from a class-AB
       follower whose output pole sits at 141 MHz into 2 pF at typical and
       code 8 (``make follower``, ``doc/runs/follower.txt``), about 0.56
       kohm. Leave both loaded alike. Their DC difference is the
       band-pass offset below.
   * - IREF
     - input
     - 10 uA sourced into the pin by the system. The pin sits one NMOS
       diode above VSS.
   * - D0 to D3
     - input
     - Static tuning code at VDD or VSS levels (D0 is the LSB). Mid code
       is 8. The benches drive each bit through 10 kohm.
   * - AUTO
     - input
     - Low for manual mode (3.3 V levels). Closed-loop tuning is not
       built yet.
   * - VDDL
     - supply
     - The tuner's logic supply, 1.08 to 1.32 V. In manual mode the
       shifters draw nA from it.
   * - CODE0 to CODE3, TUNE, RAMP, DONE
     - input
     - From the tuner's logic at VDDL levels. Tie them low in manual
       mode, as the benches do.
   * - SEL
     - output
     - To the tuner's logic at VDDL levels; low in manual mode.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - VDD/2
   * - Input swing
     - up to 0.5 Vpp
   * - Load
     - 2 pF
   * - Reference current
     - 10 uA

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/texvell.toml`` in
the CI run on a clean clone of commit f6b4040 (2026-12-26, spec stage
ended 02:28 UTC), except the two offset rows, which that run did not
measure (one ss_cold sample found no operating point) and which come from
``signoff sim`` of the offset bench of commit 1ad3bf4 at the four corners
(2026-12-26 02:37 UTC). The benches simulate the filter's top in manual mode with the
conveyor as extracted from its layout (by Magic) in both instances and the
schematic netlists of the DAC, the bias block, the followers, the damper,
the tuner's blocks and the capacitors, with estimated wire loads. The four
corners are typical (tt, 3.3 V, 27 C), ss_hot (ss, 3.0 V, 85 C, slow
passives), ss_cold (ss, 3.0 V, -20 C, slow passives) and ff_cold (ff,
3.6 V, -20 C, fast passives). The offset rows are the 3-sigma figures of 30
fixed-seed mismatch samples at each corner. Over 200 samples at each corner
on the extracted conveyor (``make offset-spread`` of 2026-12-26 03:03 UTC,
``doc/runs/offset_spread.txt``) the output offset's mean less and plus 3
sigma lies within -11.1 to +11.5 mV over the corners, and BPP - BPN within
-14.5 to +12.7 mV. At ss_cold 193 of the 200 samples are in those figures:
seven found no operating point with that run's bench, and found it with the
bench of commit 1ad3bf4, each within 6 mV. The 30-sample rows below read
lower, and the design is judged by the 200-sample spread. Least and
greatest are taken over the four corners (and over every code, where the
row says so), and typical is the tt corner. Where a row holds several values at tt (every
code, or the offset's mean less and plus 3 sigma), typical gives their
range. The logic's cell count, a row of the project's own that no figure
here depends on, stays on the pending list. The model's plots and table
further down are from the design before the conveyor's revision (see
``datasheet/runs.txt``). The overload and band-pass rows are the project's own.

.. include:: datasheet/characteristics.rst

The model's agreement row compares the Python model's code-8 corner with
the transistors'. The model is described below.

Tuning
------

The corner at every code and corner, in MHz, from the sweep bench of the
same run (extracted conveyor):

.. include:: datasheet/tuning_table.rst

.. image:: datasheet/tuning.png

The corner follows the DAC current, (0.5 + code) LSB, to a power of about
0.6. At code 8 it spreads over the corners from 0.76 times typical (ss_hot,
where gm at a fixed current is lowest and the capacitors are largest) to
1.30 times (ff_cold), and at code 0 from 0.72 to 1.41 times. Adjacent
codes lie 2.53 % or more apart. Between 6 and 15 MHz, every frequency lies
within 18.2 % of some code's corner at every corner. At ff_cold the
largest distance is from 6 MHz up to code 1.

.. image:: datasheet/response.png

The model follows the transistors down to about -40 dB. Further into the
stopband the transistors flatten out through paths that the model leaves
out. The block runs show, for example, coupling from Y to YREF and to Z
that the conveyor matrix does not carry.

Band-pass output
----------------

BPP - BPN is the voltage across the second conveyor's input, V(z1) -
V(X2) = R_Y2 i_Y2, where i_Y2 is the current that charges C2. Against IN it
is a second-order band-pass with the low-pass's Q::

    V_BP / V_IN = s C2 R_Y2 / (s^2 C1 C2 Ra Rb + s C1 Ra + 1)

It peaks near the low-pass corner, at a gain of about (C2/C1)(R_Y2/Ra),
where C1 and C2 count the X nodes' own capacitance. In the sign-off run the
peak lies at 0.86 to 0.94 times the low-pass corner of the same code and
corner, at -7.07 to -5.70 dB, over codes 0, 8 and 15 and the four corners.
Below about a tenth of the corner the response flattens at -35 to -38 dB,
where the small difference between z1's and X2's gains from IN shows.

.. image:: datasheet/bandpass.png

At DC, BPP - BPN holds the second conveyor's Y-referred offset, since the
loop forces every DC current into X2 through R_Y2. Over 30 fixed-seed
samples at code 8 it reads -11.9 to +12.8 mV at typical and -13.5 to
+11.6 mV at ss_cold (mean less and plus 3 sigma, the offset bench's
``signoff sim`` of 2026-12-26 02:37 UTC), inside the band-pass offset row
of +-25 mV; ``doc/runs/offset_spread.txt`` gives its spread over 200
samples. An ADC that needs a tighter offset
should trim it or take the band-pass output AC-coupled. The followers load
z1 and X2 with about 58 fF each. Their input currents flow into z1 and X2,
whose DC currents the loop absorbs, so by the loop's equations they add no
term to the low-pass offset.

Noise and distortion
--------------------

.. image:: datasheet/noise.png

The first conveyor's current follower carries 46 to 63 % of the integrated
noise power over the corners, because its noise adds directly to the
input, and its 1/f part reaches up to about 1 MHz. The output follower
(the second conveyor's voltage follower, outside the loop) carries 17 to
23 % and the second current follower 7 to 19 %. The other sources sit
behind the first integrator and add only near the corner, where the loop's
gain falls. The bias currents carry 0.14 % or less of the noise power at the
first conveyor's X port at 1 MHz. These shares come from the model at
code 8 in ``make model`` of 2026-12-25 19:09 UTC, whose integrated noise
reads 3.7 to 7.1 % below the sign-off's transistor figures. The model's current
follower counts every noise current into X1, the voltage follower's bias
source and sink among them, and a split by device on the schematic puts
only about 19 % of the noise power in 1/f noise (doc/failures.rst, Noise
stretch).

.. image:: datasheet/thd.png

The model's THD comes from polynomial fits of the conveyors' DC transfer
curves, with the loop carrying each curve's harmonics to the output. It
reads 2.9 to 5.5 dB better than the transistor transient at 1 MHz and
0.5 Vpp, so treat the curves as trends. A line stops where a swing leaves
the fitted part of a transfer curve. The bench computes THD at code 8
alone. At code 0, 1 MHz lies at half the corner and the first follower
swings beyond its fitted curve.

The model
---------

``texvell/model.py`` writes each conveyor as

.. code-block:: text

    i_Y = (v_Y - gamma v_YREF) / R_Y          plus C_Y at Y and C_YREF at YREF
    i_X = beta(s) i_Y                         into R_X, C_X and C_XZ to Z
    v_Z = alpha(s) v_X - (R_Z + s L_Z) i_Z

and solves the loop's five node equations with C1, C2, the wire loads of
the netlist, the 2 pF load, and the admittance that the filter's top adds
on X1 and X2 (C_T through the tuner's idle hold, the tuner's blocks, the
top's wires and the damper), read at each corner from 10 kHz to 1 GHz. Its parameters come from block runs of one
extracted conveyor, biased by the real DAC and bias block at the code, at
the same corner. They are the port admittances with every port held, from
which beta(s) and alpha(s) are fitted with two poles up to 20 times the
loop's ideal omega0 (at most 300 MHz), the short-circuit noise currents at
X, YREF and Z, and the DC transfer curves. ``make model`` records the
parameters and predictions at codes 0, 8 and 15 (``doc/runs/model.txt``),
and ``make model-tuning`` the corner at every code
(``doc/runs/model_tuning.txt``).

The parameters at code 8 and the predictions, at each corner:

.. include:: datasheet/model_table.rst

A user can run the model from a saved fit (``python3 -m texvell.model bench
--keep`` writes ``model.json`` in each code's run folder, and
``texvell.model.load`` reads it back) to predict the response into another
load or the noise over another band. The model holds for small signals
around the operating point, and its THD is a first-order estimate.

Start-up and operating point
----------------------------

From a supply ramp the filter starts by itself. ``make startup-cases`` of
2026-12-25 18:34 UTC runs codes 0, 8 and 15, with 1 us and 100 us ramps and
with IREF arriving 10 us after VDD, at all four corners, on the filter's top
(``doc/runs/startup_cases.txt``), and finds the output within 5.1 mV of the
input 20 us later in all 36 cases.

Overload
--------

An input driven between the rails, for example by a square wave between
VSS and VDD through 50 ohm, swings X1 from rail to rail. Without the damper
the loop then held a large-signal limit cycle at code 0 and ff_cold, near
3.6 MHz with OUT swinging 1.5 Vpp, long after the input returned (design
failures, Overload limit cycle at code 0). With the damper the overload
bench of the sign-off, a 20 us square burst of 0.5 us levels at code 0,
reads OUT within 2.1 mV of IN 20 us after the burst (ff_cold) and at most
0.004 mV peak-to-peak over the last 5 us, at every corner, against the
overload rows' 25 mV and 10 mV. ``make overload-cases`` of 2026-12-25 19:52
UTC (``doc/runs/overload_cases.txt``) runs codes 0, 1, 2, 8 and 15 with
that square burst, with a 2 MHz sine burst from VSS to VDD, and with IREF
arriving 3, 10 and 30 us after a 1 us supply ramp, at all four corners: all
100 cases end within 5.1 mV of IN, which is the filter's own offset at
that code and corner, and within 0.013 mV peak-to-peak.

A plain DC operating-point search of a top level that holds the filter can
fail, land dead with a follower cut off, or converge to a false state of
the kit's junction models that no chip holds, in which the isolated p-well
junctions carry amperes while every node sits inside the rails and OUT may
lie within a few mV of IN. Check the supply current and the loop nets of
any top-level .op: a live filter draws under 2 mA at every code at the four
corners, and a false state draws amperes or a negative current (every code
of the sweep bench passed that check at the four corners in the CI run of
commit f6b4040). X1 and X2 sit within a few mV of IN's DC.
``make op-check`` runs a plain .op with no nodeset at every code, at the
four corners and eight crossings, with the bits driven directly and through
10 kohm (``doc/runs/op_check.txt``). The 384 cases of that record ran on
the low-pass alone, without the damper and the tuner's blocks, and on the
conveyor before its revision. 371 of them pass in ``make op-check`` of
2026-12-25 04:32 UTC. Three converge without any fallback to false states
(ff_cold and ff_slow_passives_cold at code 8 through 10 kohm, with -7.5 A
at VDD, and fs_hot at code 10 driven directly), three reach the live state
only through the transient fallback, and in seven neither Newton, stepping
nor the transient search converges. With ``.option reltol=1e-4`` all 384
cases find the live state by a plain .op
(``doc/runs/op_check_reltol.txt``).

On the filter's top, a plain .op with ``.option reltol=1e-4`` fails to
converge at typical and code 8: Newton, gmin stepping, source stepping and
the transient search all fail (the power bench at tt in manual mode with
the schematic netlists, IREF 10 uA, a 50 ohm source, 2 pF loads and the
bits through 10 kohm, without the nodeset and shunt below, run by
``signoff sim`` on 2026-12-26 11:43 UTC and not kept). The benches' fixture
gives the cause: with the tuner's blocks idle, Newton met a singular matrix
at tref's compensation node. The benches therefore do this, and a top level
that holds the filter should do the same:

1. Set ``.option rshunt=1e12``, 1 Tohm from every node to ground, which
   lets gmin stepping find the state.
2. Set a nodeset of VDD/2 on the filter's loop nets, named as the benches'
   fixture names them: ``v(xf.x1)``, ``v(xf.x2)``, ``v(xf.xlp.z1)`` and
   ``v(out)``, where ``xf`` is the texvell instance and ``xlp`` its
   low-pass.
3. Check the state as above: X1, Z1, X2 and OUT within 25 mV of IN and
   the supply current between 0 and 2 mA.
4. Where the state is not live, start from a power-up transient: ramp VDD
   from 0 V with every node at ground (``uic`` in ngspice) and take the
   state 20 us after the ramp, or let ngspice's ``optran`` run a 100 us
   transient before its .op, as the benches do.

An .ac or .noise that starts from a transient operating point reads low
in ngspice, because ngspice keeps the transient's last time step in the
small-signal matrix.

Layout
------

One conveyor is drawn (``layout/cvcii.py``), 104.4 by 65.5 um (6838.2 um2,
from ``signoff run signoff/cvcii.toml`` of 2026-12-25). Its extraction
holds 362.3 fF of wiring capacitance. Both instances in the filter use it.
C1, C2, C_T, the DAC, the bias block, the followers, the damper and the
tuner's blocks are not drawn. The plates of C1 and C2 alone take 3907 um2
(54.1 um and 31.3 um squares) and C_T's three units of C1 8781 um2, so two
conveyors and the capacitors come to about 26400 um2 before the other
blocks and the wiring.

.. image:: cvcii_layout.png

What is not covered
-------------------

- Only the conveyor is drawn and extracted. C1, C2, C_T, the DAC, the bias
  block, the followers, the damper, the tuner's blocks and the wiring
  between blocks are schematics with estimated wire loads.
- The tuner in closed loop, with its logic, and power-down are not built
  yet.
- The corners are the four of the sign-off. The crossings (fast and hot at
  3.0 V, skewed passives, sf and fs at both temperatures) ran once outside
  CI (``make crossings`` of 2026-12-25 04:04 UTC, ``doc/runs/crossings.txt``)
  and met every row they ran, with no small-signal analysis from a
  transient operating point.
- Mismatch is run for the two offset rows alone. The corner, peaking and
  band-pass response are judged at nominal devices.
- PSRR is a stretch row, shown at 100 kHz only.
- The model's response, noise and THD plots and its table were not made
  again for the revised conveyor; they show the design before it.
- At ss_cold, at the edges of a 0.6 Vpp swing, M2 of the current follower
  keeps 36.7 mV of headroom and the voltage follower's bias sink and source
  35.9 and 39.0 mV, against the 50 mV that the design aims at (``make
  headroom`` of 2026-12-26 01:01 UTC; doc/failures.rst, Offset on its true
  spread).
- The model's THD is a first-order estimate, and its noise treats the two
  conveyors' noise and the shared bias chain's noise as uncorrelated.
- A load other than 2 pF, a source impedance above 50 ohm and a reference
  current other than 10 uA are not simulated.
