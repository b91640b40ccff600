* Texvell bench fixture: reference current, tuning bits, the filter and its load

* Tuning code
* The bits follow the supply through 10 kohm, as a pad driver would.
.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
EB0 d0s 0 vdd 0 {bit0}
EB1 d1s 0 vdd 0 {bit1}
EB2 d2s 0 vdd 0 {bit2}
EB3 d3s 0 vdd 0 {bit3}
RB0 d0s d0 10k
RB1 d1s d1 10k
RB2 d2s d2 10k
RB3 d3s d3 10k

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
