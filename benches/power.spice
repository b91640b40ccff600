* Texvell power: supply power at code 8
.include ../spice/lowpass.spice
.include ../spice/cvcii_core.spice
.include ../spice/cvcii.spice
.include ../spice/cvcii_wells.spice
.include ../spice/tuning_dac.spice
.include ../spice/bias_distribution.spice
.include fixture.spice

VDD vdd 0 {vdd}
VS src 0 dc {vdd/2}
RS src in 50

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let settle = abs(v(out) - v(in))
* A dead or unsettled state: search again from a 100 us power-up
* transient, which the analysis below then starts from as well
if settle > 0.025
  optran 0 0 0 100n 100u 0
  op
  let settle = abs(v(out) - v(in))
end
if settle > 0.1
  echo operating point rejected: the output sits $&settle V from the input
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
