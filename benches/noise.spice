* Texvell noise: input-referred noise at code 8
.include ../spice/lowpass.spice
.include ../spice/cvcii_core.spice
.include ../spice/cvcii.spice
.include ../spice/cvcii_wells.spice
.include ../spice/tuning_dac.spice
.include ../spice/bias_distribution.spice
.include fixture.spice

VDD vdd 0 {vdd}
VS src 0 dc {vdd/2} ac 1
RS src in 50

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
  * Markers for scripts/approximate.awk, whose header says why
  echo small-signal analysis begins
  noise v(out) VS dec 40 10k 10meg
  echo small-signal analysis ends
  setplot noise1
  wrdata noise.txt inoise_spectrum
end
.endc
.end
