* Texvell tuning mode: the first integrator's ramp times against the low-pass corner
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
.include bits.spice

* IN's DC against VDD/2, the time at which the trial begins and the time
* at which its ramps start
.param offset=0
.param window=0.025
.param begin=20n
.param start=2.02u
.csparam code={code}
.csparam offset={offset}
.csparam window={window}
.csparam begin={begin}
.csparam start={start}

VDD vdd 0 {vdd}
IREF vdd iref 10u
VS src 0 dc {vdd/2 + offset} ac 1
RS src in 50

* The filter's top, its loads, and the logic's code at VDDL levels
VDDL vddl 0 {vddl}
EC0 c0 0 vddl 0 {bit0}
EC1 c1 0 vddl 0 {bit1}
EC2 c2 0 vddl 0 {bit2}
EC3 c3 0 vddl 0 {bit3}
XF in out bpp bpn iref d0 d1 d2 d3 auto c0 c1 c2 c3 tune ramp 0 sel vddl vdd 0 texvell
CL out 0 2p
CBPP bpp 0 2p
CBPN bpn 0 2p
CSEL sel 0 10f                                          ; the logic's synchroniser

* AUTO at 3.3 V, TUNE and RAMP from the logic at VDDL levels
* Manual mode at the operating point and for the corner. The trial begins
* from there: C_T joins X1 and the hold tracks X2 while the loop settles for
* 2 us, as a trial of the search does, then RAMP opens the hold and the
* ramps start. The buffer of tref starts about 250 ns into the trial and
* kicks X2 by some 30 mV through the hold, and at code 2 the loop had not
* settled from that after 580 ns.
VAUTO auto 0 pwl(0 0 {begin} 0 {begin + 1n} {vdd})
VTUNE tune 0 pwl(0 0 {begin} 0 {begin + 1n} {vddl})
VRAMP ramp 0 pwl(0 0 {start} 0 {start + 1n} {vddl})

.nodeset v(xf.x1)={vdd/2} v(xf.x2)={vdd/2} v(xf.xlp.z1)={vdd/2} v(out)={vdd/2} v(xf.xt.sel_h)=0
* Without a shunt on every node, the operating point came out NaN wherever the
* comparator's output met the switches' logic; 1 Tohm moves the hold by under 0.1 mV.
.option reltol=1e-4 method=gear rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set case = $&code
save out in xf.x1 xf.x2 xf.xlp.z1 vdd vdd#branch

* Manual mode, the low-pass corner
* A live state has X1, Z1, X2 and OUT within 25 mV of IN (100 mV in a
* mismatch run, window=0.1, where each sample moves them by its offsets) and
* draws a supply current that a chip can (see the sweep's deck).
foreach search 1 2
  if $search = 2
    optran 0 0 0 100n 100u 0
  end
  op
  let live = (abs(v(xf.x1) - v(in)) le window) and (abs(v(xf.xlp.z1) - v(in)) le window) and (abs(v(xf.x2) - v(in)) le window) and (abs(v(out) - v(in)) le window) and (-i(vdd) gt 0) and (-i(vdd) le 2e-3)
  if live
    break
  end
end
if live = 0
  let supply_ma = -1000*i(vdd)
  let x1_v = v(xf.x1)
  let x2_v = v(xf.x2)
  echo manual mode: operating point rejected: IN $&in V, OUT $&out V, X1 $&x1_v V, X2 $&x2_v V, supply $&supply_ma mA
  quit 1
end
let idle_ua = -1e6*i(vdd)
set idle = "$&idle_ua"
echo small-signal analysis begins
ac dec 40 100k 300meg
echo small-signal analysis ends
wrdata tuning_ac_code{$case}.txt vdb(out)
let gain = vdb(out)
let dc_db = gain[0]
let f3 = 0
meas ac f3 when gain=dc_db-3 fall=1
if f3 le 0
  echo manual mode: no -3 dB corner
  quit 1
end

* Tuning mode, a few ramps of each direction after the trial has settled
* The partial first ramp and four whole ones take about nine times 1/f3.
* Gear integration stopped on the kit's isolbox diodes at ff_cold, code 14,
* where the trapezoidal rule runs through and reads f3 T_h within 0.06 % of
* Gear's elsewhere. With the default truncation tolerance it too stopped at
* ss_cold, code 8, IN 0.1 V above VDD/2, and with steps of at most 0.5 ns at
* tt, code 3; trtol 1 runs both (see the design failures).
let tstop = start + 12/f3
set tstop = "$&tstop"
save sel in vddl vdd#branch
option method=trap trtol=1
tran 0.5n $tstop 0 1n
let reached = time[length(time) - 1]
if reached lt $tstop*0.999
  echo transient stopped at $&reached s
  quit 1
end
* The tuner's own current, more than in manual mode at this code, before the hold opens
let from = begin + 400n
let to = start - 30n
let supply = 0
meas tran supply avg vdd#branch from=$&from to=$&to
let tuner_ua = -1e6*supply - $idle
echo tuner_ua = $&tuner_ua
wrdata tuning_ramps_code{$case}.txt v(sel) v(vddl)
.endc
.end
