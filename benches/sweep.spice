* Texvell sweep: -3 dB corner, gain and peaking at every code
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
VS src 0 dc {vdd/2} ac 1
RS src in 50

* With the default tolerance, the DC search and its transient fallback failed at
* ff_cold, codes 0 and 1, on the extracted conveyor
.option reltol=1e-4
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
  * A live state has X1, Z1, X2 and OUT within 25 mV of IN and draws a
  * supply current that a chip can. A plain .op can land on a false state of
  * the junction models, or a dead one: search again from a 100 us power-up
  * transient, which the analysis below then starts from as well.
  foreach search 1 2
    if $search = 2
      optran 0 0 0 100n 100u 0
    end
    op
    let live = (abs(v(xf.x1) - v(in)) le 0.025) and (abs(v(xf.xlp.z1) - v(in)) le 0.025) and (abs(v(xf.x2) - v(in)) le 0.025) and (abs(v(out) - v(in)) le 0.025) and (-i(vdd) gt 0) and (-i(vdd) le 2e-3)
    if live
      break
    end
  end
  if live = 0
    let x1_v = v(xf.x1)
    let z1_v = v(xf.xlp.z1)
    let x2_v = v(xf.x2)
    let supply_ma = -1000*i(vdd)
    echo code $code: operating point rejected: IN $&in V, OUT $&out V, X1 $&x1_v V, Z1 $&z1_v V, X2 $&x2_v V, supply $&supply_ma mA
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
