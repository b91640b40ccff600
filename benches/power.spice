* Texvell power: supply power at code 8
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

VDD vdd 0 {vdd}
VS src 0 dc {vdd/2}
RS src in 50

.option method=gear reltol=1e-4
.control
set num_threads=1
* A live state has X1, Z1, X2 and OUT within 25 mV of IN and draws a
* supply current that a chip can. A plain .op can land on a false state of
* the junction models, or a dead one: search again from a 100 us power-up
* transient, which the analysis below then starts from as well.
set window = 0.025
foreach search 1 2
  if $search = 2
    optran 0 0 0 100n 100u 0
  end
  op
  let live = (abs(v(xf.x1) - v(in)) le $window) and (abs(v(xf.xlp.z1) - v(in)) le $window) and (abs(v(xf.x2) - v(in)) le $window) and (abs(v(out) - v(in)) le $window) and (-i(vdd) gt 0) and (-i(vdd) le 2e-3)
  if live
    break
  end
end
if live = 0
  let x1_v = v(xf.x1)
  let z1_v = v(xf.xlp.z1)
  let x2_v = v(xf.x2)
  let supply_ma = -1000*i(vdd)
  echo operating point rejected: IN $&in V, OUT $&out V, X1 $&x1_v V, Z1 $&z1_v V, X2 $&x2_v V, supply $&supply_ma mA
else
  save vdd vdd#branch
  tran 2n 2u 0 2n
  meas tran idd avg vdd#branch from=1.5u to=2u
  meas tran vsupply avg v(vdd) from=1.5u to=2u
  let supply_mw = -idd*vsupply*1000
  print supply_mw
end
.endc
.end
