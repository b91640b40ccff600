* Texvell psrr: supply to output at 100 kHz, code 8
.include ../spice/lowpass.spice
.include ../spice/cvcii_core.spice
.include ../spice/cvcii.spice
.include ../spice/cvcii_wells.spice
.include ../spice/tuning_dac.spice
.include ../spice/bias_distribution.spice
.include fixture.spice

VDD vdd 0 dc {vdd} ac 0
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
  save out
  * Markers for scripts/approximate.awk, whose header says why
  echo small-signal analysis begins
  ac dec 10 10k 1meg
  meas ac signal_db find vdb(out) at=100k
  set signal = "$&signal_db"
  alter VS ac = 0
  alter VDD ac = 1
  ac dec 10 10k 1meg
  meas ac supply_db find vdb(out) at=100k
  echo small-signal analysis ends
  let psrr_db = $signal - supply_db
  print psrr_db
end
.endc
.end
