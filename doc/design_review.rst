Design review
=============

The findings of the Design review (its parts Review of the architecture,
Review of the first circuit, Review of the layout plan, Review of the
signed-off filter, Review of the plan beyond the specification, Review of
the band-pass output and the tuner's parts and Review of steps 3 to 6), and the
cases found while building the circuit and drawing the conveyor. Each row names the failing case, its severity, what was done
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
     - ``make headroom`` (worst margin 67 mV, 50 mV needed, at the IB2 of
       that time; -4.6 mV at today's IB2, on the pending list), thd row at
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
     - texvell/model.py takes beta(s) and alpha(s) as two-pole fits of
       block ac runs up to 20 times the loop's ideal omega0 (at most
       300 MHz), with the X, Y2 and OUT node
       capacitances, C_XZ, L_Z and the 2 pF load. The bench also prints the
       corner with beta and alpha cut to their DC values (scalar_corner_mhz).
     - model_agreement row at every corner, the model test with one pole
       at 10 times omega0 in beta, ``make model``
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
   * - No live operating point from a plain .op without the benches'
       nodeset (review finding 8, Operating point)
     - serious
     - ``make op-check`` runs a plain .op at 16 codes and four corners. 62 of
       64 cases pass on the extracted conveyor; two (ss_cold, code 10, and
       ff_cold, code 13) fall back to a transient operating point, traced
       to the breakdown model of the kit's isolbox (see
       Design failures, Plain operating point without convergence). Three
       circuit changes were tried and none went in; the check stays open in
       the pending list. The fixture's nodeset is cut to the four loop nets
       of lowpass, and every bench searches again from a power-up transient
       after a dead state. An .ac or .noise that starts from such a
       transient reads low (Design failures, Small-signal runs after a
       transient search); the decks mark their analyses and
       ``scripts/approximate.awk`` lists those. A supply ramp reaches
       the live state in every start-up
       case, and the README gives it as the portable start.
     - ``make op-check`` (``doc/runs/op_check.txt``, pending),
       ``make startup-cases`` (``doc/runs/startup_cases.txt``), startup row
   * - Margins thin where extraction bites (review finding 9, Margins)
     - serious
     - C1:C2 moved to 2.6:1 and IB2 to three times the DAC current, which
       met the peaking target (0.51 dB in the CI sign-off run of
       2026-12-24). Code 15 at ss_hot (15.9 MHz), the coverage gap (18.2%)
       and the offset (+22.0 mV at ss_cold) stay short of their targets of
       16.5 MHz, 15% and +-20 mV, within the locked limits; the analysis in
       Design failures, Design margins, shows that a DAC linear in the code
       with a base below one LSB cannot meet the first two together.
     - sweep, peaking and offset rows on the extracted conveyor in
       ``signoff run signoff/texvell.toml``
   * - A second corner runner beside signoff (review finding 10, One runner)
     - minor
     - scripts/ngrun.py is gone. Every block deck runs through ``signoff
       sim`` on ``sims/blocks.toml`` or ``signoff/cvcii.toml``, and ``make
       run`` uses ``signoff sim``.
     - the Makefile's targets
   * - The crossings were never run (review finding 11, Crossings)
     - minor
     - Seven crossings run through ``signoff sim`` on
       ``sims/crossings.toml``, kept outside ``signoff/``. No binding
       crossing was added to CI. The one miss (passband gain at
       ff_hot_low, code 1) comes from ngspice's .ac after a transient
       operating point; a DC operating point of the same case meets the row
       (Design failures, Small-signal runs after a transient search). It
       stays in the pending list as a tool limit, and the record lists every
       analysis that started from a transient.
     - ``make crossings`` (``doc/runs/crossings.txt``)
   * - The offset row judged at typical alone (review finding 12, Offset at
       every corner)
     - serious
     - The locked limits were copied again; the offset row runs 30
       fixed-seed samples at each of the four corners.
     - offset row
   * - No LVS that signoff runs can compare the isolation rings (review
       finding 13, Isolation rings)
     - serious
     - ``layout/rings.py`` requires every ring and its nBuLay on VDD and every
       isolated p-well's tap on its NMOS source's label, runs in CI and fails
       on a miss. The README says that signoff's LVS cannot see the rings.
     - ``layout/rings.py`` in CI, its cases in ``tests/cases/layout``, the
       layout fault
   * - The companion well cell sized wrong, or lost by a bench (review
       finding 14, Companion well cell)
     - moderate
     - ``layout/cvcii.py`` writes ``spice/cvcii_wells.spice`` with each
       isolbox's w and l as the outside of its ring. The wrapper
       ``spice/cvcii_core.spice`` is what lowpass.spice and every block deck
       instantiate. CI checks that the committed well netlist matches the
       drawn one.
     - ``tests/test_wells.py``, conveyor_function row
   * - The operating-point test not repeatable (review finding 15,
       Operating-point test)
     - moderate
     - A case passes only with a converged .op (no transient operating
       point) and OUT within 25 mV of IN; ``make op-kick`` starts a
       transient with a 10 mV, 20 ns kick at IN.
     - ``make op-check``, ``make op-kick``
   * - Matching patterns that cannot be drawn as worded, and dummies that
       fail LVS (review finding 16, Matching patterns)
     - moderate
     - A letter is one unit on its own active, dummies are wholly on one
       net, class-AB pairs share finger width and orientation. The signal
       mirrors moved to two fingers a device before drawing, and the
       conveyor deck was run again.
     - DRC and LVS of cvcii in ``signoff run signoff/cvcii.toml``,
       conveyor_function row
   * - A layout fault that could never be caught (review finding 17, Layout
       fault)
     - moderate
     - The planted fault leaves an isolated well's p-tap off its NMOS
       source; it aims at the LVS of cvcii.
     - the ``untied_isolated_well`` fault in ``signoff/cvcii.toml``
   * - Code 0 can settle into a slewing limit cycle after a late IREF or a
       fast power-up (found while closing the margins)
     - serious
     - A DAC at 0.59 uA of base current failed 4 of 36 start-up cases at
       code 0 and went back to 1 uA; with it, ff_cold with a late IREF still
       failed. IB2 went to three times the DAC current. Every start-up case
       runs at code 0 as well as 8 and 15. After the conveyor was redrawn,
       ff_cold with a late IREF fails again (35 of 36), and it stays on the
       pending list.
     - ``make startup-cases`` (``doc/runs/startup_cases.txt``)
   * - The model takes both conveyors from the first conveyor's bias pins,
       so a slip on the second's bias copies leaves it unchanged (found
       while writing the model's fault)
     - minor
     - None in the model, by design. The model's agreement row fails when
       the filter's corner moves away from the model's. A second IB1 copy
       at 1.6 times moves the corner by only 1.3 %, and that stays unseen.
     - the ``ib2b_copy_ratio`` fault in ``signoff/texvell.toml``
   * - A plain .op converges to false states that the operating-point
       criterion passed (review finding 18, False operating points)
     - serious
     - Every deck's guard and ``make op-check`` require X1, Z1 and X2 as
       well as OUT within 25 mV of IN (100 mV in mismatch samples) and a
       supply current between 0 and 2 mA, and search again from a power-up
       transient otherwise. See the design failures, False operating
       points, for what remains.
     - ``make op-check`` at the four corners and eight crossings, bits
       direct and through 10 kohm (``doc/runs/op_check.txt``, and with
       reltol at 1e-4 ``doc/runs/op_check_reltol.txt``); every bench's
       guard in ``signoff run signoff/texvell.toml``
   * - The noise stretch row was never worked on (review finding 19)
     - moderate
     - Three recorded attempts (signal mirrors, more IB1, IB1 doubled with
       its devices). Only the third meets the row, at a cost in coverage,
       power and a redrawn conveyor, and none went in.
     - noise_stretch row; design failures, Noise stretch
   * - Margins on code 15 and the offset are thin for what is still to be
       drawn (review finding 20)
     - moderate
     - With the followers in place, C1 and C2 shrank and their ratio went
       to 2.7:1, which brings code 15 above 16.5 MHz with the coverage gap
       at 22.5 % or less and peaking at 0.8 dB or less.
     - sweep and offset rows of ``signoff run signoff/texvell.toml``;
       design failures, Margins with the band-pass followers
   * - An extracted dummy carries a junction that its active cannot have
       (review finding 21)
     - minor
     - Magic gave a dummy whose source and drain are one net, and whose
       body is another, that net's Metal1 as junction. The actives of M7
       and M8 now break at their drain ends, so every dummy sits wholly on
       its body's net.
     - DRC and LVS of cvcii in ``signoff run signoff/cvcii.toml``, and the
       extracted netlist under ``build/signoff/cvcii``
   * - The band-pass offset is about the low-pass offset and more (review
       finding 25)
     - moderate
     - Budgeted term by term at ss_cold on the schematic. Three changes of
       the conveyor's bias copies moved it by under 1 mV, and the row is
       pending with its figure.
     - bp_offset row; design failures, Band-pass offset
   * - The oscillator's ramp current flowed through the ladder, so it
       timed polysilicon (review finding 22)
     - serious
     - No ramp current flows through a resistor. YREF1, which draws only
       its bias-mismatch current, reaches a tap of tref's floating ladder
       through tune_switch, and the ramp is driven through the filter's own
       input. That current still drops across the tap's resistor and adds
       to the ramps' offset, so the ladder carries 20 uA through 1.25 kohm.
     - tuning_fth row of the tuning bench at codes 2, 8 and 14, every
       corner and IN offset; tref's block bench
   * - The ramp was too large for R_Y's linear range and too small for the
       conveyor's offset (review finding 23)
     - serious
     - Ramps of dV = V_H = 25 mV around the null point V_Z that the loop
       finds and tref holds, up and down ramps counted apart and combined
       harmonically, C_T on X1 for ramps of 8 to 10 clock cycles, and
       per-code targets from the tuning bench at typical
       (``rtl/tuner_targets.svh``, made afresh in CI).
     - tuning_fth row; ``make check-targets``; logic_excess row of the
       logic's Icarus bench, whose 1512 cases draw the ramps' offset up to
       a quarter of dV (``make logic``, ``doc/runs/logic.txt``)
   * - A replica conveyor cannot follow the filter's own R_Y mismatch
       (review finding 24)
     - serious
     - The tuner times the filter's own first integrator in tuning mode.
       No replica, C_R or bias copies for one were built.
     - ``make tuning-mismatch`` (``doc/runs/tuning_mismatch.txt``, 3 sigma
       of f3 T_h 2.5 to 3.6 % at codes 2 and 14, typical and ss_cold,
       against 5 %); the closed-loop bench is not built yet (pending:
       closed_loop)
   * - The tuner's current, logic and floorplan budgets broke by their own
       arithmetic (review finding 26)
     - moderate
     - The tuner adds tref, the comparator, tune_switch's drivers and the
       shifters, with no replica. The logic makes its products by shift and
       add on one adder, but the nearest choice needs a divide too, and the
       routed logic has 1252 cells and 102 flip-flops against 500 and 55.
     - tuning_current row (at most 0.2 mA more than manual mode);
       flow_cells row, pending after three recorded versions (design
       failures, Size of the tuner's logic); the macro is not built yet
       (pending: macro)
   * - Whole-cycle counts of the ramps lock when a ramp pair lasts a whole
       number of cycles, and their split error then enters H in first
       order with the ramps' offset
     - serious
     - SEL is sampled on both clock edges and the counts are in half
       cycles, which halves that error.
     - logic_excess row (design failures, Counting in whole cycles)
   * - The low-pass and band-pass offsets sit at their limit in one
       30-sample draw (review finding 27)
     - serious
     - ``make offset-spread`` runs 200 fixed-seed samples at every corner
       on the extracted conveyor. On the design before the revision it
       read +21.9 and -22.9 mV at ss_cold (``doc/runs/offset_spread_e803f80.txt``).
       The conveyor was revised and drawn again (finding 36), and the
       offset bench's operating point was made more robust (design
       failures, Offset on its true spread).
     - offset and bp_offset rows (30 samples, every corner); ``make
       offset-spread`` of 2026-12-26 03:03 UTC (``doc/runs/offset_spread.txt``: 3 sigma within +-14.5 mV at every corner, 7 ss_cold samples without a figure under the bench of that run, found with the bench of 1ad3bf4)
   * - At ff_cold and code 0 an input overload or a late reference leaves a
       sustained limit cycle (review finding 28)
     - serious
     - The damping bench's describing functions show the first conveyor's
       class-AB current growing about three times at large amplitude while
       the second path collapses as Z1 clips at the follower's headroom,
       lagging up to 47 degrees. The damper (two PMOS diodes between X1 and
       X2) gives the second integrator a path that grows with the amplitude
       (design failures, Overload limit cycle at code 0).
     - overload_distance and overload_ripple rows at every corner, code 0;
       the no_damper fault, which the revised conveyor no longer fails
       (pending: texvell:faults:no_damper); ``make overload-cases``
       (``doc/runs/overload_cases.txt``, on the design before the
       revision), ``make damping``
       (``doc/runs/damping.txt``), ``make startup-cases``
       (``doc/runs/startup_cases.txt``)
   * - The logic's and the flow's rows ran at all four corners (review
       finding 29)
     - minor
     - Those rows run at typical alone, with the reason: Icarus draws its
       own corners in the ramp model, and the flow times the slow and fast
       Liberty in one run.
     - the CI run's length
   * - The plan put the count's split error in second order (review
       finding 30)
     - moderate
     - Made in the logic, which samples SEL on both clock edges and counts
       half cycles (the row above on whole-cycle counts).
     - logic_excess row
   * - The plan's logic budget left out the divide (review finding 31)
     - moderate
     - The row stays pending with its three recorded versions; the macro's
       budget is to take the routed block.
     - flow_cells row (pending); the macro is not built yet (pending:
       macro)
   * - The tuner's load on X2 puts the band-pass gain at its limit at
       ff_cold (review finding 32)
     - serious
     - Every manual-mode bench and the tuning bench instantiate the
       filter's top, spice/texvell.spice, with C_T and the tuner's analog
       blocks; on it the band-pass gain read -4.52 dB at ff_cold. C1 and C2
       were trimmed on the top, with the damper in place (design failures,
       Margins with the tuner's blocks).
     - sweep and bandpass rows at every corner on the top; the macro's
       rows are not built yet (pending: macro)
   * - The error beyond the nearest code is twice the tuner's timing error
       (review finding 33)
     - serious
     - Not built yet: comes with the closed loop.
     - tuning_fth row; the closed-loop bench is not built yet (pending:
       closed_loop)
   * - The logic draws 64 to 161 uA from VDDL in every mode (review
       finding 34)
     - serious
     - Not built yet: the clock gate and the flow's VDDL power come with
       the closed loop and power-down.
     - not built yet (pending: closed_loop, power_down)
   * - An interrupted search can end with DONE high on a wrong code (review
       finding 35)
     - serious
     - Not built yet: the aborts that clear the search's state come with
       the closed loop's mode cases.
     - not built yet (pending: closed_loop)
   * - More area in M1 to M4 alone cannot bring the offsets within +-20 mV
       (review finding 36)
     - serious
     - Split by simulation at ss_cold (``doc/runs/offset_split_e803f80.txt``):
       M1 to M4 about 30 % of the variance, the signal mirrors about half.
       The systematic part came from M2 running 13 % short at its lower
       drain voltage. The current follower now runs at twice its current
       and width, M1 and M2 at a 0.9 um channel with M2 6 % wider, and
       IB2 at five times the DAC current (design failures, Offset on its
       true spread). Power and area grew, and M2 and the quarter-IB2 sink
       and source lost headroom (pending: headroom).
     - offset rows; ``make offset-spread`` of 2026-12-26 03:03 UTC (``doc/runs/offset_spread.txt``: 3 sigma within +-14.5 mV at every corner, 7 ss_cold samples without a figure under the bench of that run, found with the bench of 1ad3bf4)
   * - The closed loop's and CI's CPU time are underestimated (review
       finding 37)
     - moderate
     - The length of the first CI run on the top and of each bench in it
       is recorded in the README; the closed-loop bench at 60 MHz is not
       built yet.
     - the CI run's length (README, Results)
   * - Idle and power-down current at VDD 3.6 V, VDDL 1.08 V and 85 C are
       never simulated (review finding 38)
     - moderate
     - The idle bench draws the tuner's analog blocks and shifters in
       manual mode at every corner, and once at that crossing: 0.466 uA
       against 1 uA. Power-down is not built yet.
     - tuner_idle row at every corner; ``make idle-crossing``
       (``doc/runs/idle_crossing.txt``); power-down not built yet
       (pending: power_down)
   * - The macro's area budget counts the logic's cells, not its routed
       block (review finding 39)
     - moderate
     - Not built yet: comes with the macro.
     - not built yet (pending: macro)
   * - Documents gave older supply current, peaking and offset figures, and
       reltol advice that fails on the top
     - minor
     - Restated from the power row, the characteristics table, make
       offset-spread and the benches' fixture.
     - power, peaking and offset rows; ``benches/fixture.spice``
