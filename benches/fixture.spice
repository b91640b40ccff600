* Texvell bench fixture: reference current, tuning bits, the filter and its load

.include bits.spice

* Reference current
IREF vdd iref 10u

* Filter and load
* Manual mode: AUTO low and the logic's pins low, so YREF1 sits on X2
* through its switch and the tuner draws nothing
VDDL vddl 0 {vddl}
XF in out bpp bpn iref d0 d1 d2 d3 0 0 0 0 0 0 0 0 sel vddl vdd 0 texvell
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p

* Operating point
* A plain .op can fail, land dead or land on a false state of the junction
* models (see the design failures), so the search starts from the loop nets
* of the filter at half the supply. These are nets of the filter's own netlist,
* none inside the conveyor, so an extracted or faulted conveyor leaves them
* in place. Each deck searches again from a power-up transient when its
* state is not live. With the tuner's blocks idle, Newton met a singular
* matrix at tref's compensation node and fell back to a transient search at
* every code; 1 Tohm on every node lets gmin stepping find the state.
.option rshunt=1e12
.nodeset v(xf.x1)={vdd/2} v(xf.x2)={vdd/2} v(xf.xlp.z1)={vdd/2} v(out)={vdd/2}
