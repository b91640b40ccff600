* Texvell step: 100 mV input step at code 15
.include ../spice/lowpass.spice
.include ../spice/cvcii_core.spice
.include ../spice/cvcii.spice
.include ../spice/cvcii_wells.spice
.include ../spice/tuning_dac.spice
.include ../spice/bias_distribution.spice
.include fixture.spice

.param code=15
VDD vdd 0 {vdd}
VS src 0 pulse({vdd/2} {vdd/2+0.1} 1u 1n 1n 10u 20u)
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
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  save out
  tran 0.2n 3u 0 0.2n
  wrdata step.txt v(out)
end
.endc
.end
