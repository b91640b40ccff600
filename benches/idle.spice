* Texvell tuner idle: supply current of the tuner's analog blocks and shifters in manual mode
.include ../spice/tref.spice
.include ../spice/tune_switch.spice
.include ../spice/comparator.spice
.include ../spice/level_up.spice
.include ../spice/level_down.spice
.include ../spice/code_select.spice
.include ../spice/tuner_analog.spice

.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.csparam bit0={bit0}
.csparam bit1={bit1}
.csparam bit2={bit2}
.csparam bit3={bit3}
.csparam supply={vdd}

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* The filter's nets as manual mode holds them, the bits from the pins
* X2 and X1 sit at half the supply, YREF1 hangs on X2 through its switch
* and C_T's plate follows X2 through the idle hold.
VX1 x1 0 {vdd/2}
VX2 x2 0 {vdd/2}
XCT1 ct 0 cap_cmim w=74u l=74u
XCT2 ct 0 cap_cmim w=74u l=74u
XCT3 ct 0 cap_cmim w=74u l=74u
EB0 d0 0 vdd 0 {bit0}
EB1 d1 0 vdd 0 {bit1}
EB2 d2 0 vdd 0 {bit2}
EB3 d3 0 vdd 0 {bit3}

* AUTO low, the logic's pins low, SEL into the logic's synchroniser
XT x1 x2 yref1 ct ibt tuning d0 d1 d2 d3 b0 b1 b2 b3 0 0 0 0 0 0 0 0 sel vddl vdd 0 tuner_analog
CSEL sel 0 10f
CB0 b0 0 30f
CB1 b1 0 30f
CB2 b2 0 30f
CB3 b3 0 30f

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save vdd#branch vddl#branch b0 b1 b2 b3 yref1
* C_T's plate settles through megaohms, so it starts at X2
tran 10n 20u 0 10n
meas tran idd avg vdd#branch from=15u to=20u
meas tran iddl avg vddl#branch from=15u to=20u
let vdd_na = -1e9*idd
let vddl_na = -1e9*iddl
let tuner_idle_ua = (vdd_na + vddl_na)/1000
echo vdd_na = $&vdd_na
echo vddl_na = $&vddl_na
echo tuner_idle_ua = $&tuner_idle_ua
* Manual mode leaves the pins' code on the DAC and YREF1 on X2
meas tran b0_v find v(b0) at=20u
meas tran b1_v find v(b1) at=20u
meas tran b2_v find v(b2) at=20u
meas tran b3_v find v(b3) at=20u
meas tran yref1_v find v(yref1) at=20u
let wrong_bits = (abs(b0_v - bit0*supply) gt 0.1*supply) + (abs(b1_v - bit1*supply) gt 0.1*supply) + (abs(b2_v - bit2*supply) gt 0.1*supply) + (abs(b3_v - bit3*supply) gt 0.1*supply)
let yref1_error_mv = 1000*abs(yref1_v - supply/2)
echo wrong_bits = $&wrong_bits
echo yref1_error_mv = $&yref1_error_mv
.endc
.end
