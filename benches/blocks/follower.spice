* follower: gain, offset, output pole into 2 pF, supply and input current, input capacitance
.include ../../spice/follower.spice

* Bias as the bias block gives it at this code
.param code=8
.param iout={(1 + 2*code)*1u}
* signoff sets a parameter only in a deck that names it in braces
.csparam code={code}
.csparam ibias={0.75*iout}
VDD vdd 0 {vdd}
IB vdd ib {0.75*iout}                   ; as bias_distribution: the follower copies at 3/4 of the DAC current, a quarter of IB2

* IN from a low-impedance loop node, OUT into the ADC pin's 2 pF
VIN in 0 dc {vdd/2} ac 1
XF in out ib vdd 0 follower
COUT out 0 2p

* Without a start at OUT, a plain .op found a false state of the device models
* on a trial sizing at ss_hot, code 15 (OUT 0.68 V below IN, half the supply current).
.nodeset v(out)={vdd/2}

.control
set num_threads=1
op

* Operating point
* The run is void unless OUT lies within 25 mV of IN and the supply draws
* 4 to 16 times IB (8 times when live), so that a false state cannot pass for a live one.
let offset_mv = 1000*(v(out) - v(in))
let supply_ua = -1e6*i(vdd)
let ib_ua = 1e6*ibias
if abs(offset_mv) gt 25 or supply_ua lt 4*ib_ua or supply_ua gt 16*ib_ua
  echo operating point rejected: offset $&offset_mv mV, supply $&supply_ua uA, IB $&ib_ua uA
  quit 1
end
echo offset_mv = $&offset_mv
echo supply_ua = $&supply_ua
* Current into IN, which the driving loop node supplies
let input_na = -1e9*i(vin)
echo input_na = $&input_na

* Small signal
* A failed meas keeps its old value, so each starts from a mark that voids the run.
ac dec 50 1 3g
let gain = vdb(out) - vdb(in)
let dc_gain_db = gain[0]
echo dc_gain_db = $&dc_gain_db
let drop = gain - dc_gain_db
let frequency_mhz = frequency/1e6
let input_cap_ff = 1e15*imag(-i(vin))/(2*pi*frequency)
let gain_db = 1e30
let pole_mhz = 1e30
let input_ff = 1e30
meas ac gain_db find gain at=1meg
meas ac pole_mhz find frequency_mhz when drop=-3
meas ac input_ff find input_cap_ff at=10meg
if gain_db eq 1e30 or pole_mhz eq 1e30 or input_ff eq 1e30
  echo a measure failed
  quit 1
end
.endc
.end
