* Texvell start-up cases: supply ramp and late reference, output against input at the end
.include ../../spice/lowpass.spice
.include ../../spice/damper.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice
.include ../../spice/tref.spice
.include ../../spice/tune_switch.spice
.include ../../spice/comparator.spice
.include ../../spice/level_up.spice
.include ../../spice/level_down.spice
.include ../../spice/code_select.spice
.include ../../spice/tuner_analog.spice
.include ../../spice/texvell.spice

* Tuning code, supply ramp and the reference's delay after the ramp
.param code=8 ramp=1u delay=0
.csparam code={code}
.csparam ramp={ramp}
.csparam delay={delay}
.csparam judged={ramp + delay + 20u}
.csparam stop={ramp + delay + 20.2u}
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

* Supply and reference
* With no delay IREF is there from the start, as in the startup row;
* otherwise it rises over 100 ns once the delay has passed.
.param iref_start={delay > 0 ? 0 : 10u}
VDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 {iref_start} {ramp + delay} {iref_start} {ramp + delay + 100n} 10u)

* Input at half the supply, filter and load
ES src 0 vdd 0 0.5
RS src in 50
* Manual mode, VDDL there from the start
VDDL vddl 0 {vddl}
XF in out bpp bpn iref d0 d1 d2 d3 0 0 0 0 0 0 0 0 sel vddl vdd 0 texvell
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p

* Start from a dead chip, every node at ground
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save out in
tran 10n $&stop 0 50n uic
meas tran vout find v(out) at=$&judged
meas tran vin find v(in) at=$&judged
let error_mv = abs(vout - vin)*1000
echo code = $&code
echo error_mv = $&error_mv
.endc
.end
