Design failures
===============

Each entry is a failure met while designing the filter, with its cause and
the fix that went in. Figures name the run that showed them.

Slow current-follower mirrors
-----------------------------

The first conveyor used long self-cascode drivers (2 um) in the signal
mirrors. A scratch block ac run at typical with code 8 bias (made before
``make conveyor`` existed, and not kept) gave the Y-to-X transadmittance
-21 degrees of phase at 16 MHz and -45 degrees at 36 MHz, so the two mirror
poles sat far below 15 times the corner. The gate area of the long drivers
loaded each mirror node. The signal mirrors now use 0.4 um (PMOS) and
0.45 um (NMOS) drivers under cascodes three times wider, which moved the
-45 degree point to 160 MHz in the same scratch run. R_X stayed above 1 Mohm. The bias copies kept
their long drivers, since they carry no signal. Covered by ``make conveyor``.

Output follower offset
----------------------

With the output pair at minimum length, the filter's output sat 10.6 mV
above its input at typical and code 8 (offset deck run by hand, nominal
devices). Nearly all of
it came from the second voltage follower, whose output devices see the full
drain voltage while the diode branch sees only V_GS, and the NMOS side's
channel-length modulation is the stronger. M5 to M8 are now longer (0.9 um
NMOS, 0.6 um PMOS), and M8 is 4.33 times M7 rather than 4 times, which
leaves about 2 mV at typical (same deck). Covered by the offset row.

Peaking at the nominal capacitor ratio
--------------------------------------

After the follower change raised alpha to 0.993, the sweep deck at typical
(run by hand) showed
1.05 dB of peaking at code 15 with C1:C2 = 2:1 (limit 1 dB), and 0.75 dB
even at code 0, so Q sat above 0.707 before any excess phase. The ratio
moved to 2.5:1 (4.5 pF and 1.8 pF), which brought the worst code at
typical to 0.48 dB. The bias block's IB1 ratio went from 4/7 to 5/8 of the
DAC current to bring code 8 back near 16 MHz. Covered by the peaking row.

Headroom at ss_cold
-------------------

``make headroom`` at ss_cold and 3.0 V first printed -18 mV of margin on
the M5 source (MQ2B), -14 mV on the M1 source (MQ1B) and 5 mV on the M7
sink (MS2B) over the +-0.25 V swing. Their self-cascode drivers had W/L of
1 and 2, which put V_dsat near 0.3 V. The bias composites are now four
times wider at the same length, and the worst margin is 67 mV, on M2.

Non-physical operating points
-----------------------------

The first sign-off run lost two codes of the sweep at ss_hot (gain of
-196 dB at 100 kHz), and later block runs found X1 or X2 at -1.2 V with
milliamperes in forward-biased junctions. These are unstable equilibria of
the loop that Newton, gmin stepping or source stepping can land on, and a
supply ramp never reaches them (the startup row holds at every corner).
Two things went in. The class-AB PMOS wells now carry their n-well to
substrate junctions (an isolbox with its p-well tied to its n-well stands in,
since the kit has no plain n-well diode), and the bench fixture sets a
nodeset on every loop and bias node at the typical operating point. With
both, every code at every corner gave a corner frequency in the sign-off
run of 2026-12-24. Every deck also
checks the operating point and prints no figure when the output sits more
than 100 mV from the input, so a dead state fails its row rather than
passing it. ngspice's optran was tried first and dropped, because ac and
noise analyses recompute their own operating point without it, and its
supply ramp left the reference current short.

What the probe cell showed
--------------------------

Before the conveyor was drawn, a probe cell (``layout/probe.py``: one
sg13_hv_nmos in an isolated p-well, one sg13_hv_pmos in an n-well on its
source) went through ``signoff extract``. Four things differed from the
plan. Magic gives the isolated NMOS the net of its p-well tap as body, so an
untied tap shows as a body on its own net and LVS can catch it. It takes the
ring with its nBuLay for a net with no device, so no LVS that signoff runs
compares the rings (``layout/rings.py`` checks them). It extracts no well
capacitance, so ``spice/cvcii_wells.spice`` carries the junctions. The
kit's ntap1 PCell draws nBuLay of its own, so the ring's taps are drawn by
hand. The kit's isolbox takes l along x and w along y. The conveyor's netlist
was split from this: ``spice/cvcii.spice`` holds what Magic extracts, and
the wrapper ``spice/cvcii_core.spice`` adds the wells.

Probe bodies on a floating net
------------------------------

The first probe drew its p-tap's Metal1 0.02 um short of the source strap,
and the extraction gave the NMOS a body net with no other connection. The
strap now overlaps the tap. Caught by reading the probe's extracted netlist.

Supply short through the substrate ring
---------------------------------------

The first conveyor layout put a Via1 of the VDD rail on top of the
substrate ring's Metal1 at the cell's sides, which shorted VDD to VSS; LVS
showed one merged supply net. The VDD rail's vias now stop short of the
side rings. Covered by the LVS of ``signoff run signoff/cvcii.toml``.

Via spacing between neighbouring fingers
----------------------------------------

DRC gave 56 V1.b violations where the Metal1 stubs of neighbouring fingers
on one net each landed on their channel track with their own Via1, closer
than the via spacing. A stub within 0.45 um of the last one on its net now
joins that stub's via on Metal1. Covered by the DRC of ``signoff run
signoff/cvcii.toml``.

Latch-up distance on the Z well's ring
--------------------------------------

The ring of M6's isolated well (the longest, 17.5 um) had N+ tap contacts
only on its sides, so its top and bottom ran further from a contact than
LU.d allows. Contacts now sit every 4 um along the top and bottom, clear
of the Metal1 stubs that cross the ring. Covered by the DRC of ``signoff run
signoff/cvcii.toml``.

Plain operating point without convergence
-----------------------------------------

``make op-check`` runs a plain .op with no nodeset at 16 codes and four
corners. On the extracted conveyor as first drawn 62 of 64 cases passed;
at ff_cold, codes 11 and 15, Newton, gmin stepping and source stepping
failed and the transient operating point stopped with 'timestep too small'.
The circuit that went in (IB2 at three times the DAC current, see Slewing
limit cycle at code 0) also passes 62 of 64 (``doc/runs/op_check.txt``):
at ss_cold, code 10, and ff_cold, code 13, the .op falls back to a
transient operating point. The schematic had given 62 of 64 as well,
failing elsewhere (ss_cold, codes 9 and 10). Cause: the kit's isolbox
models the isolated p-well to n-well junction with a breakdown at 9.7 V and
a breakdown ideality (nbv) of 0.1, an exponential with a 2 mV slope. The
n-well of every isolated well is on VDD, so a Newton step that carries a
loop node below VDD - 9.7 V enters it. In a scratch run (not kept), the same
64 decks with a copy of the kit's diode library whose nbv was 1 all
converged without a transient operating point; removing the wells of X or
of Y alone also made ff_cold code 15 converge. Three circuit changes were
tried, each with a whole ``make op-check``
(``doc/runs/op_check_attempts.txt``): MOS rail clamps on X1 and X2 (59 of
64), a 1 Mohm rhigh from X1 to X2 (60 of 64, and a dead state at ss_hot,
code 1, with X1 at -1.21 V), and MOS rail clamps on X1, X2, Z1 and OUT (62
of 64, other cases). Each moved which cases fail rather than the mechanism,
and none went in. The DAC of margin attempt 3 (see Design margins) gave 64
of 64, but it went out again for its start-up at code 0. The check stays
open in the pending list with its best figure, 62 of 64.

The benches keep a nodeset, cut from 67 nets to the four loop nets of
lowpass (X1, X2, Z1 and OUT at VDD/2), none inside the conveyor. Over the
four corners and the seven crossings at all 16 codes (176 op-check decks
run with that nodeset in a scratch run, not kept) 172 converged live and 4
landed dead, with OUT 1.1 to 1.6 V from IN; the whole 67-net nodeset left
3 cases dead or unconverged, so it was no better. The first crossing run
lost codes to such dead states. Each bench deck now searches again from a
20 us power-up transient (ngspice's optran with no Newton, gmin or source
stepping) when its output sits more than 100 mV from its input, and the
analysis that follows starts from the same transient search; in a scratch
run this brought each of the 4 dead cases live within 2 mV. The second
crossing run with it still read code 8 at fs_hot 10% low with -0.5 dB of
passband gain, from a 20 us search that had not settled; the search now runs
for 100 us and starts whenever the output sits more than 25 mV from the
input, and the same sweep gave code 8 at 13.7 MHz. A deck whose second
search is still more than 100 mV off prints no figure, so its row fails.
The README gives a supply ramp as the portable start, which ``make
startup-cases`` shows at every case.

Small-signal runs after a transient search
------------------------------------------

The first recorded crossing run (``make crossings``) missed one row: at
ff_hot_low, code 1, the sweep read a flat -0.68 dB of passband gain, where
codes 0 and 2 read +0.05 dB. The record put it down to an unsettled
operating point; scratch runs of that deck (not kept) showed otherwise.
Every run in this section simulated the extracted conveyor with the
schematic netlists of the DAC, the bias block and the capacitors, as
``signoff sim`` on the crossings configuration builds them.
At code 0 of the same corner, the operating point that Newton found and
the one that a 1 ms transient search left differ by at most 30 uV on every
one of 4007 nodes, yet the .ac that follows gave OUT/IN at 10 kHz of
1.0059 after Newton and 0.958 after the transient search. With the
search's step at 10 ns, 100 ns, 1 us and 10 us the same .ac gave 0.438,
0.958, 0.991 and 1.0051. Cause: after a transient operating point, ngspice
keeps the last time step h in the small-signal matrix of the analysis that
follows, so every capacitance loads its node by about C/h, and at the
integrating nodes X1 and X2 that is integral action lost. An .ac or .noise
reruns its own operating point, and where Newton, gmin and source stepping
fail or the deck's check sends it to the 100 ns transient search, it
starts from a transient one. At ff_hot_low, code 1, a DC search from a
nodeset on the live state's nets of lowpass converged by gmin stepping,
and the .ac from it gave OUT/IN of 1.0060 (+0.05 dB), so the circuit meets
the row there and the figure of -0.68 dB is the simulator's. The code 8
reading 10% low at fs_hot in the second crossing run of Plain operating
point without convergence was probably the same error rather than an
unsettled search; that run was not repeated as it was.

Four ways round it were tried in scratch runs and sweeps, none kept:

1. Longer search steps (10 us over 1 ms, then 5 us, 2 us and 1 us): the
   error falls with the step (under 0.01 dB at 10 us), but each length
   stopped with 'timestep too small' in the reverse breakdown of an
   isolated p-well junction at some crossing code (10 us at fs_hot, code
   8, even with a 100 us supply ramp or gear integration; 5 us at sf_cold,
   code 1; 2 us at ff_hot_low, code 1, and sf_cold, code 14; 1 us at
   sf_cold, code 14), and signoff counts every ngspice error in a deck's
   log against its rows. Only the 100 ns search has never stopped short.
2. Source stepping alone: it found the live state at fs_hot, code 8, but
   not at sf_cold, code 1.
3. A DC search from the live state: the deck moves the nodeset of the loop
   nets (X1, X2, Z1, OUT) and the bias nets (the DAC output and the four
   conveyor bias pins) to the state that the transient found, resets, and
   searches again. It converged at ff_hot_low, code 1, and sf_cold, code 14
   (the loop nets alone did not), but not at sf_cold, code 1, where the
   transient fallback after the failed DC methods then stopped short or,
   with a supply ramp, landed in a dead state whose .ac read -89 dB.
4. Telling a DC operating point from a transient one inside the deck, by
   running the search twice with different transient lengths and
   comparing X1: with a threshold of 1 nV every code of two corners was
   marked, so the two could not be told apart that way.

What went in: the searches are as before, and the three small-signal decks
(sweep, noise, PSRR) mark the start and end of their analysis in the log.
``scripts/approximate.awk`` lists each analysis whose own operating point
fell back to a transient; ``make crossings`` writes that list into its
record, and CI prints it for the sign-off run. A listed figure is
approximate and reads low. The crossing miss stays open in the pending list
as a tool limit.

The crossing run after the band-pass output went in (``make crossings`` of
2026-12-25 04:04 UTC) started no small-signal analysis from a transient
operating point and met every row it ran, passband gain at ff_hot_low and
code 1 among them, so the pending entry for this failure was removed.

Design margins
--------------

Before the rows were judged on the extracted conveyor, the design aimed at
margins beyond the locked limits at every corner: code 15 at or above
16.5 MHz, a coverage gap at or below 15%, peaking at or below 0.8 dB and an
offset within +-20 mV (3 sigma). Each attempt below is a sweep at ss_hot and
ff_cold on the extracted conveyor (``signoff sim signoff/texvell.toml sweep
--corner ss_hot,ff_cold``, run on 2026-12-24; the records were read from
the console and not kept).

- As drawn (base current half an LSB, IREF/10 a unit, C1:C2 = 2.5:1):
  code 15 at ss_hot 16.13 MHz, coverage 18.3% at ff_cold, peaking 0.83 dB
  at ff_cold. Three targets missed.
- Attempt 1, base current a quarter of an LSB with the LSB 11% larger
  (IREF/18 a unit, one unit of base, four a step): code 15 at 16.68 MHz,
  coverage 19.7%, peaking 0.83 dB.
- Attempt 2, attempt 1 with C1:C2 = 2.6:1 at the same product (4.59 and
  1.76 pF): code 15 at 16.45 MHz, coverage 19.7%, peaking 0.72 dB.
- Attempt 3, attempt 2 with IREF/17 a unit: code 15 at 16.73 MHz, coverage
  19.6%, peaking 0.72 dB. It then failed 4 of the 36 start-up cases
  (``make startup-cases`` on that circuit, its table overwritten since): at
  code 0, tt and ff_cold, after a 1 us ramp and with IREF 10 us late, the
  output sat 350 to 470 mV off 20 us after start-up. A longer scratch run
  at tt (not kept) showed a slow limit cycle, X1 swinging between 0.4 and
  2.8 V and OUT between 1.2 and 2.2 V with a period near 90 us: at 0.59 uA
  of base current the integrators slew far slower than the loop asks. With
  the first DAC (1 uA of base) the same deck settled in 1.2 us.

What went in is the first DAC with attempt 2's capacitors. Its sweep at the
four corners on the extracted conveyor (``signoff sim signoff/texvell.toml
sweep``, run on 2026-12-24 from the console, not kept) gave code 15 at
15.92 MHz at ss_hot (target missed, 6% above the locked 15 MHz), a coverage
gap of 17.4% at tt and 17.3% at ff_cold (target missed, locked limit 25%),
and peaking of at most 0.72 dB at ff_cold (target met). After IB2 went
to three times the DAC current (see Slewing limit cycle at code 0), the
CI sign-off run of 2026-12-24 on the extracted conveyor gave code 15 at
15.93 MHz at ss_hot, a coverage gap of 18.2% at ff_cold and peaking of
0.51 dB at ff_cold, and an offset of -16.9 to +22.0 mV (3 sigma) at
ss_cold, so the offset target of +-20 mV is missed as well.

The coverage gap stays missed, and the analysis says why. The DAC's current
is linear in the code, and the corner rises about as I^0.68 at ff_cold
(from codes 1 and 2 of attempt 1). Between codes 1 and 2 the gap is
(r - 1)/(r + 1) with r = ((b + 2)/(b + 1))^0.68 for a base of b LSB, so
15% needs b of 0.79 or more. The low end needs code 1 at or below 7.06 MHz
at ff_cold, and with that base the current must fall to about 0.7 of
attempt 1's, which puts code 15 at ss_hot near 14.2 MHz, below the locked
15 MHz. So a base below one LSB cannot hold both; only a code-to-current law
that is not linear (smaller steps at the low codes) would, and attempt 3
shows that less base current also costs start-up at code 0. The locked
coverage limit of 25% holds with about 8 points to spare. Code 15 stays
below its target too: more current at every code raises code 1 at ff_cold
and the gap with it. The offset target is read from the sign-off run's
offset row.

Slewing limit cycle at code 0
-----------------------------

``make startup-cases`` on the circuit with the first DAC and IB2 at twice
the DAC current failed 1 of 36 cases: at ff_cold, code 0, with IREF 10 us
after VDD, the output sat 481 mV from the input 20 us after IREF arrived.
A 150 us scratch run of that case (not kept) showed a sustained
oscillation, X1 swinging between 0.3 and 3.5 V and X2 between 1.4 and
2.4 V, near 100 kHz against a small-signal corner of 3.2 MHz: at code 0 the
followers run on 2 uA of IB2 and slew far slower than the loop asks, so the
loop holds a large-signal limit cycle beside its operating point. MOS
diodes from X1 to IN, which bound X1 to IN +- a threshold, did not stop it.
With IB2 at 2.5 or 3 times the DAC current, or with IB1 1.6 times larger,
the same case settled within 2 mV. IB2 went to three times the DAC current
(3 uA at code 0, 51 uA at code 8), which leaves IB1 and the tuning law
alone; ``make headroom`` at ss_cold still gives 70 mV of worst margin, and
peaking at ff_cold fell from 0.72 to 0.51 dB in a sweep at ss_hot and
ff_cold (console, not kept). Covered by ``make startup-cases``.

Fitting the model
-----------------

The first fits of the model were made in scratch runs of the model bench
through ``signoff sim`` on a scratch configuration (not kept), at code 8 on
the extracted conveyor. Four things failed on the way.

The Z port was first written as R_Z with a node capacitance to ground. The
fit of that capacitance came out at -486 fF at typical. The output of a
source follower is inductive, because Z moves the gates of M6 and M8
through their C_gs and the diodes feed them back with a delay. The model
now puts R_Z + s L_Z in series with alpha(s) v_X (417 nH at typical), which
follows the measured output impedance within 3 % up to 30 MHz.

The noise deck first read every port from the first noise plot, because
ngspice keeps each analysis's plots and ``setplot noise1`` names the
oldest. The YREF, IB1 and IB2 densities all came out at 6.50 pA/sqrt(Hz),
the X port's. The deck now destroys the plots after each port.

At ss_cold the current follower's transfer curve missed an order-5 fit
over 150 mV either side by 0.3 % of its swing, against a tolerance of
0.1 %. In the loop that follower sees about 25 mV at 1 MHz and 0.5 Vpp, so
the fit now spans 100 mV either side with a tolerance of 1 %.

The first fault written for the model's row gave the second conveyor's IB1
copy the input diode's eight units, 1.6 times its current. The filter's
code-8 corner moved by only 1.3 % at typical (15.95 to 16.16 MHz), within
the row's 5 %. A smaller R_Y2 raises omega0 and lowers Q by nearly the
same factor, and the -3 dB corner hardly moves. The fault that went in
gives the second conveyor's IB2 copy the IB1 copies' size, which moves the
output pole down. In the fault run of ``signoff run signoff/texvell.toml``
that ended at 21:59 UTC, the filter's code-8 corner fell by 3.3 to 5.3 %
and the model's error rose to 4.4 to 7.7 %, beyond 5 % at three of the
four corners (tt, ss_cold and ff_cold).

The first ``make model`` failed at code 0 at every corner. Its two-pole
fits spanned a fixed 10 kHz to 300 MHz and missed beta by 24 to 39 %,
because at code 0 the conveyor runs on a seventeenth of code 8's current
and its poles sit far lower. The fits now span 20 times the loop's ideal
omega0. Uncapped, that reached about 540 MHz at ff_cold and code 15, and the
first ``make model-tuning`` missed by 5.2 to 6.0 % at codes 9, 11, 12, 14
and 15 there, so the span stops at 300 MHz. The same first run could not
give THD at code 0. At 1 MHz, half that code's corner, the first follower
swings 0.13 to 0.28 V, beyond its fitted curve. The bench gives THD at
code 8 alone, where the specification sets it.

Extracted dummy junction
------------------------

Magic's extraction of the conveyor gave the PMOS dummy with drain, gate
and source on D and its body on X an as of 13.9 um2 and a ps of 179 um.
That is not a stray diffusion. Those figures equal net D's Metal1 in the
.ext file to the last digit: when a dummy's source and drain are one net
while its body is another, Magic merges its two terminals into one with no
area of its own, and the netlist writer fills it with the whole net's
Metal1 area and perimeter. The junction is bookkeeping, but every filter
bench simulates that netlist, so it loaded D with 13 to 19 fF at typical
(an ngspice deck on the kit's PMOS, not kept). The same merge dropped
1.36 um2 of real end diffusion. M7 and M8 have odd finger counts, so their
actives end in a drain. The active now breaks at that end, and the last
dummy sits on its own active 0.5 um away, wholly on the source net (X for
M7, Z for M8). M8's dummy on VSS with its body on Z had the same hazard and
had escaped it only by the order in which Magic visited VSS's devices. Every
dummy now has its body on its own net. The cell grew from 102.8 to 104.4 um
wide, and the extracted wiring from 361.3 to 362.3 fF (``signoff run
signoff/cvcii.toml``, 2026-12-25). The dummies on X, Y, YREF, Z, VDD and VSS
still carry large as and ps, and they are harmless because each is shorted
to its body.

Operating point after the dummy change
--------------------------------------

With the redrawn conveyor, the sweep at ff_cold lost codes 0 and 1. Newton,
gmin and source stepping failed, and both the default transient search and
the 100 us power-up search stopped with 'timestep too small' (``signoff
sim signoff/texvell.toml sweep --corner ff_cold`` on 2026-12-25, not kept).
The old layout with the same netlists found both codes. With reltol=1e-4,
which the transient decks already used, gmin stepping converged at every
code. The sweep, noise, PSRR, band-pass and model filter decks now set it
as well.

Band-pass followers
-------------------

The first follower was the conveyor's X-to-Z stage as it stands, with its
IB2 copy at three times the DAC current into a four-unit NMOS diode. Its
block bench (``make follower``, 2026-12-25) read an output pole of only
4.7 to 4.9 times the low-pass corner at ff_cold, because the 2 pF load is
fixed while the corner rises most there, so the output pair went from four
to five times the diodes, with M8 at 16 fingers to centre the offset. The
PMOS diode's feed copy ran about 1.6 % high against the M7 sink, since its
drain sits about 1.3 V higher, and the input delivered the difference
(-206 nA at typical, code 8). With three fingers in place of four it gives
-108 nA. On a trial sizing a plain .op at ss_hot, code 15, found OUT 0.68 V
below IN at half the supply current, so the bench now starts OUT at VDD/2
and voids a run whose supply current is not that of a live follower.

That follower drew 146.5 uA at typical, code 8, so the two added about
0.97 mW, where the plan had counted 0.42 mW without the follower's own bias
branches. Its input loaded z1 and X2 with 106 fF each, half of it from the
wells of M5 and M7 on the input. Two changes went in. The bias block now
gives each follower a quarter of IB2 into a one-unit diode, which saves
0.75 IB2 a follower (108 uA in all at typical, code 8). M5 and M7 now have
their wells on OUT, which follows IN within a few mV, so their junctions
load the driven output and not the loop node. Their threshold is unchanged,
since the body sits within the follower's offset of the source. The input
capacitance fell to 58 fF and the output pole rose by 30 %. The power row
reads 2.2 mW at typical and code 8 with both followers in place, against
the plan's 1.9 mW and the locked 3.6 mW.

Y2 pole
-------

The plan asks for the pole of net z1 (R_Z1 in parallel with R_Y2 into the
node's capacitance) above 40 times the corner at every code and corner. The
band-pass bench reads it from the impedance at z1, with a test current, as
the first frequency above five times the corner where its phase falls to
-45 degrees, which counts every lag at that node. That reading gives 31 to
35 times at ff_cold and 37 to 44 times at typical. The follower is not the
cause: with its input moved off z1 and z1's wire load at the old 15 fF, the
same bench read 31.1 to 34.0 times at ff_cold and 36.5 to 41.9 at typical
(``signoff sim signoff/texvell.toml bandpass`` on a copy, 2026-12-25, not
kept). By its impedance at 10 GHz the node holds about 280 fF, most of it
the wells of the first conveyor's Z and the second conveyor's Y. The
peaking row, which holds at every code and corner, is what the shortfall
costs, so the design is not changed for it.

Band-pass offset
----------------

At DC, BPP - BPN is V(z1) - V(X2), the second conveyor's whole Y-referred
offset, since every DC current into X2 is forced through R_Y2. We budgeted
it term by term at ss_cold and code 8 on the schematic before trusting the
row, from runs of 2026-12-25 (``signoff sim``, not kept unless named):

- Systematic, nominal devices: -6.09 mV (offset bench, ``--samples 0
  --schematic``). The two followers' own offsets are +0.08 and +0.05 mV
  there, so they cancel, and the rest is the second conveyor's own
  Y-referred offset. It tracks headroom: -2.7 mV at typical, -5.4 mV at
  ss_hot and +0.2 mV at ff_cold.
- Followers' random offsets: 1.33 mV sigma each (``make follower``'s bench
  at ss_cold with 30 samples), 1.88 mV for the pair.
- The BPN follower's input current: 236 nA sigma, through R_Y2 (3.34 kohm
  at ss_cold in ``doc/runs/model.txt``), 0.79 mV. The BPP follower's input
  current flows into z1, which the first integrator absorbs.
- The second conveyor's random Y-referred offset, with its YREF pairs and
  the first conveyor's YREF pair on X2: the rest, 6.63 mV sigma.
- In all, 6.94 mV sigma over 30 samples (offset bench, ``--samples 30
  --schematic``), mean -5.68 mV, so the 3-sigma figure reads -26.49 mV
  against -25.

The plan had expected about 7.4 mV sigma and no systematic part. Three
attempts on the second term, each a change of the conveyor's bias copies
run on the schematic at the four corners with nominal devices:

- Attempt 1, the copy that feeds the voltage follower's PMOS diode (MC2B)
  at three fingers in place of four, since its drain sits far above its
  twin's: ss_cold moved from -6.09 to -5.73 mV (typical -2.42, ss_hot -4.70,
  ff_cold +0.34).
- Attempt 2, the IB2 cascodes (MB2B, MS2B, MC2B) at 0.9 um in place of
  0.45 um for output resistance: -5.96 mV at ss_cold.
- Attempt 3, attempt 1 with the IB1 copy into the PMOS diode (MC1B) at three
  fingers as well, for the YREF pairs: -5.39 mV at ss_cold, and over 30
  samples -25.82 mV (3 sigma), no better.

None went in, since each would have meant drawing the conveyor again for
well under a millivolt. Since the bias copies barely move it, we expect the
systematic part in the current follower's translinear loop, where M2 and
M4 have their drains on the mirror diodes while M1 and M3 are
diode-connected, so their drain voltages differ most at ss_cold (an
estimate from the circuit, not a simulation). The random part is set by
the size of M1 to M4. Either needs the conveyor redesigned and drawn again.
The row stays on the pending list with the sign-off run's figure.

Headroom at three times the DAC current
---------------------------------------

When IB2 went to three times the DAC current (see Slewing limit cycle at
code 0), the conveyor block deck followed, but the headroom deck kept IB2
at 34 uA, the earlier bias, and its record (``make headroom`` of
2026-12-24 08:34 UTC) still read a worst margin of 70 mV. With IB2 at the
bias block's 51 uA at code 8, ``make headroom`` of 2026-12-25 03:14 UTC
reads -4.6 mV on MQ2B and 5.5 mV on MS2B at ss_cold over VDD/2 +- 0.3 V,
against the 50 mV that the plan asks (``doc/runs/headroom_ss_cold.txt``).
These are the voltage follower's quarter-IB2 source and sink, which feed
the diode pair at X. The filter's rows still hold there (THD at ss_cold is
a transient with 0.5 Vpp at IN), but the margin is gone at the edge of the
swing. Wider MQ2 and MS2 drivers would restore it, and the conveyor would
then be drawn again, so it stays on the pending list.

Noise stretch
-------------

The stretch row (100 uVrms from 10 kHz to 10 MHz at code 8) reads about
117 uVrms at ss_hot. A per-device split of the noise bench on the
schematic at ss_hot (119.2 uVrms, a scratch deck, not kept) put 52.6 % of
the power in the first conveyor and 42.1 % in the second. In the first,
the signal mirrors give 18.6 % (9.1 % as 1/f), M1 to M4 13.3 %, the IB1
bias devices 8.0 % and the voltage follower's quarter-IB2 source and sink
8.4 %, since they feed X1 directly. In the second conveyor the same source
and sink give 17.1 %. Over all devices 1/f noise is only about 19 % of the
power, so thermal noise dominates. The model's share for the first
current follower counts every noise current into X1, the bias devices
among them. Three attempts were made in copies of the design before the
capacitor ratio moved to 2.7:1, each with ``signoff sim`` runs of the
noise, sweep and power benches (2026-12-25, not kept). The baseline on the
schematic read 117.8 uVrms at ss_hot and 88.2 at typical, code 15 at
16.34 MHz at ss_hot, a coverage gap of 21.6 %, 0.53 dB of peaking at
ff_cold and 2.20 mW.

- Attempt 1, the signal mirrors' drivers at twice W and L and their
  cascodes twice as wide, on the schematic: 112.8 uVrms at ss_hot and 84.0
  at typical, but 1.23 dB of peaking at ff_cold, beyond the locked 1 dB at
  12 of 32 codes and corners. The mirror poles had no room left: the
  model's mirror pole pair at ff_cold and code 15 sits near 15 times the
  corner already.
- Attempt 2, the IB1 copies at 7/8 of the DAC current in place of 5/8,
  with C1 and C2 grown to hold the code-8 corner, on the extracted
  conveyor: 110.8 uVrms at ss_hot, but M2 and M1's source ran out of
  headroom (0.7 mV at ss_cold), R_Y stopped falling at the high codes and
  code 15 fell to 14.4 MHz at ss_hot, below the locked 15 MHz, with the
  corner no longer monotonic.
- Attempt 3, IB1 doubled with every device on its paths (the IB1 bias
  devices, M1 to M4 and the signal mirrors) at twice its fingers, and C1
  and C2 at 8.66 and 2.81 pF, on the schematic: 93.7 uVrms at ss_hot and
  70.2 at typical, with headroom unchanged and peaking at 0.46 dB. It costs
  0.51 mW (2.71 mW in all), about 3580 um2 more capacitor and a conveyor
  drawn again, and its coverage gap reads 22.9 %, past the 22.5 % margin
  that the design review asks, which no capacitor scaling fixes.

None went in. Attempt 3 is the way to the row, and it needs the coverage
rebalanced first (a DAC law with smaller steps at the low codes). The row
gates nothing and stays printed as missed.

Margins with the band-pass followers
------------------------------------

The design review asks for margins before the followers and later the
tuner load X1, X2 and z1: code 15 at 16.5 MHz or more, a coverage gap of
22.5 % or less, peaking of 0.8 dB or less and the offset within +-22.5 mV,
at every corner. The sign-off run of 2026-12-24 on the extracted conveyor
read 15.93 MHz at ss_hot, 18.2 % at ff_cold, 0.51 dB at ff_cold and
+22.0 mV at ss_cold. Each step below is a sweep at ss_hot and ff_cold on
the extracted conveyor (``signoff sim signoff/texvell.toml sweep``,
2026-12-25, not kept) unless it says otherwise.

- The followers in place as first built, wells on their inputs: code 15 at
  15.91 MHz, coverage 18.8 %, peaking 0.74 dB.
- The followers with their wells on their outputs and the conveyor redrawn
  (see Extracted dummy junction), at the four corners: 16.00 MHz, 19.5 %,
  0.67 dB.
- C1 and C2 3.9 % smaller in area at 2.6:1: 16.71 MHz, 22.9 %, 0.74 dB.
  Code 15 at ss_hot and code 1 at ff_cold move together, and the gap at
  ff_cold is the distance from 6 MHz up to code 1, so only a window of
  about 0.7 % in the corner meets both targets.
- C1:C2 at 2.7:1 (4.46 and 1.65 pF), which lowers Q and with it the
  peaking and the band-pass gain at ff_cold: 16.60 MHz, 22.5 %, 0.64 dB.
- What went in, 4.47 and 1.66 pF, in ``signoff run signoff/texvell.toml``
  that ended at 2026-12-25 03:26 UTC: code 15 at 16.53 MHz at ss_hot, coverage
  22.2 % at ff_cold, peaking 0.63 dB at ff_cold and the offset at -17.3 to
  +18.5 mV (3 sigma, at ss_cold). The band-pass gain peaks at -4.88 dB at
  worst (ff_cold) against the -4.5 dB limit of its row.

All four targets are met, with little room on code 15 and the coverage
gap, as the binary DAC law allows (review finding 20).

Model fit at ff_cold, code 3
----------------------------

``make model-tuning`` of 2026-12-25 03:46 UTC, the first after the
followers and the new capacitors, stopped at ff_cold: at code 3 the two-pole
fit of the conveyor's beta or alpha missed its 5 % bound by 0.4 points
(5.4 %), so that code has no model and the command exited 1. Every other
code and corner agreed with the transistors within 1.53 %. The record was
typed out from the run's command logs, and the datasheet's tuning plot
leaves a gap at that code. The fit is unchanged; the agreement row at
code 8 is not affected.

False operating points
----------------------

A plain .op on the extracted conveyor could converge, without falling back
to a transient, to states that no chip holds: X1 at -1.22 V and +6.7 A
into VDD at typical and code 15, or OUT within 2 mV of IN while X1 sat
0.40 V above it and +7.3 A flowed into VDD (ff with slow passives, 3.6 V,
-20 C, code 2), with the capacitance diode of the second conveyor's M2
isolbox reporting -8.6e73 A. The old criterion, OUT within 25 mV of IN,
passed the second. Reading each diode by its full name (ngspice's show
listing shortens instance names and had put the current on the capacitance
diode) puts those amperes in dinner, the breakdown diode of the isolbox's
p-well to n-well junction, whose internal node sat at -9.87 V behind its
500 kohm while the terminals saw a few volts. In every false state read on
three netlists it was dinner or dinneredge, at -9.9 to -10.6 V inside. The
kit gives them a 9.7 V breakdown with an ideality (nbv) of 0.1, a slope of
2 to 3 mV, below ngspice's default voltage tolerance there (about 10 mV at
10 V), which is likely why Newton accepts such a state as converged (our
reading, not measured). Which cases fail follows Newton's path rather than
the circuit: the isolbox split into the kit's own two diodes, an identical
circuit, failed 6 of 384 in other cases. A check of op-check's own also
failed on the way: ngspice printed a settled flag after a node could not be
read, so the target now counts any error in a log as no result.

Every deck's guard and ``make op-check`` now require X1, Z1, X2 and OUT
within 25 mV of IN (100 mV in the offset bench's mismatch samples) and a
supply current between 0 and 2 mA, and op-check runs at the four corners,
the seven crossings and ff with slow passives at 3.6 V and -20 C, with the
bits driven directly and through 10 kohm. On the design as it went in,
``make op-check`` of 2026-12-25 04:32 UTC passes 371 of 384 cases
(``doc/runs/op_check.txt``). Three converge to false states that the new
criterion rejects (ff_cold and ff_slow_passives_cold at code 8 through
10 kohm, OUT at 1 mV and -7.5 A at VDD, and fs_hot at code 10 driven
directly, X1 at -1.20 V), three reach the live state only through the
transient fallback, and in seven no search converges. The first run with
the new criterion, on the first follower and the earlier capacitors
(02:08 UTC), passed 370 of 384, with two false states.

The design could not remove them. The false states keep their nodes
inside the rails, far from the 9.7 V breakdown, so the amperes belong to
the models' numerics rather than to a voltage that a clamp of ours could
hold off (three circuit changes had been tried before, see Plain operating
point without convergence). Scratch runs on a copy of the design as of 02:08 UTC (not
kept) showed where the false states come from: with the kit's dantenna,
sized to the isolbox's capacitance at 1.65 V, standing in for the p-well to
n-well junction, all 384 cases passed. That stand-in models another
junction than the one drawn, so it did not go in. The same copy with the
kit's isolbox and ngspice's reltol at 1e-4 also passed all 384, and
``make op-check OP_OPTIONS=reltol=1e-4 OP_RECORD=op_check_reltol.txt``
of 2026-12-25 04:56 UTC runs the final design that way and passes all 384
cases (``doc/runs/op_check_reltol.txt``). The benches already set that
tolerance. The README tells an integrator to set it too, to check the
supply current and the loop nets of any top-level .op, and otherwise to
start from a power-up transient.

Start-up at code 0 with a late reference, again
-----------------------------------------------

``make startup-cases`` of 2026-12-25 04:16 UTC, on the design with the
followers, passes 35 of 36 cases. At ff_cold, code 0, with IREF 10 us after
a 1 us ramp, the output sits 650 mV off 20 us after IREF, where the record
of 2026-12-24 read 2.1 mV. Two copies of the design run the same case
(``signoff sim sims/blocks.toml startup_cases``, 2026-12-25, not kept):
with the earlier capacitors (55.3 and 34.3 um) it reads 498 mV, and with
both followers taken out 717 mV. So neither the followers nor the new
capacitors cause it. What the three runs share is the conveyor redrawn for
its dummy junction (see Extracted dummy junction), which only moves a
node's capacitance by a few fF, so this case sits on the edge of the
slewing limit cycle at code 0 (see Slewing limit cycle at code 0) and
small changes tip it either way. The start-up row at code 8 holds at every
corner, and the plain .op, the nodeset and the power-up search all find the
live state at code 0. More IB2 at the low codes moved the earlier limit
cycle away, and it is what we would try next, with every row run again.
The case stays on the pending list.

The design review then showed that this case is the overload limit cycle,
a stable oscillation at about 3.7 MHz rather than a slow slewing cycle (see
Overload limit cycle at code 0). With the damper in the filter's top,
``make startup-cases`` of 2026-12-25 18:34 UTC passes all 36 cases, the
late reference at ff_cold and code 0 at 2.07 mV
(``doc/runs/startup_cases.txt``).

The tuner's reference block
---------------------------

The first buffer of tref (PMOS pair into an NMOS mirror, a 16u/4u class-A
output device) rang after each tap step and took 107 ns to settle within
0.1 mV, since the long output device loaded the first stage with about
200 fF. A short output device (4u/1u), whose gate-voltage error the first
stage's gain divides, and a 40 kohm rppd resistor in series with a smaller
Miller capacitor brought settling to 22 to 31 ns. Capacitors of 0.5 to 2 pF
on VP and VN cut the first dip to 2.4 mV, but the buffer then rang near
12 MHz (22 to 47 degrees of margin) and settled in 83 to 141 ns, so they
went out. The offset's sigma was 2.09 mV with a 4u by 4u mirror and fell
to 0.83 mV with an 8u by 8u mirror and a 32u by 2u pair. The two taps
differed by 2 % with a 2.8 % sigma while the NMOS copies had 0.45 um
cascodes, which ran a few per cent high at their higher drain voltages;
0.9 um cascodes and 4 um drivers brought the tap ratio to 1.005 to 1.011.
These figures come from block runs of tref on scratch copies (not kept).

YREF1's bias-mismatch current flows through the tap's resistor, so it adds
I R to the ramps' asymmetry V_d. With the first ladder (10 uA, 2.5 kohm)
that was 2.5 mV per uA, up to 5 mV at the 2 uA that YREF1 can carry. The
ladder now carries 20 uA through two 1.25 kohm resistors, which halves that
share for 10 uA more from VDD.

With EN low, the held node, the ladder and the buffer's output had no DC
path, and the tuning bench's operating point in manual mode failed with
every search (gmin and source stepping, then the transient). Two small
NMOS devices now hold the held node and the ladder's middle at VSS while
EN is low.

The tuning bench's operating point
----------------------------------

With tref, tune_switch and the comparator around the filter, the plain .op
of the tuning bench at tt, code 8, ran gmin stepping, source stepping and
the transient search to the end, and the last node voltages were NaN on
every node. Cutting the comparator's output from the switches' SEL input
let the search converge, and so did removing either block, but no single
device was found at fault. With ngspice's rshunt at 1e12 (1 Tohm from every
node to ground, which moves the held voltage by under 0.1 mV over a trial)
the .op converges in a few seconds at every corner and code, and the bench
sets it. These runs were scratch runs of 2026-12-25 on a copy of the design
(not kept).

A first timing of the bench used stand-ins for the three blocks made of
ngspice switches and conditional behavioural sources. Their steps forced
steps of femtoseconds and one code took over 12 minutes for under 1 us;
smooth stand-ins took 25 s. Neither is part of the design: they only sized
the bench's run time before the blocks existed.

Settling of the first trial
---------------------------

The tuning bench first took each trial from a DC operating point of tuning
mode. At ff_cold that point failed in two of 24 cases (gmin stepping,
source stepping and the transient search), and in a third the transient
stopped on the kit's isolbox diode with Gear integration. A trial now
begins in one transient from manual mode, as the search begins. The first sign-off run
with that bench (2026-12-25, 08:38 to 09:13 UTC, on the working tree) then
stopped with Gear integration in both IN offsets of ff_cold, code 14, on
the isolbox diodes of the first conveyor's wells about 0.2 us into the
ramps. A second transient with the trapezoidal rule ran through, but
signoff fails a run on any error in its log. The bench then used the
trapezoidal rule alone, which runs both cases and reads f3 T_h within
0.06 % of Gear's at tt and ff_cold, code 8 (scratch runs of 2026-12-25).
The next CI run (a clean clone, 09:22 to 10:02 UTC) stopped that way at
ss_cold, code 8, IN 0.1 V above VDD/2, on the isolbox diode of M5's well,
0.4 us into the ramps. With the time step held to 0.5 ns the trapezoidal
rule runs all three stopped cases, and so did a tighter truncation
tolerance (trtol 1); Gear with its order held to 2 still stopped at
ff_cold (scratch runs of 2026-12-25). But the target table's run with
0.5 ns steps then stopped at tt, code 3, on the isolbox diode of M1's well
(10:11 UTC), where 1 ns steps run every code. So the bench keeps the
trapezoidal rule with steps of up to 1 ns, and the tuning rows stay on the
pending list for the one case that stops. The stops name the kit's
isolbox diodes, whose model also gave the false operating points; the
node voltages at the stops were not read.

The bench now keeps those steps and tightens the truncation tolerance to
trtol 1. That ran the stopped case at ss_cold, code 8, IN 0.1 V above
VDD/2 (f3 T_h -0.60 % from the table, a scratch run of 2026-12-25 11:32
UTC) and every code of the target table at tt (``make targets``, 11:47
UTC), whose values moved by at most one unit of 1/2048 at five codes. In
the next CI run (a clean clone of commit b9f0111, 12:17 to 12:58 UTC) all
36 cases of the tuning rows ran, from -3.32 to +3.37 %, and the two rows
left the pending list.

The first settling phase, 580 ns, was too short. With tref's held node
pulled to VSS while idle, closing the hold dumped 1 pF at 0 V onto X2, and
at code 0 the first ramp then took 3.5 us instead of 0.45 us. With the held
node following X2 through megaohms while idle, the kick fell, but tref's
buffer starts about 250 ns into the trial and its input device's gate
couples some 30 mV onto X2 through the hold. At tt and code 2 the loop had
not settled from that after 580 ns: the hold caught X2 about 4.7 mV from
its final value, and the ramps' asymmetry (T_dn - T_up)/(T_dn + T_up)
read 14 % (code 0: 41 %), where the earlier bench read 4 %. These were scratch runs of 2026-12-25.
The bench now settles for 2 us, as a trial of the search does.

The held node's idle path and C_T's idle hold both hang a capacitor behind
megaohms on X2. At code 0, whose R_Y2 is near 27 kohm, that conductance
lowers the manual-mode corner at tt from 2.166 MHz to 2.126 MHz between the
target runs before and after the held node's idle path went in (scratch
runs of 2026-12-25). The locked rows meet this only once the tuner sits in
the filter's top, and the closed-loop step runs them that way.

The tuner's switches and comparator
-----------------------------------

In the first tune_switch the internal nets tune, ramp and sel were the
ports TUNE, RAMP and SEL, since SPICE ignores case, so C_T's switch was
driven straight from TUNE with AUTO low and the block bench read 13.4 pF on
X1 in manual mode. The internal nets are now tuning, ramping and select.

The comparator's first start-up circuit, a PMOS kicker whose gate a weak
long NMOS pulled down, never let go: its gate sat at 2.2 V, the bias ran
about three times high and the block drew 150 to 590 uA. The start-up now
senses the NMOS bias gate and pulls the PMOS diode on only while that gate
is low. Its mirror-loaded stage could only pull its output down to its
tail, about 1.8 V, so the next inverter never tripped; a common-source PMOS
stage with an NMOS current sink now follows it.

The comparator's delay spreads by 1.5 to 2.4 ns over the four corners at
the tuning ramps' slopes of 0.15 and 0.4 mV/ns (4.9 to 9.0 ns in all, in
the sign-off run of 2026-12-25 08:38 UTC), against the 0.6 ns that the
design plan budgets for it. About 1.2, 0.6 and 1.2 ns go to the three
preamplifier stages and 1.8 and 1.4 ns to the last two, and the spread is
about 12 % of the whole, the corners of its resistors and devices. Under
0.6 ns needs the whole delay near 2.5 ns, more gain per unit of capacitance
in the last two stages within 60 uA, which was not tried. The tuning rows
judge what the spread does to f3 T_h. The other figures here come from the
block benches of both blocks run on scratch copies of 2026-12-25 (not
kept).

The level shifters and the code selector
----------------------------------------

level_up's supply detector, which holds Y low while VDDL is absent, first
fed its pull-up from a stack of three diodes, which passed only picoamps:
at ss_cold Y was still high 12 us after VDDL fell. Two diodes fixed that
with at most 2.1 nA of idle current. With a 0.5 um pull-down the detector
let go of the safe state only at VDDL near 1.05 V at ss_cold, 30 mV under
VDDL's least value; at 2 um it lets go at 0.74 to 0.85 V. In the code
selector's bench, six level_up with VDDL absent in one deck fell back to a
transient operating point in 2 of 30 samples at ss_hot and then read
3.2 nA of idle current. Only TUNE and DONE now go through level_up there,
and no sample falls back. These figures come from block runs on scratch
copies of 2026-12-25 (not kept).

Offset figures after the bias block grew
----------------------------------------

In the sign-off run of 2026-12-25 08:38 UTC the low-pass offset row read
24.8 mV at ss_cold (18.5 mV in the run of 03:26 UTC) and the band-pass
offset -20.1 mV (-25.65 mV before), both 3 sigma of the 30 fixed-seed
samples. No device of the conveyors, followers or DAC changed between the
two runs. The bias block gained the tuner's ladder copy (five devices, off
in manual mode) and the filter's netlist its tuner ports. The seeds are
fixed, so we take the change to be a new draw: the kit's mismatch draws
follow the order of the devices, which the added ones shift. That was not
checked by a separate run. A 3 sigma estimate from 30 samples scatters by
about 13 % for one draw (design review, finding 25), and these two draws
differ by more. The band-pass offset row is met in the new draw and leaves
the pending list; the low-pass offset row holds with 0.2 mV to spare. The
margin that either row shows is a property of one draw, not of the design,
and a draw of more samples would tell the true spread.

The tuning bench over mismatch
------------------------------

``make tuning-mismatch`` (runs that ended at 2026-12-25 09:29 UTC) judged
each sample's operating point by the nominal window, X1, Z1, X2 and OUT
within 25 mV of IN. Three live samples at ss_cold whose offsets passed
25 mV (OUT 25 mV above IN in two) were rejected and gave no figure, and
the first table also counted each group's nominal run as a sample. The
bench now takes the window as a parameter, 100 mV in that target as in
every mismatch run, and the spread counts the samples alone. The record
keeps the three misses.

Counting in whole cycles
------------------------

The first cut of the logic counted whole CLK cycles with SEL high and with
SEL low. Against the ramp model it chose a code other than the nearest in
7 of 1512 cases, the worst 1.243 % farther in ratio than the nearest,
against the row's 1 % (the bench's first run, on the RTL of 2026-12-25
11:29 UTC), and a scratch run of 4000 cases a clock found one 2.93 %
farther, at 40 MHz with the ramps' offset x = V_d/dV at -0.24. Each ramp's
count errs by up to a cycle, split between the up and the down count. When
a ramp pair lasts a whole number of cycles, every edge falls at the same
phase of the clock, so that error repeats over all 32 ramps instead of
averaging out. It then moves H = U D/(U + D) by about x times the error
over T_h, first order in the offset, where the design plan took the split
to enter in second order only: with T_h near 4.6 cycles and x = 0.25, a
cycle a ramp moves H by some 5 %. More ramps do not help a locked split.
SEL is now also sampled on the falling clock edge and the counts are in
half cycles, which halves the split's error. The same bench then read 8
misses, the worst 0.405 % farther (scratch run of 11:39 UTC;
``make logic`` of 12:08 UTC, on the table made again with trtol 1, reads
11 misses and the same worst case). A count now moves by up to two a cycle,
so it no longer passes through its all-ones value: the first version of
that change never saw a stuck ramp saturate, and the bench's stuck-SEL
cases caught it. Saturation now takes either of the two top values.

Size of the tuner's logic
-------------------------

The design plan budgets the logic at under 500 cells with about 55
flip-flops. Its nearest choice compares h(c) h(c + 1) with the product of
their targets, and each h = 2^k U D/(U + D) needs a divide as well as a
multiply, which the budget did not count. Three versions were synthesised
with Yosys and ABC on the kit's typical Liberty (scratch runs of
2026-12-25, whole-cycle counts of 11 bits):

- a shift-and-add product U D, a prescale and a divide by U + D: 935
  cells, 101 flip-flops;
- the divide first, q = 4096 D/(U + D), then U q, with no prescale
  stage: 868 cells, 94 flip-flops;
- the early bound and the decision through the shared adder instead of two
  comparators: 872 cells, so the comparators cost what the adder's wider
  operand selection saves.

With the counts in half cycles (12 bits) and the reset's synchroniser, the
flow gives 1252 cells, 102 flip-flops and 15,152 um² of cells (``make
flow`` of 2026-12-25 12:16 UTC), 83 of them timing-repair buffers
and 33 on the clock tree. The two counts (the second then holds U + D),
the divide's remainder and quotient, and the held value of the lower trial
take 63 of the flip-flops,
and the counters and the state machine alone came to about 160 cells in a
scratch synthesis. An incremental form, which accumulates
2^k U D - f3_th (U + D) as the counts grow, decides a trial with no divide
but needs a 26-bit accumulator and still a divide for the nearest choice,
so it was not built. The row stays on the pending list with 1252 cells.

Timing the logic's asynchronous inputs
--------------------------------------

The flow's first constraints bounded AUTO, SEL and RST_N by a maximum
delay from each pin alone, which also covered AUTO's gate into TUNE and
RAMP, a path from port to port. OpenSTA took the output delay off that
2 ns bound and gave -2.33 ns, which no repair can mend; the bound now ends
at the registers, and AUTO's gate is timed as an output. Input delays
taken from the clock's mean arrival at a reference pin then made the bound
count the tree's latency there, about 0.56 ns, and repair after the tree
saw 60 paths at -0.22 ns; those three inputs now take a plain delay at
the clock. The same runs showed RST_N releasing every register directly,
at any phase of the clock. The logic now has a reset synchroniser, which
clears at once and releases two clock edges after RST_N rises.

The logic bench's failed cases
------------------------------

The logic bench first printed each failed case on a line that began with
'error:'. signoff takes such a line from a command bench for a failed run,
so in the CI run of 2026-12-25 12:17 UTC the planted fault, whose mode
cases fail too, gave no value for the excess row and was not counted as
caught. Those lines now begin with 'wrong:'. The same patch on a scratch
copy then read a worst excess of 90.4 % and 15 failed mode cases in
``signoff sim`` of the logic bench.

Overload limit cycle at code 0
------------------------------

Every run in this section and the next simulates the conveyor as extracted
from its layout and the schematic netlists of the other blocks.

The design review found that at ff_cold and code 0 an input overload
(a square wave between 0 V and VDD through 50 ohm, 2 us a level, from 2 to
12 us) left the filter oscillating to the end of a 200 us run, and that a
late reference did the same. The same case on the filter's top, before the
capacitors were trimmed (a scratch run of the overload deck with X1, X2 and
z1 saved, 60 us, not kept), oscillated at 3.59 MHz against a small-signal
corner of 3.1 MHz: X1 from 0.27 to 3.34 V, X2 from 1.05 to 2.53 V, z1 from
0.99 to 2.64 V, OUT from 1.06 to 2.52 V, IN drawing up to 153 uA. The
start-up record's 650 mV error at ff_cold, code 0, with IREF 10 us late, is
the same oscillation (see Start-up at code 0 with a late reference, again).

The damping bench (``make damping``, ``doc/runs/damping.txt``) shows the
mechanism. It drives each of the loop's two current paths at code 0 with a
3.7 MHz sine around VDD/2 and reads the fundamental of the current that
the path delivers into a held node, over the smallest amplitude's value.
At ff_cold the first conveyor's Y current into X1, driven from YREF1 as X2
drives it in the loop, is 62.4 uS at 50 mV and 3.7 and 3.0 times that at
0.4 and 0.8 V: the class-AB input grows its current far past its 1 uA of
bias, and little lag comes with it (at most 11 degrees). The second path,
X1 through the Z1 follower into the second conveyor's Y and on into X2,
grows too up to 0.8 V (3.6 times), but then Z1 clips at the follower's
headroom: at 1.2 and 1.5 V of X1 it falls to 2.3 and 0.59 times its
small-signal value, lagging 29 and 47 degrees. In the loop, Q goes as the
square root of the first path's conductance over the second's, so at the
cycle's amplitudes (X2 about 0.75 V, X1 about 1.5 V) Q rises about 2.2 times
while the damping path lags by some 45 degrees: the loop is unstable at
large amplitude and stable at small, and it holds a limit cycle beside its
operating point. The other corners show the same shape with less growth in
the first path (2.6 to 3.3 times at 0.4 V), and only ff_cold, which also
has the widest supply, oscillated.

The fix is a damping path that grows with the amplitude and does not pass
through the follower: the damper, two PMOS diodes (8u/0.4u, wells on their
sources) between X1 and X2. Past about 0.6 V a diode carries the first
integrator's current into C2, which damps the first integrator and drives
the second around the clipped follower. With the damper, the second path
reads 8.6 and 14.3 times its small-signal value at 1.2 and 1.5 V at
ff_cold, lagging 7 and 2 degrees, and the same at the other corners. Below
0.3 V a diode draws about 0.05 uA at ff_hot, where its threshold is
lowest (a DC sweep of one diode at 6u/0.4u read 38 nA there, scratch, not
kept), against tens of uA of signal current, so the small-signal rows see
only its gate and well capacitance, which the capacitors' trim takes in
(see Margins with the tuner's blocks).

In the review's case, two scratch runs with diodes of 6u/0.4u and
20u/0.4u (not kept) both settled within 25 mV 4.4 us after the burst. The
overload bench in the sign-off runs a harder case at every corner, a 20 us
square burst of 0.5 us levels, whose energy sits near the corner at code 0;
without the damper it reads 445 mV from IN and 1463 mV peak-to-peak at
ff_cold, and the sine burst 572 and 1462 mV (``signoff sim`` of the overload
bench at tt and ff_cold on the top before the trim, not kept). The fault
``tests/faults/no_damper.patch`` plants that in the sign-off. ``make
overload-cases`` runs codes 0, 1, 2, 8 and 15 with square and sine bursts
and a late reference of 3, 10 and 30 us at every corner; its run of
2026-12-25 19:52 UTC passes all 100 cases, each within 5.1 mV of IN and
0.013 mV peak-to-peak (``doc/runs/overload_cases.txt``).

Tried before and recorded above: MOS diodes from X1 to IN, which bound X1
to IN plus or minus a threshold, did not stop the slow slewing cycle of
the first circuit (see Slewing limit cycle at code 0). That bound clips X1
but leaves the second path to the follower; the damper between X1 and X2
feeds the second integrator directly, which is what the describing
functions ask for. More bias at the low codes was not tried: a larger base
current raises code 1's corner at ff_cold, and with it the coverage gap,
which has about 1.5 points to spare (see Margins with the tuner's blocks).

Margins with the tuner's blocks
-------------------------------

With the tuner's blocks in the filter's top (their load on X1 and X2, the
switch in series with YREF1) and the damper in place, and C1 and C2 as the
band-pass followers left them (54.6 and 33.25 um), the band-pass gain read
-4.52 dB at ff_cold against the locked -4.5 dB, and code 15 at ss_hot
16.12 MHz. Each attempt below is a sweep and a band-pass run at the four
corners on the extracted conveyor (``signoff sim signoff/texvell.toml sweep
bandpass``, 2026-12-25, not kept), against the targets of review finding
20 and the band-pass gain inside -7.2 to -4.8 dB.

- C1 and C2 as before: code 15 at 16.12 MHz (ss_hot), coverage 18.2 %
  (ff_cold), peaking 0.77 dB (ff_cold), band-pass gain -6.29 to -4.52 dB.
- C1 53.6 um and C2 31.7 um: 16.90 MHz, 22.0 %, 0.72 dB, -6.57 to -4.68 dB.
  The band-pass gain fell by only 0.16 dB for a 5.7 % lower C2:C1 in
  cap_cmim.
- C1 55.7 um and C2 30.8 um: 15.81 MHz, 17.5 %, 0.35 dB, -7.66 to -5.84 dB.
  A 12.6 % lower ratio moved the band-pass gain by 1.1 dB.
- What went in, C1 54.1 um and C2 31.3 um (4.40 and 1.47 pF at typical),
  from a fit of the three runs before in the logarithms of both
  capacitances: 16.66 MHz, 21.0 %, 0.60 dB, -6.91 to -5.03 dB. C_T
  follows C1.

Code 15 at ss_hot and the coverage gap at ff_cold still share a window of
a few per cent in the corner, as the binary DAC law allows (review finding
20); the trim puts code 15 1.0 % above its target and the gap 1.5 points
below its own.

The comparator's output with EN low
-----------------------------------

These are runs of the schematic netlists.

The tuner's idle bench, first run with the comparator as it stood, read
22.9 uA at ss_hot with AUTO low. With EN low both of the comparator's
second-stage drivers were off and its node o5 floated, at ss_hot to about
1.2 V, which turned on both devices of the output inverter. A small NMOS
now holds o5 at VSS while EN is low. The idle bench then read 0.31 nA from
the comparator at ss_hot (scratch runs of the idle bench, not kept).

The top's operating point
-------------------------

With the tuner's blocks idle in the filter's top, the plain .op met a
singular matrix at tref's compensation node and fell back to the transient
search at every code. ngspice's rshunt of 1e12 (1 Tohm from every node to
ground), which the tuning bench already uses, lets gmin stepping find the
state; the fixture sets it for every manual-mode bench.

Offset on its true spread
-------------------------

A 200-sample run of the design as it stood before this change (``make
offset-spread`` of 2026-12-25 23:49 UTC, ``doc/runs/offset_spread_e803f80.txt``)
put the low-pass offset at +21.9 mV at ss_cold (mean +5.0 mV, sigma 5.6 mV)
and the band-pass offset at -22.9 mV (mean -5.5 mV, sigma 5.8 mV), past
the 20 mV that the design plan asks of 3 sigma. One of the 200 ss_cold
samples found no operating point at all (``Transient op failed``).

Where the variance lies was split by moving each device's threshold and
current factor by its own sigma on the schematic at ss_cold
(``doc/runs/offset_split_e803f80.txt``). M1 to M4 hold about 30 % of it,
the signal mirrors about half (the 0.45 um2 NMOS drivers most of all), the
second conveyor's voltage follower 10 % of the low-pass offset and the
band-pass followers 18 % of the band-pass offset. The linear sum (5.5 and
5.8 mV) agrees with the 200 samples.

The systematic part was traced to M2. With nominal devices at ss_cold and
code 8, M1 carries 10.80 uA and M2 10.01 uA although M2's gate-source
voltage is 4.5 mV larger, so M2 runs about 13 % short. Its drain sits on
the PMOS mirror diode at VDD - 1.09 V, which leaves it 0.41 V of
drain-source voltage against M1's 0.77 V, and at L = 0.45 um its DIBL and
channel-length modulation are large. M4 runs only about 3 % short of M3,
so the X current is unbalanced and the loop moves Y against YREF. The
offset follows the supply, as a drain-voltage effect should: at ss_cold
the low-pass offset reads 4.19, 3.35 and 2.55 mV at VDD 3.0, 3.3 and 3.6 V,
and the band-pass offset -6.08, -4.76 and -3.48 mV (``signoff sim
signoff/texvell.toml offset --samples 0 --schematic --at vdd=3.0,3.3,3.6``
at ss_cold, tt and ff_cold, 2026-12-25, not kept).

The attempts, each a scratch ``signoff sim`` of the offset, sweep and
band-pass benches (2026-12-25 and 26, not kept):

- M1 to M4 at twice L and W, currents and capacitors unchanged, on the
  schematic. The low-pass offset with nominal devices reads 1.1 to 2.3 mV
  over the corners (it was -0.1 to 4.2 mV) but the band-pass offset still
  -1.2 to -4.3 mV, and the random part is barely touched.
- The current follower at twice its current and devices (IB1 at 10/8 of
  the DAC current, every IB1 device, M1 to M4 and the signal mirrors at
  twice the width), C1 and C2 about twice, and the band-pass followers'
  devices at twice the width. The random part falls as expected, but the
  systematic part does not move (-0.2 to 3.2 mV and -0.2 to -5.5 mV at tt,
  ss_hot and ff_cold), and peaking reads 1.17 dB at ff_cold, past the
  locked 1 dB: the wider M5 to M8 of the BPP follower load z1. With those
  four devices back at their size, peaking still reads 0.97 dB, since the
  second conveyor's wider M2 and M4 load z1 as well, with R_Z1 unchanged.
- The second attempt without the wider M5 to M8, with M1 and M2 at
  L = 0.9 um (W 32 and 34 um; M2 is 6 % wider to centre what the longer
  channel leaves), IB2 at four times the DAC current (R_Z a quarter lower,
  which lowers Q and the z1 pole's share of the peaking without moving the
  band-pass gain), the IB2 devices at four times their first width for the
  quarter-IB2 sink and source, and C1 and C2 at 74 and 43.5 um, on the
  extracted conveyor. The offsets with nominal devices read -2.0 to -0.2 mV
  (low-pass) and -1.8 to 0.0 mV (band-pass) over the four corners, but
  peaking reads 0.84 dB at ff_cold, past the 0.8 dB margin of review
  finding 20; a smaller C2 would take the band-pass gain below -7.2 dB at
  ss_hot first.
- What went in: the same with IB2 at five times the DAC current. Code 15
  reads 16.95 MHz at ss_hot, the coverage gap 18.2 %, peaking 0.70 dB and
  the band-pass gain -7.07 to -5.70 dB (``signoff sim signoff/texvell.toml
  sweep bandpass --samples 0``, 2026-12-26 01:00 UTC, not kept).

On the revised design ``make offset-spread`` of 2026-12-26 03:03 UTC
(``doc/runs/offset_spread.txt``) puts mean less and plus 3 sigma within
+-14.5 mV at every corner for both offsets, with sigma 3.4 to 4.2 mV.

This costs power and area. IB1 doubled and IB2 grew by two thirds, so the
supply power rises by about 0.9 mW (the README gives the closing CI run's
figure against the 3.6 mW limit). The conveyor is now 113.1 x 96.9 um
(10,960 um2, was 6,838 um2), and C1, C2 and C_T together hold 35.7 pF
(23,800 um2 of cap_cmim, was 12,700 um2). In return the noise
at ss_hot fell to about 93 uVrms in the attempt before, within the stretch
row. Headroom went the other way for two devices: M2's longer channel
leaves it 36.7 mV at ss_cold over VDD/2 + 0.3 V (70 mV before), and the
quarter-IB2 sink and source, at 78 mV with IB2 at four times the DAC
current, keep 35.9 and 39.0 mV at five times (``make headroom`` of
2026-12-26 01:01 UTC), against the 50 mV of the design plan. That row
stays pending.

The schematic netlists converge less easily than the extracted ones: at
ss_cold the schematic's plain operating point fails at code 7 and falls
back to the transient search, in the design before this change too (a
probe deck of the offset bench at code 7, not kept). The sign-off runs the
extracted conveyor, whose sweep at ss_cold found every operating point
directly. The offset bench first took a gmin of 1e-11 S, with which
ngspice found the state of the failed sample above, but in the CI run of
commit f6b4040 (2026-12-26 from 01:26 UTC) ss_cold sample 3 then failed
instead, so neither offset row was measured. Both samples, and the ss_cold
samples that had needed the transient search, converge with a shunt of
100 Gohm from every node in place of the larger gmin (probe decks of the
failed runs, not kept), so the bench now sets rshunt to 1e11, which moves
X1 and X2 by some nV. The 200-sample record above still ran with the
larger gmin, and lost seven ss_cold samples, which the new bench found. It also takes its settled offset and its state from
one transient, which halves its time.

In the same CI run the planted fault without the damper was not caught.
With the revised conveyor the filter without its damper returns to within
1.76 to 2.77 mV of IN at code 0 after the overload bench's square burst
at every corner, where the design before it kept a limit cycle at
ff_cold. The larger class-AB currents and the lower R_Z change the loop's
large-signal damping, but this was not traced, and the 100 cases of ``make
overload-cases`` were not run on the revised design. The damper stays in,
and the fault stays on the pending list as a miss.
