* Texvell overload: output against input after an overload at the input, code 0
.include ../spice/lowpass.spice
.include ../spice/damper.spice
.include ../spice/cvcii_core.spice
.include ../spice/cvcii.spice
.include ../spice/cvcii_wells.spice
.include ../spice/tuning_dac.spice
.include ../spice/bias_distribution.spice
.include ../spice/follower.spice
.include ../spice/tref.spice
.include ../spice/tune_switch.spice
.include ../spice/comparator.spice
.include ../spice/level_up.spice
.include ../spice/level_down.spice
.include ../spice/code_select.spice
.include ../spice/tuner_analog.spice
.include ../spice/texvell.spice

* Overload
* kind 1 is a square between VSS and VDD, each level held for level; kind 2
* a sine from VSS to VDD at freq; kind 0 no overload, for a late reference
* alone. The square's 0.5 us levels and the sine's 2 MHz put the input's
* energy near the corner at code 0, where the loop rings longest, and the
* 20 us burst is twice the length of the failing case in the design review.
* The burst starts once the filter has started and the reference is there,
* and it ends on a full level, stepping back to VDD/2 in 10 ns. OUT is read
* 20 us after the burst, and its peak-to-peak over the last 5 us of the run.
* The bits come from the shared fixture, whose code 8 the line after it
* overrides, as ngspice takes a parameter's last value.
.include bits.spice
.param code=0 kind=1 delay=0 level=0.5u freq=2meg length=20u edge=10n
.param ramp=1u start={ramp + delay + 5u} span={kind == 0 ? 0 : length}
.csparam code={code}
.csparam judged={start + span + 20u}
.csparam stop={start + span + 25u}

* Supply and reference
* The supply rises in 1 us. With no delay IREF is there from the start;
* otherwise it rises over 100 ns once the delay has passed.
.param iref_start={delay > 0 ? 0 : 10u}
VDD vdd 0 pwl(0 0 {ramp} {vdd})
IREF vdd iref pwl(0 {iref_start} {ramp + delay} {iref_start} {ramp + delay + 100n} 10u)

* Input through 50 ohm, VDD/2 outside the burst
.param square={kind == 1 ? 1 : 0} sine={kind == 2 ? 1 : 0}
VWIN window 0 pulse(0 1 {start} {edge} {edge} {length - edge} 1)
VSQ swing_square 0 pulse({-0.5} {0.5} {start} {edge} {edge} {level - edge} {2*level})
VSIN swing_sine 0 sin(0 0.5 {freq} {start})
BS src 0 v = v(vdd)*(0.5 + v(window)*({square}*v(swing_square) + {sine}*v(swing_sine)))
RS src in 50

* Filter in manual mode and its loads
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
tran 10n $&stop 0 20n uic
meas tran vout find v(out) at=$&judged
meas tran vin find v(in) at=$&judged
meas tran out_max max v(out) from=$&judged to=$&stop
meas tran out_min min v(out) from=$&judged to=$&stop
let distance_mv = abs(vout - vin)*1000
let pp_mv = (out_max - out_min)*1000
echo code = $&code
echo distance_mv = $&distance_mv
echo pp_mv = $&pp_mv
.endc
.end
