* Model block: the filter's magnitude response at one code, for the model's agreement
.include ../../spice/lowpass.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../fixture.spice

VDD vdd 0 {vdd}
VS src 0 dc {vdd/2} ac 1
RS src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* Operating point as the sweep finds it
op
let settle = abs(v(out) - v(in))
if settle > 0.025
  optran 0 0 0 100n 100u 0
  op
  let settle = abs(v(out) - v(in))
end
if settle > 0.1
  echo operating point rejected: the output sits $&settle V from the input
else
  * Markers for scripts/approximate.awk, whose header says why
  echo small-signal analysis begins
  ac dec 40 10k 1g
  echo small-signal analysis ends
  wrdata filter_ac.txt vdb(out)
end
.endc
.end
