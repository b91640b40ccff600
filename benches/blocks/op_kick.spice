* Texvell kick: transient from the plain operating point, IN stepped by 10 mV for 20 ns
.include ../../spice/lowpass.spice
.include ../../spice/damper.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice

* Tuning code, bits from the supply or ground through rbit
.param code=8 rbit=10k
.csparam code={code}
.csparam rbit={rbit}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
EB0 d0s 0 vdd 0 {bit0}
EB1 d1s 0 vdd 0 {bit1}
EB2 d2s 0 vdd 0 {bit2}
EB3 d3s 0 vdd 0 {bit3}
RB0 d0s d0 {rbit}
RB1 d1s d1 {rbit}
RB2 d2s d2 {rbit}
RB3 d3s d3 {rbit}

* Supply, reference, kicked input and load
VDD vdd 0 {vdd}
IREF vdd iref 10u
VS src 0 pulse({vdd/2} {vdd/2 + 10m} 10n 1n 1n 20n 1)
RS src in 50
XF in out bpp bpn iref d0 d1 d2 d3 0 0 x1 x2 x2 vdd 0 lowpass
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save in out x1 x2

* No uic, so the transient starts from the plain .op
tran 1n 5u 0 2n
echo code = $&code
let start_out_v = v(out)[0]
let start_x1_v = v(x1)[0]
let start_x2_v = v(x2)[0]
let start_error_mv = 1000*abs(v(out)[0] - v(in)[0])
echo start_out_v = $&start_out_v
echo start_x1_v = $&start_x1_v
echo start_x2_v = $&start_x2_v
echo start_error_mv = $&start_error_mv

* Judged 5 us after the start; IN is back by 32 ns
let kick_mv = 1000*(vecmax(v(in)) - v(in)[0])
echo kick_mv = $&kick_mv
let end_error_mv = 1000*abs(v(out)[length(time) - 1] - v(in)[length(time) - 1])
echo end_error_mv = $&end_error_mv
let recovered = end_error_mv <= 25
echo recovered = $&recovered
.endc
.end
