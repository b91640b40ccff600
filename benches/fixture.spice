* Texvell bench fixture: reference current, tuning bits, the filter and its load

.include bits.spice

* Reference current
IREF vdd iref 10u

* Filter and load
* Manual mode: YREF1 on X2, the tuner's ladder copy off
XF in out bpp bpn iref d0 d1 d2 d3 0 0 x1 x2 x2 vdd 0 lowpass
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p

* Operating point
* A plain .op can fail, land dead or land on a false state of the junction
* models (see the design failures), so the search starts from the loop nets
* of lowpass at half the supply. These are nets of the filter's own netlist,
* none inside the conveyor, so an extracted or faulted conveyor leaves them
* in place. Each deck searches again from a power-up transient when its
* state is not live.
.nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(xf.z1)={vdd/2} v(out)={vdd/2}
