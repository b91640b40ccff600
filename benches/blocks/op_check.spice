* Texvell operating point from a plain .op at one code, with no nodeset
.include ../../spice/lowpass.spice
.include ../../spice/damper.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice

* Tuning code, bits from the supply or ground through bitres
* bitres=0 drives the bits straight, through 1 mohm.
.param code=8 bitres=10k
.csparam code={code}
.csparam bitres={bitres}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param rbit={max(bitres, 1m)}
EB0 d0s 0 vdd 0 {bit0}
EB1 d1s 0 vdd 0 {bit1}
EB2 d2s 0 vdd 0 {bit2}
EB3 d3s 0 vdd 0 {bit3}
RB0 d0s d0 {rbit}
RB1 d1s d1 {rbit}
RB2 d2s d2 {rbit}
RB3 d3s d3 {rbit}

* Supply, reference, input and loads
VDD vdd 0 {vdd}
IREF vdd iref 10u
VS src 0 {vdd/2}
RS src in 50
XF in out bpp bpn iref d0 d1 d2 d3 0 0 x1 x2 x2 vdd 0 lowpass
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p

.control
set num_threads=1
op
echo code = $&code
echo bitres = $&bitres
let in_v = v(in)
let out_v = v(out)
let x1_v = v(x1)
let z1_v = v(xf.z1)
let x2_v = v(x2)
let supply_ma = -1000*i(vdd)
let error_mv = 1000*abs(out_v - in_v)
echo in_v = $&in_v
echo out_v = $&out_v
echo x1_v = $&x1_v
echo z1_v = $&z1_v
echo x2_v = $&x2_v
echo supply_ma = $&supply_ma
echo error_mv = $&error_mv

* Live state
* X1, Z1, X2 and OUT hold IN's DC, and the supply current lies between zero
* and 2 mA, above the 1.21 mA of code 15 at ff with slow passives, 3.6 V
* and -20 C (make op-check of 2026-12-25 04:32 UTC). A plain .op also
* converges to states of the kit's junction models that no chip holds, with
* amperes flowing into VDD and OUT sometimes within mV of IN.
compose loop_v values $&x1_v $&z1_v $&x2_v $&out_v
let worst_mv = 1000*vecmax(abs(loop_v - in_v))
echo worst_mv = $&worst_mv
let settled = (worst_mv le 25) and (supply_ma gt 0) and (supply_ma le 2)
echo settled = $&settled
.endc
.end
