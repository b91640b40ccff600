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
