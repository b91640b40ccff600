* Texvell offset: settled output against input, and BPP against BPN, at code 8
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

* A shunt of 100 Gohm from every node (15 pA at X1 and X2, some nV of
* offset) defines the nodes that only leakage holds in manual mode, where
* the fixture's 1 Tohm left ngspice's search failing in the isolated wells'
* junctions in some ss_cold samples.
.option rshunt=1e11
.option method=gear reltol=1e-4
.control
set num_threads=1
* A live state has X1, Z1, X2 and OUT within 100 mV of IN (a sample moves
* them by its offsets) and draws a supply current that a chip can. A plain
* operating point can land on a false state of the junction models, or a
* dead one: search again from a 100 us power-up transient. The transient's
* first point is its operating point, so one analysis gives both the state
* and the settled offset.
set window = 0.1
set wr_singlescale
set wr_vecnames
set numdgt=12
save out in bpp bpn xf.x1 xf.xlp.z1 xf.x2 vdd#branch
foreach search 1 2
  if $search = 2
    optran 0 0 0 100n 100u 0
  end
  tran 10n 2u 0 50n
  let live = (abs(v(xf.x1)[0] - v(in)[0]) le $window) and (abs(v(xf.xlp.z1)[0] - v(in)[0]) le $window) and (abs(v(xf.x2)[0] - v(in)[0]) le $window) and (abs(v(out)[0] - v(in)[0]) le $window) and (-i(vdd)[0] gt 0) and (-i(vdd)[0] le 2e-3)
  if live
    break
  end
end
if live = 0
  let x1_v = v(xf.x1)[0]
  let z1_v = v(xf.xlp.z1)[0]
  let x2_v = v(xf.x2)[0]
  let in_v = v(in)[0]
  let out_v = v(out)[0]
  let supply_ma = -1000*i(vdd)[0]
  echo operating point rejected: IN $&in_v V, OUT $&out_v V, X1 $&x1_v V, Z1 $&z1_v V, X2 $&x2_v V, supply $&supply_ma mA
else
  wrdata offset.txt v(out) v(in) v(bpp) v(bpn)
end
.endc
.end
