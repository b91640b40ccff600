# Texvell

Texvell is an electronically tunable continuous-time low-pass filter for the
analog front ends of mixed-signal chips on IHP SG13G2 (sg13_hv MOS and
cap_cmim, 3.0 to 3.6 V, -20 to 85 C). Its -3 dB corner tunes from about
2 MHz to 24 MHz at typical with a 4-bit code, by bias current alone, and no
resistor sits in the signal path.

Two identical current-controlled second-generation voltage conveyors (CVCII)
form a two-integrator loop. Each integrates on a grounded cap_cmim at its X
node, and the integrating resistances are the conveyors' own R_Y and R_Z,
set by their bias currents. A binary-weighted self-cascode current DAC turns
a 10 uA reference into those currents, and a PMOS bias block copies them
into the four bias pins.

```
  IREF  D0..D3
    |     |
 +--v-----v---+  IOUT  +-------------------+
 | tuning_dac |------->| bias_distribution |----> IBP, IBN to the followers
 +------------+        +-------------------+
                          | IB1A  IB2A      | IB1B  IB2B
                    +-----v-------+    +----v--------+
  IN -------------->| Y         Z |-z1-->| Y         Z |-------> OUT (2 pF)
               +--->| YREF  X     |  | +>| YREF  X    |
               |    +-------+-----+  | | +-------+----+
               |            |        | |         |
               |       X1  C1--damper--C2  X2    |
               |       8.21 pF       | | 2.84 pF |
               |                     | |         |
               +---------------------|-+---------+
        YREF1 from X2 through        |           |
        the tuner's switch     +-----v----+ +----v-----+
                               | follower | | follower |
                               +-----+----+ +----+-----+
                                     |           |
                                     v BPP       v BPN    (2 pF each)
```
The first conveyor is a lossless integrator whose current is
(V_IN - V_X2)/R_Y1. The second integrates (V_Z1 - V_X2)/(R_Z1 + R_Y2) and
is made lossy by its own YREF. Z2 sits outside the loop and only drives the
load. DC gain is set by integral action, and Q by the C1:C2 ratio of 2.9:1.
The damper, two PMOS diodes between X1 and X2, conducts only past about
0.6 V between them. It gives the loop a damping path that grows with the
amplitude, without which an input overload at code 0 left the filter in a
large-signal limit cycle at ff_cold (doc/failures.rst, Overload limit cycle
at code 0).

The band-pass output is the voltage across the second conveyor's input,
V(z1) - V(X2) = R_Y2 i_Y2, whose current charges C2. Two class-AB
followers, each the conveyor's X-to-Z stage on its own bias copy, buffer
z1 to BPP and X2 to BPN, and BPP - BPN is a differential pair for an ADC
input. It peaks near the low-pass corner at about -5 to -6 dB, with the
low-pass's Q. Each follower keeps its wells on its output, so its input
loads z1 and X2 with about 58 fF.

The filter's top, `spice/texvell.spice`, holds the low-pass with its
followers and damper, C_T (three units of C1) and the tuner's analog blocks:
tref, tune_switch, the comparator, a level_up on each of the logic's
outputs, level_down on SEL, and code_select. Every sign-off bench that
runs the filter, and the tuning bench, instantiate that top; the tuner's
blocks also have benches of their own. In manual mode (AUTO low, the logic's
pins low) the tuning bits are static pins that reach the DAC through
code_select, YREF1 sits on X2 through its switch, and the tuner's blocks
draw under 1 uA. The tuner's logic is built with its Icarus benches and
routed to standard cells (see Automatic tuning below), but the tuner in
closed loop and power-down are not built yet and stand on the pending list
(`signoff/pending`). The datasheet, `doc/datasheet.rst`, is what an
integrator reads before placing the IP.

## Results

Every row below comes from `signoff run signoff/texvell.toml` in the CI
run on a clean clone of commit f6b4040 with an empty HOME (2026-12-26,
from 01:26 UTC; its spec stage ended at 02:28 UTC), with the revised
conveyor as extracted in both instances and the schematic netlists of the
DAC, the bias block, the followers, the damper, the tuner's blocks and the
capacitors, every filter bench on the filter's top in manual mode. Every
row held but two. The logic's cell count stays on the pending list. The
two offset rows were not measured, because ss_cold sample 3 found no
operating point with the offset bench's gmin of 1e-11 S, so the run ended
in an error. Commit 1ad3bf4 shunts every node of that bench with 100 Gohm
instead, which found sample 3 directly, and a `signoff sim` of the offset
bench at the four corners (30 samples each, 2026-12-26 02:37 UTC) then
read the rows below. A whole CI run of 1ad3bf4 was not made in this
session. The conveyor's own configuration ended in SIGNOFF PASS. The spec
table is kept as `doc/runs/signoff.md`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| -3 dB corner at code 0 | at most 6 MHz | 3.17 MHz | ff_cold | met |
| -3 dB corner at code 15 | at least 15 MHz | 16.95 MHz | ss_hot | met |
| smallest rise between codes | at least 1 % | 2.53 % | ss_hot | met |
| coverage gap, 6 to 15 MHz | at most 25 % | 18.2 % | ff_cold | met |
| gain at 100 kHz, every code | 0 +- 0.5 dB | +0.091 dB | ss_hot | met |
| peaking, every code | at most 1 dB | 0.70 dB | ff_cold | met |
| input noise, 10 kHz to 10 MHz, code 8 | at most 200 uVrms | 95.0 uVrms | ss_hot | met |
| input noise (stretch) | at most 100 uVrms | 95.0 uVrms | ss_hot | met |
| THD, 0.5 Vpp at 1 MHz, code 8 | at most -40 dBc | -51.5 dBc | ss_cold | met |
| output offset, 3 sigma of 30 samples, each corner | +-25 mV | -9.8 to +9.6 mV (signoff sim of 02:37 UTC) | ff_cold | met; not measured in the CI run |
| supply power, code 8 | at most 3.6 mW | 3.32 mW | tt | met |
| PSRR at 100 kHz (stretch) | at least 40 dB | 53.7 dB | ff_cold | met |
| 100 MHz rejected against 1 MHz, typical | at least 20 dB | 32.8 dB | tt | met |
| 100 MHz rejected against 1 MHz | at least 20 dB | 31.4 dB | ff_cold | met |
| step overshoot, code 15 | at most 15 % | 12.8 % | ff_cold | met |
| output error after start-up | at most 25 mV | 0.81 mV | ss_hot | met |
| model against transistors, code-8 corner | at most 5 % | 3.86 % | ff_cold | met |
| overload: OUT from IN 20 us after a 20 us square burst, code 0 | at most 25 mV | 2.77 mV | ss_cold | met |
| overload: OUT's peak-to-peak over the last 5 us | at most 10 mV | 0 mV | tt | met |
| band-pass peak against the low-pass corner, codes 0, 8, 15 | 0.8 to 1.25 | 0.860 to 0.939 | ff_cold, ss_hot | met |
| band-pass peak gain, codes 0, 8, 15 | -7.5 to -4.5 dB | -7.07 to -5.70 dB | ss_hot, ff_cold | met |
| band-pass offset BPP - BPN, 3 sigma of 30 samples, each corner | +-25 mV | -13.5 to +14.1 mV (signoff sim of 02:37 UTC) | ff_cold | met; not measured in the CI run |
| tuning: f3 T_h against the target table, codes 2, 8, 14, IN at VDD/2 and +-0.1 V | +-4 % | -1.66 to +2.90 % | ss_cold | met |
| tuning: supply current more than manual mode | at most 200 uA | 130 uA | ff_cold | met |
| tuner's idle current, VDD and VDDL, AUTO low | at most 1 uA | 0.018 uA | ff_cold | met |
| tuner's blocks: the rows on tref, tune_switch, comparator, level_up, level_down and code_select | the project's own | see doc/runs/signoff.md | | all met |
| logic: error beyond the nearest code, 1512 drawn cases | at most 1 % | 0.714 % | | met |
| logic: failed searches, trials, unknown outputs after reset, mode cases | none | none | | met |
| logic: longest search | at most 200 us | 175.3 us | CLK 24 MHz | met |
| flow: standard cells of the routed logic | fewer than 500 | 1275 | | missed, pending |
| flow: worst setup and hold slack, 60 MHz, 5 % derate | at least 0 | 1.631 and 0.102 ns | slow, fast | met |
| flow: routing and antenna violations | none | none | | met |

Against the margins of review finding 20, taken on the top with the
revised conveyor: code 15 at ss_hot sits 2.7 % above its 16.5 MHz target,
the coverage gap 4.3 points under its 22.5 %, the peaking 0.10 dB under
its 0.8 dB, and the band-pass gain inside -7.2 to -4.8 dB by 0.13 and
0.90 dB. The supply power, at 3.32 mW against 3.6 mW, and the model's
agreement, at 3.86 % against 5 %, are now the rows nearest their limits.

The offsets' true spread comes from `make offset-spread`, 200 fixed-seed
samples at each corner on the extracted conveyor (`doc/runs/offset_spread.txt`,
which names its run and bench). On the revised design (`make
offset-spread` of 2026-12-26 03:03 UTC) the mean less and plus 3 sigma
lies within +-14.5 mV at every corner for both offsets (sigma 3.4 to
4.2 mV, means within 2.1 mV). Seven of the 200 ss_cold samples found no
operating point with the bench of that run and are left out there; the
bench of commit 1ad3bf4 found all seven, whose figures the record gives.
The design before the revision read +21.9 and -22.9 mV at ss_cold
(`doc/runs/offset_spread_e803f80.txt`). The
revision is described in `doc/failures.rst`, Offset on its true spread.

That CI run's texvell sign-off took 53 minutes for the filter's rows
(3151 s) while `make offset-spread` ran beside it on the same 8 cores at a
lower priority, so its times are upper bounds. The CI length stays far past
the 30 to 45 minutes that the project aims at (review finding 37).

The overload, band-pass, tuning, idle, block, logic and flow rows are the
project's own, in `signoff/texvell.toml`; the others are the locked rows
of the specification. Four of the five faults were caught in the same
run: the swapped integrating capacitors by the peaking row, the second
conveyor's IB2 copy at the IB1 copies' size by the model's agreement row,
the BPN follower on X1 by the band-pass gain row, and the logic's
nearest-choice fault by its excess row. The filter without its damper now
recovers from the overload bench's burst at every corner (1.76 to 2.77 mV),
so that fault was not caught and stands on the pending list; the damper
stays in (`doc/failures.rst`, Offset on its true spread). With the offset
rows unmeasured and that fault missed, the run ended in SIGNOFF FAIL.
None of the 124 small-signal analyses of that run (the sweep, band-pass,
noise, PSRR, tuning and model benches) started from a transient operating
point, by `scripts/approximate.awk` run on its logs as .ci/run runs it.

The offset rows are a 30-sample estimate whose 3 sigma scatters by about
13 % between draws (review finding 27), which is why the 200-sample record
above is the figure the design is judged by.

The conveyor alone (`signoff run signoff/cvcii.toml` of 2026-12-26 00:34 UTC,
on the revised conveyor): DRC clean, LVS 44 devices and 8 ports matched,
conveyor_function 4.75 % at most (ff_cold) against 10 %, area 10961 um2,
extracted wiring 565.3 fF; the layout fault is caught by LVS. The design targets that stay missed, with
their attempts, are in doc/failures.rst.

## The model

`texvell/model.py` is the model of errors and noise. It writes each
conveyor as its matrix with parasitics (R_Y and the YREF gain gamma, beta(s)
into X with R_X, C_X and C_XZ, alpha(s) from X to Z behind R_Z + s L_Z,
and C_Y and C_YREF), solves the loop's five node equations with C1, C2,
the wire loads and the 2 pF load, and predicts the response, the corner and
peaking, the input-referred noise and THD. The `model` bench of
`signoff/texvell.toml` takes every parameter at each corner from block runs
of one extracted conveyor on the real DAC and bias block at code 8. The
decks in `benches/model/` give the port admittances, the noise currents and
the DC transfer curves, and the filter's own .ac, and the bench prints the
model's corner against the transistors'. The filter's top loads X1 and X2
beyond the low-pass's capacitors: C_T, the tuner's blocks, the top's wires
and the damper. That load is no plain capacitance, since C_T follows X2
through the tuner's idle hold of some hundreds of kohm (about 10 pF at
10 kHz, 0.20 pF and 2.5 uS at 1 MHz, at ff_cold), so `texvell/blocks.py`
types out the top without its low-pass as a deck, reads the admittance
into X1 and X2 from 10 kHz to 1 GHz at each corner, and the model adds it
to those nodes. In `make model` of 2026-12-25 19:09 UTC
(`doc/runs/model.txt`) the model agrees within 1.66 % at codes 0, 8 and 15
at every corner (ff_cold, code 0); without the top's load it read up to
6.3 % off at code 0 (`make model` of 18:50 UTC, its record overwritten).
With beta and alpha cut to their DC values, the same model reads the
code-8 corner 12 to 15 % low (`scalar_corner_code08_mhz` in that record),
where the design review expected 12 to 30 %. `make model-tuning` of
2026-12-25 19:13 UTC agrees within 1.66 % at 62 of the 64 codes and
corners, and stopped at ff_cold, codes 3 and 4, where the two-pole fit of
beta or alpha missed its own 5 % bound (5.4 and 6.8 %); that record was
typed out from the run's command logs with the recipe's own loop.
Beside this CI run's transistor figures, the model's THD at code 8
reads 2.9 to 5.5 dB better and its integrated noise 3.7 to 7.1 % lower.
The model holds no band-pass follower, so their
input capacitance and noise currents on z1 and X2 are missing from it.
`make model` records the parameters and predictions at codes 0, 8 and 15
(`doc/runs/model.txt`), and `make model-tuning` the corner at every code
(`doc/runs/model_tuning.txt`).

## Layout

![The drawn conveyor](doc/cvcii_layout.png)

One conveyor is drawn, by `layout/cvcii.py` with klayout.db and the kit's
PCells, in three bands of device rows; both instances in the filter use its
extraction. It measures 113.1 x 96.9 um (10961 um2, the area figure of
`signoff run signoff/cvcii.toml` of 2026-12-26 00:34 UTC), and Magic
extracts 565.3 fF of wiring capacitance and no wire resistance (same run).
It was drawn again when the current follower went to twice its current
and width, M1 and M2 to a 0.9 um channel and the IB2 devices to four times
their first width, for the offset (doc/failures.rst, Offset on its true
spread); it was 104.4 x 65.5 um before. M1, M2, M5 and M6 sit in
isolated p-wells on their sources, each in an n-well ring with nBuLay on
VDD; M3, M4, M7 and M8 sit in n-wells on their sources. Every dummy lies
wholly on its body's net, so the actives of M7 and M8 break at their drain
ends. The mirror groups are in common centroid with dummies wholly on one
net. C1, C2, the DAC, the bias block and the followers are not drawn; their
netlists carry estimated wire loads.

DRC and LVS of the conveyor come from signoff. Two own checks run in CI
beside them and fail on a miss: `layout/rules.py` measures LU.b (substrate
ties on VSS) and the wide-metal spacing, and `layout/rings.py` requires every
ring and its nBuLay on the VDD label and every isolated p-well's tap on its
NMOS source's label. signoff's LVS cannot see the rings: Magic takes a ring
with its nBuLay for a net with no device, so a floating ring would pass it,
and `layout/rings.py` is the only check of them. Magic extracts no well
junctions either; `spice/cvcii_wells.spice`, written by `layout/cvcii.py`
from the drawn wells, carries them, and `spice/cvcii_core.spice` joins it
to the extracted conveyor.

## Automatic tuning

The tuner will set the DAC to the code whose corner lies nearest a quarter
of a reference clock. It times the filter's own first integrator rather
than a replica conveyor, whose R_Y mismatch against the filter's would be
larger than the whole error budget. This part of the design holds the
tuner's analog blocks, tuning mode, and the logic that counts and searches
with its flow to standard cells. The analog blocks sit in the filter's top
in manual mode; the tuner in closed loop is still to be built.

In tuning mode, C_T (three units of C1, 24.6 pF) joins X1. Each trial
first settles with the loop closed while a hold capacitor tracks X2, which
the loop holds at the null point V_Z where X1's net current is zero. Then
the hold opens and YREF1 moves from X2 to a tap of a short floating
ladder around a buffered copy of V_Z, V_Z + dV while SEL is high and
V_Z - dV while it is low. X1 ramps at about dV/(Ra 4 C1) until a
comparator turns it at the other tap. The up and down ramps differ by the
ramps' offset V_d (the buffer's offset, the hold's step, YREF1's bias
current through the tap), but their harmonic combination
T_h = T_up T_dn/(T_up + T_dn) does not depend on V_d while the conveyor
stays linear, and f3 T_h is nearly the same at every corner.

| Block | Job |
|---|---|
| tref | hold switch and 1 pF C_H on X2, a two-stage PMOS-input buffer, and a ladder of two 1.25 kohm rppd resistors carrying 20 uA, so dV = 25 mV |
| tune_switch | YREF1 from X2, or from VP or VN by SEL while RAMP, with break before make; C_T onto X1 while TUNE; the comparator's reference; all gated by AUTO |
| comparator | three resistor-loaded preamplifier stages on a constant-gm bias, then gain stages to 3.3 V; SEL is its output |
| level_up, level_down | 1.2 V logic to 3.3 V and back; level_up's output is low while VDDL is absent |
| code_select | D0 to D3, or the tuner's code while AUTO is high and TUNE or DONE is high, into the DAC's bits |

The bias block gives the ladder's current as a copy of IREF, not of the
DAC current, so dV is the same at every trial code. It follows the
resistor's corner, which cancels, since the comparator's threshold V_H
uses the same two taps. 25 mV keeps the weak-inversion R_Y at the low codes
near its small-signal value, where a 100 mV ramp read f3 T_h 14 % apart
over the corners (design review, finding 23), and it still clears V_d,
about 1 mV with nominal devices, many times over. The comparator watches C_T's plate rather than X1: at
each turn X1 steps by 1.5 I R_on (I the ramp current, R_on C_T's switch),
which would shorten every ramp by a corner-dependent 0.75 R_on/Ra, while
C_T's plate ramps on without a step.

At a clock four times the corner, a ramp lasts 8 f3 T_h, about 8 to 10
CLK cycles, and the logic counts 32 ramps of each direction, 250 to 310
cycles a direction. The comparator's delay (6 to 9 ns
over the corners) adds to every ramp and does not cancel. The target table
takes its value at typical, and only its spread over the corners errs.

The tuning bench, `benches/tuning.spice`, runs the filter's top with the
tuner's analog blocks and C_T, the DAC and bias block in transistors and
the extracted conveyor in both instances, with TUNE and RAMP driven at
VDDL levels as the logic drives them. It first finds the manual-mode operating point
and the code's -3 dB corner f3 from an .ac. Then, in one transient, a
trial begins in manual mode, settles for 2 us as a trial of the search
does, opens the hold and runs a partial ramp and two ramps of each
direction. It prints the ramp times,
T_h, f3 T_h and its error against the target table, and the tuner's
current. The target table, `rtl/tuner_targets.svh`, holds f3 T_h of every
code from that bench at typical with IN at VDD/2. `make targets` writes it
with its record (`doc/runs/targets.txt`), and CI makes it afresh and
compares (`make check-targets`).

In the sign-off run of the CI run of 2026-12-25 from 19:30 UTC, on the
filter's top with the trimmed capacitors and the target table made again,
f3 T_h lay within -3.64 to +3.62 % of the table at codes 2, 8 and 14,
every corner and IN at VDD/2 and 0.1 V either side, against the row's 4 %,
against -3.32 to +3.37 % in the CI run of 12:17 UTC before the top; the
error still tracks the corner rather than the code. The tuner drew 106 to
130 uA more than manual mode. In the sign-off run of 08:38 UTC the up and down ramps
differed by 1 to 6 % (V_d of 0.3 to 1.5 mV). The bench integrates with the
trapezoidal rule, steps of up to 1 ns and a truncation tolerance of 1,
where Gear and the default tolerance each stopped one case on the kit's
isolbox diodes (doc/failures.rst, Settling of the first trial).

f3 T_h rises from 0.94 at code 0 to 1.22 at code 15 at typical
(`doc/runs/targets.txt` of 2026-12-25 18:21 UTC): a least-squares fit of
T_h = c/f3 + d over the 16 codes gives d = 15.3 ns (within 5.9 ns at every
code), as a delay of about 30 ns added to every ramp would make it, the
comparator's 5 to 9 ns and the taps' settling after each turn the rest. The comparator's delay spreads by 1.5 to
2.4 ns over the corners, against the 0.6 ns of the design plan, and stays
on the pending list, since the tuning rows already hold with it.

Over mismatch, 3 sigma of f3 T_h reads 3.4 and 2.5 % at codes 2 and 14 at
typical and 3.6 and 3.2 % at ss_cold, against the 5 % that the design
plan allows (`make tuning-mismatch`, runs that ended at 2026-12-25 09:29
UTC, `doc/runs/tuning_mismatch.txt`). That run is too long for CI, and it
ran the bench before its last two changes: with Gear integration, and with
the nominal 25 mV operating-point window, which rejected three of the 60
samples at ss_cold, so those groups hold 28 and 29 samples. The bench now
takes a 100 mV window in a mismatch run, as every mismatch bench does.

### The tuner's logic

`rtl/tuner.sv` is the search, synthesisable SystemVerilog for the kit's
1.2 V standard cells. A rising RST_N, or AUTO rising after reset, with AUTO
high starts a search. TUNE stays high for the whole search. Each trial puts
its code on CODE, holds RAMP low for 128 cycles while the loop settles
(2.1 us at 60 MHz, 5.3 us at 24 MHz), then raises RAMP, discards two ramps
and counts SEL high and SEL low apart over 32 ramps of each direction. A
binary search from code 8 finds the largest code c whose corner lies below
CLK/4, stopping a trial early once both counts pass a bound that shows it
alone, and then
two whole trials at c and c + 1 pick the nearer in ratio. DONE rises with
the code held. A count that saturates (a ramp that does not turn) ends the
search with ERR, and AUTO low ends or clears a search at once, so the
code selector takes D0 to D3 in both cases.

The logic works in h = 256 H/32, where H = U D/(U + D) is the harmonic
count of the up and down counts; the target table gives h at the corner
for every code. It forms h by shift and subtract, q = 4096 D/(U + D), and
then by shift and add, U q, on one adder, and compares it with the table.
The nearest choice keeps c + 1 when h(c) h(c + 1) exceeds the product of
their targets, as h(c + 1) against the limit f3_th(c) f3_th(c + 1)/h(c),
which the same adder makes while the upper trial settles. The ramp count,
the count width and the settling time are parameters; the product keeps 32
ramps, and the closed-loop bench will run 8.

SEL is sampled on both clock edges, so the counts are in half cycles. With
whole cycles, the split between up and down ramps errs by up to a cycle a
ramp, and when a ramp pair lasts a whole number of cycles that error
repeats over every ramp instead of averaging out. It then enters H in
first order with the ramps' offset, not in second order as the design plan
takes it (doc/failures.rst, Counting in whole cycles).

Its Icarus bench, `tests/logic/`, runs the RTL against a model of the
ramps built on each code's corner and ramp times at typical
(`tests/cases/logic/ramps_tt.svh`, written with the target table). Each of
500 cases at CLK 24, 40 and 60 MHz draws a corner (every code's corner
scaled by 0.72 to 1.4 with a 2.5 % spread between codes, the ramps
divided alike), an offset V_d of up to a quarter of dV and the clock's
phase, and four more put the target just beyond code 0's or code 15's
corner. A second bench holds every register unknown through reset and runs
the mode cases: AUTO or RST_N low at six points of a search, a clock that
stops at three, and SEL stuck at five. `make logic` (record of 2026-12-25
12:08 UTC, `doc/runs/logic.txt`) chose a code other than the nearest in 11
of 1512 cases, the worst 0.405 % farther in ratio than the nearest, against
the row's 1 %. The longest search took 177.9 us at 24 MHz against 200, no
search ended in ERR or without DONE, no output was unknown after reset, and
every mode case ended as it should. The same bench runs as the command bench
`logic` of the sign-off, and its planted fault
(`tests/faults/nearest_choice.patch`) turns the final choice round.

### The logic's flow

`flow/run.sh` runs the stock OpenROAD flow scripts for the ihp-sg13g2
platform on `rtl/tuner.sv` (`flow/config.mk`, `flow/tuner.sdc`): CLK at
60 MHz with a 5 % derate, the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty in one run, and the measures that `signoff help closing`
lists for this kit (clock-tree clusters of 8, the tracks' pitches, fill
without decap). AUTO, SEL and RST_N have no timing relation to CLK; each is
bounded by 2 ns to the registers in place of setup and recovery checks.
It prints the cell count (fill left out), the cell area, the worst setup
and hold slack over both corners, and the violations left by detailed
routing and the antenna check. `make flow` runs it into `build/flow`, which
is not committed, and records the figures in `doc/runs/flow.txt`; it also
runs as the command bench `flow` of the sign-off, in about four minutes.

In `make flow` of 2026-12-25 12:16 UTC (`doc/runs/flow.txt`) the routed logic has
1252 cells and 102 flip-flops in 15,152 um² of cells, setup slack 1.63 ns,
hold slack 0.12 ns and no routing or antenna violation. The cell count
misses the design plan's 500: the exact nearest choice needs a divide as
well as the products, and the row stays on the pending list after three
recorded versions (doc/failures.rst, Size of the tuner's logic). The stock
power grid's ring makes the block's die 197 um square; the macro will draw
its own.

## Use

| Pin | Use |
|---|---|
| VDD, VSS | 3.0 to 3.6 V supply |
| IN | signal around VDD/2, 0.5 Vpp full scale |
| OUT | drives 2 pF, DC level equal to the input's |
| BPP, BPN | band-pass output BPP - BPN, each pin drives 2 pF, both at the input's DC level |
| IREF | 10 uA sourced into the pin |
| D0 to D3 | static tuning code at VDD or VSS levels, mid code is 8 |
| AUTO | low for manual mode, the DAC on D0 to D3 (3.3 V levels); the tuner in closed loop is not built yet |
| VDDL | the logic's 1.2 V supply (1.08 to 1.32 V) |
| CODE0 to CODE3, TUNE, RAMP, DONE | from the tuner's logic at VDDL levels; tie low in manual mode, as the benches do |
| SEL | to the tuner's logic at VDDL levels, the comparator's output; low in manual mode |

These are the ports of `spice/texvell.spice`. PD, CLK, RST_N and ERR
come with the tuner's logic in closed loop and power-down, which are not
built yet.

## Starting a simulation

Two integrators in a loop leave X1 and X2 defined only by the loop, so a DC
search has to find them, and it can land in three kinds of state. Most often
it finds the live one. It can also fail and fall back to a transient
operating point, or land dead with a follower cut off and OUT far from IN.
And it can converge, without any fallback, to a false state that no chip
holds: a solution of the kit's junction models in which the isolated
p-well junctions carry amperes, with every node inside the rails and OUT
sometimes within a few mV of IN. The kit's isolbox puts a 9.7 V breakdown
with a 2 to 3 mV slope on the p-well to n-well junction, and Newton can
stop there (doc/failures.rst, False operating points).

A false state is easy to see once you look for it. Check the supply current
of the top-level .op: a live filter draws under 2 mA at every code at the
four corners, and a false state draws amperes or a negative current (every
code of the sweep bench passed that check at the four corners in the CI run
of commit f6b4040). At typical and code 8 it draws about 1.0 mA (the power
row's 3.319 mW in the same run, with the extracted conveyor). Check X1 and X2 against IN as well: in a live state both
sit within a few mV of IN's DC. `make op-check` runs a plain .op with no
nodeset at every code, at the four corners and eight crossings, with the
bits driven directly and through 10 kohm, and judges each case by that
criterion (`doc/runs/op_check.txt`). The 384 cases of that record ran on
the low-pass alone, without the damper and the tuner's blocks, and on the
conveyor before its revision. Its bench now holds the damper, and
`make op-check` and `make op-kick` were not run again since. 371 of the 384
cases pass in `make op-check` of 2026-12-25 04:32 UTC. Three converge
without any fallback to false states (ff_cold and ff_slow_passives_cold at
code 8 through 10 kohm, with -7.5 A at VDD, and fs_hot at code 10 driven
directly), three reach the live state only through the transient fallback,
and in seven neither Newton, stepping nor the transient search converges.
With `.option reltol=1e-4` all 384 find the live state by a plain .op (make
op-check with OP_OPTIONS=reltol=1e-4 of 2026-12-25 04:56 UTC,
`doc/runs/op_check_reltol.txt`).

On the filter's top, `spice/texvell.spice`, a plain .op with
`.option reltol=1e-4` fails to converge at typical and code 8: Newton, gmin
stepping, source stepping and the transient search all fail (the power
bench at tt in manual mode with the schematic netlists, IREF 10 uA, a 50
ohm source, 2 pF loads and the bits through 10 kohm, without the fixture's
nodeset and shunt, run by `signoff sim` on 2026-12-26 11:43 UTC and not
kept). The fixture gives the cause: with the tuner's blocks idle, Newton
met a singular matrix at tref's compensation node. Every bench deck
therefore does this, through `benches/fixture.spice`, and your own top
level should do the same:

1. `.option rshunt=1e12`, 1 Tohm from every node to ground, which lets
   gmin stepping find the state.
2. A nodeset of VDD/2 on the filter's loop nets, `v(xf.x1)`, `v(xf.x2)`,
   `v(xf.xlp.z1)` and `v(out)`, where `xf` is the texvell instance and
   `xlp` its low-pass.
3. A check of the state: X1, Z1, X2 and OUT within 25 mV of IN (100 mV in
   the offset bench, where each mismatch sample moves them by its offsets)
   and the supply current between 0 and 2 mA.
4. Where the state is not live, a search again from a 100 us power-up
   transient (`optran 0 0 0 100n 100u 0` in ngspice). A deck whose state
   is still not live prints no figure, so its row fails.

In your own top level, a power-up transient also serves: ramp VDD from 0 V
with every node at ground (`uic` in ngspice) and take the state 20 us
after the ramp. That uses no net inside the IP. `make startup-cases` of
2026-12-25 18:34 UTC (`doc/runs/startup_cases.txt`) reaches the live
state that way in all 36 of its cases (codes 0, 8 and 15, a 1 us and a
100 us ramp and IREF 10 us late, at all four corners, on the filter's
top), within 5.1 mV of the input 20 us after the supply or IREF.

An .ac or .noise is exact only from a DC operating point: after a
transient one, ngspice keeps its last time step h in the small-signal
matrix, which loads every capacitance by about C/h (doc/failures.rst,
Small-signal runs after a transient search). `scripts/approximate.awk`
lists the benches' analyses that started from a transient operating
point; none did in the sign-off run or in `make crossings` of 2026-12-25.

## Commands

```
make run      # the code sweep at typical, printing each code's corner
make layout   # draws the conveyor into build/gds/cvcii.gds and writes spice/cvcii_wells.spice
make test     # the pytest tests, then signoff run on each configuration in signoff/
make model    # the model against the filter at codes 0, 8 and 15, recorded in doc/runs
make follower # the band-pass follower alone at codes 0, 8 and 15 and every corner
make op-check # a plain .op at every code, corner and crossing, bits direct and through 10 kohm
make startup-cases   # start-up from a dead chip at codes 0, 8 and 15, every corner, recorded in doc/runs
make overload-cases  # overload recovery at codes 0, 1, 2, 8 and 15, every corner, recorded in doc/runs
make damping  # describing functions of the loop's two current paths at code 0, every corner
make idle-crossing   # the tuner's idle current at ff, 85 C, VDD 3.6 V, VDDL 1.08 V
make targets  # the tuner's target table from the tuning bench at typical, with its record
make check-targets  # the same, compared with the committed table, as CI runs it
make tuning-mismatch  # f3 T_h over 30 fixed-seed samples at codes 2 and 14, typical and ss_cold
make datasheet  # the datasheet's plots and tables, from the model runs and a sign-off run
make logic    # the tuner logic's Icarus benches against the ramp model, recorded in doc/runs
make flow     # the tuner logic through OpenROAD into build/flow, its figures recorded in doc/runs
```

`make test` runs the pytest tests and then `signoff run` on
`signoff/cvcii.toml` (the drawn conveyor: DRC, LVS, extraction, its
conveyor_function row and the layout fault) and `signoff/texvell.toml` (the
filter's rows with the extracted conveyor in both instances). The block
runs `make headroom`, `make conveyor`, `make dac-check`, `make follower`, `make op-check`,
`make op-kick`, `make startup-cases`, `make overload-cases`, `make damping`,
`make idle-crossing`, `make crossings`, `make model` and `make model-tuning`
go through `signoff sim` and record their figures under
`doc/runs`. `make datasheet` reads `make model`, `make model-tuning` and
the last `signoff run signoff/texvell.toml` in `build/signoff`, and writes
the plots and tables under `doc/datasheet`, with `runs.txt` naming the runs.

The project needs ngspice (45), KLayout with its Python module, the IHP
SG13G2 kit under `$PDK_ROOT`, Icarus Verilog (13), Yosys with read_slang,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy and pytest (and
matplotlib for `make datasheet`, which installs it from PyPI), and
`signoff`, the sign-off tool installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means
that every failure is still on the pending list, `signoff/pending`, which
CI prints.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: cvcii (what Magic extracts of the drawn conveyor), cvcii_wells (generated by layout/cvcii.py), cvcii_core (the conveyor with its wells), tuning_dac (generated by scripts/gen_tuning_dac.py), bias_distribution, follower (the band-pass buffer), damper, lowpass (the loop with its DAC, bias block, followers and damper), the tuner's tref, tune_switch, comparator, level_up, level_down and code_select, tuner_analog (those blocks together), texvell (the filter's top: lowpass, C_T and tuner_analog), and probe (the probe cell) |
| rtl/ | tuner.sv, the tuner's logic; tuner_targets.svh, its target table (generated by scripts/gen_targets.py) |
| flow/ | run.sh, the logic's OpenROAD flow, with its design configuration, constraints and step scripts |
| layout/ | cvcii.py, which draws the conveyor; probe.py; rules.py and rings.py, the own layout checks; picture.py, which draws doc/cvcii_layout.png |
| sims/ | configurations for block runs and crossings, kept outside signoff/ so that CI does not run them |
| benches/ | one ngspice deck per row, the shared fixture, block decks under blocks/, and the model's block decks under model/ |
| texvell/ | measure.py, which turns ngspice output into figures; model.py, the model of errors and noise; blocks.py, which runs the model's block decks on signoff's header and cells; logic.py, which runs the logic's Icarus benches |
| scripts/ | gen_tuning_dac.py, gen_targets.py, approximate.awk, tuning_spread.py (the spread of make tuning-mismatch), and datasheet_plots.py, which draws the datasheet's plots |
| tests/ | pytest tests, their inputs in cases/ (cases/logic/ramps_tt.svh generated by scripts/gen_targets.py), planted faults in faults/, the logic's Icarus benches in logic/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots and tables under datasheet/, design review, design failures and run records |
