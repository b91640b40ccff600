* Texvell startup: output against input 20 us after a 1 us supply ramp, code 8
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
.include fixture.spice

VDD vdd 0 pwl(0 0 1u {vdd})
ES src 0 vdd 0 0.5
RS src in 50

* Start from a dead chip, every node at ground
.option method=gear reltol=1e-4
.control
set num_threads=1
save out in
tran 5n 21u 0 5n uic
meas tran vout find v(out) at=21u
meas tran vin find v(in) at=21u
let error_mv = abs(vout - vin)*1000
print error_mv
.endc
.end
