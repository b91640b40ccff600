* Texvell sweep: -3 dB corner, gain and peaking at every code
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
set wr_singlescale
set wr_vecnames
set numdgt=12
save out in
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  * ngspice's default search, each code afresh
  optran 1 1 1 100n 10u 0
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
    echo code $code: operating point rejected, the output sits $&settle V from the input
  else
    * Markers for scripts/approximate.awk, whose header says why
    echo code $code: small-signal analysis begins
    ac dec 40 10k 1g
    echo code $code: small-signal analysis ends
    let c = $code
    if c < 10
      wrdata sweep_code0{$code}.txt vdb(out)
    else
      wrdata sweep_code{$code}.txt vdb(out)
    end
  end
  destroy all
end
.endc
.end
