* Texvell operating point from a plain .op at one code, with no nodeset
.include ../../spice/lowpass.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice

* Tuning code, bits from the supply or ground through 10 kohm
.param code=8
.csparam code={code}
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

* Supply, reference, input and load
VDD vdd 0 {vdd}
IREF vdd iref 10u
VS src 0 {vdd/2}
RS src in 50
XF in out iref d0 d1 d2 d3 vdd 0 lowpass
CL out 0 2p

.control
set num_threads=1
op
echo code = $&code
let in_v = v(in)
let out_v = v(out)
let x1_v = v(xf.x1)
let x2_v = v(xf.x2)
let error_mv = 1000*abs(out_v - in_v)
echo in_v = $&in_v
echo out_v = $&out_v
echo x1_v = $&x1_v
echo x2_v = $&x2_v
echo error_mv = $&error_mv

* Only OUT against IN here; how the .op converged is read from the log
let settled = error_mv <= 25
echo settled = $&settled
.endc
.end
