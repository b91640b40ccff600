* tref: buffer offset, ladder taps, settling after a tap step, hold step and droop, supply current
.include ../../spice/tref.spice

VDD vdd 0 {vdd}
* X2 steps by 150 mV at 1 us, the hold must follow within 0.1 mV by 2.5 us
VX x2 0 pwl(0 {vdd/2-0.15} 1u {vdd/2-0.15} 1.001u {vdd/2})

* Logic inputs at 3.3 V levels, edges of 0.5 ns
* EN and IBT on until 30 us, TRACK falls at 4 us, the tap step at 6 us
VEN en 0 pwl(0 {vdd} 30u {vdd} 30.0005u 0)
VTRACK track 0 pwl(0 {vdd} 4u {vdd} 4.0005u 0)
* IBT from the bias block's own supply, so that VDD's current is the block's alone
VBIAS vbias 0 {vdd}
IBT vbias ibt pwl(0 5u 30u 5u 30.001u 0)

* YREF1 on X2 while the hold tracks, on VN from 5 us and on VP from 6 us;
* the comparator's reference on VP, then on VN from 6 us.
* Wells and gates split between the rails, and the first conveyor's bias-mismatch current.
* The tune switch is not in this bench, so ideal switches of 1 kohm stand in for it.
.model tapswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1e12
VSX sx 0 pwl(0 {vdd} 5u {vdd} 5.0005u 0)
VSN sn 0 pwl(0 0 5u 0 5.0005u {vdd} 6u {vdd} 6.0005u 0)
VSP sp 0 pwl(0 0 6u 0 6.0005u {vdd} 29.9u {vdd} 29.9005u 0)
VSR sr 0 pwl(0 {vdd} 6u {vdd} 6.0005u 0)
SYX yref x2 sx 0 tapswitch
SYN yref vn sn 0 tapswitch
SYP yref vp sp 0 tapswitch
CYH yref vdd 75f
CYL yref 0 75f
IY yref 0 pwl(0 2u 29.9u 2u 29.9005u 0)
SRP cref vp sr 0 tapswitch
SRN cref vn sp 0 tapswitch
CR cref 0 20f

XDUT x2 track en vp vn ibt vdd 0 tref

* One ladder resistor alone at the ladder's current, beside an ideal one
* of the same value, for the kit model's noise and temperature coefficient
IRES 0 res dc 20u ac 1
XRES res 0 0 rppd w=2u l=9.5u
IREF 0 ref dc 20u ac 1
RREF ref 0 1.25k

.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.control
set num_threads=1
tran 1n 40u 0 2n

* A failed meas keeps its old value, so each starts from a mark that voids the run.
let mark = 1e30
let x2_on = mark
let hold_on = mark
let vz_on = mark
let vp_on = mark
let vn_on = mark
let ivdd_on = mark
let hold_tracked = mark
let hold_before = mark
let hold_after = mark
let hold_end = mark
let yref_final = mark
let settle_at = mark
let ivdd_off = mark

* Tracking, EN high
meas tran hold_tracked find v(xdut.hold) at=2.5u
meas tran x2_on find v(x2) at=3.9u
meas tran hold_on avg v(xdut.hold) from=3.8u to=3.99u
meas tran vz_on avg v(xdut.vz) from=3.8u to=3.99u
meas tran vp_on avg v(vp) from=3.8u to=3.99u
meas tran vn_on avg v(vn) from=3.8u to=3.99u
meas tran ivdd_on avg i(vdd) from=3u to=3.99u

* Hold, 0.5 us after TRACK falls and 25 us later
meas tran hold_before find v(xdut.hold) at=3.999u
meas tran hold_after find v(xdut.hold) at=4.5u
meas tran hold_end find v(xdut.hold) at=29.5u

* Tap step: last time YREF1 lies 0.1 mV from its final value
meas tran yref_final avg v(yref) from=9.9u to=10u
let yref_error = abs(v(yref) - yref_final)
meas tran settle_at when yref_error=1e-4 cross=last from=6u to=10u

* EN low
meas tran ivdd_off avg i(vdd) from=35u to=40u

if x2_on eq mark or hold_on eq mark or vz_on eq mark or vp_on eq mark or vn_on eq mark or ivdd_on eq mark
  echo a measure failed
  quit 1
end
if hold_tracked eq mark or hold_before eq mark or hold_after eq mark or hold_end eq mark
  echo a measure failed
  quit 1
end
if yref_final eq mark or settle_at eq mark or ivdd_off eq mark
  echo a measure failed
  quit 1
end

* The run is void unless the hold tracks X2 and V_Z lies within 25 mV of it.
let hold_mv = 1000*(hold_on - x2_on)
let offset_mv = 1000*(vz_on - hold_on)
if abs(hold_mv) gt 1 or abs(offset_mv) gt 25
  echo operating point rejected: hold $&hold_mv mV from X2, V_Z $&offset_mv mV from the hold
  quit 1
end

let track_error_mv = 1000*abs(hold_tracked - x2_on)
let dv_up_mv = 1000*(vp_on - vz_on)
let dv_down_mv = 1000*(vz_on - vn_on)
let tap_ratio = dv_up_mv/dv_down_mv
let settle_ns = 1e9*(settle_at - 6u)
let hold_step_mv = 1000*(hold_after - hold_before)
let droop_mv = 1000*abs(hold_end - hold_after)
let supply_on_ua = -1e6*ivdd_on
let supply_off_na = -1e9*ivdd_off

echo offset_mv = $&offset_mv
echo track_error_mv = $&track_error_mv
echo dv_up_mv = $&dv_up_mv
echo dv_down_mv = $&dv_down_mv
echo tap_ratio = $&tap_ratio
echo settle_ns = $&settle_ns
echo hold_step_mv = $&hold_step_mv
echo droop_mv = $&droop_mv
echo supply_on_ua = $&supply_on_ua
echo supply_off_na = $&supply_off_na

* Ladder resistor
* Its noise power over R against an ideal resistor's at the same temperature,
* and its change from -20 C to 85 C
op
let res_ohm = v(res)/20u
let ref_ohm = v(ref)/20u
set res_ohm = "$&res_ohm"
set ref_ohm = "$&ref_ohm"
* The deck's first and second noise analyses leave their spectra in plots noise1 and noise3
noise v(res) ires dec 1 100k 1meg
noise v(ref) iref dec 1 100k 1meg
let res_noise_ratio = (noise1.onoise_spectrum[0]^2/$res_ohm)/(noise3.onoise_spectrum[0]^2/$ref_ohm)
echo res_noise_ratio = $&res_noise_ratio
option temp=-20
op
let res_cold = v(res)/20u
set res_cold = "$&res_cold"
option temp=85
op
let res_tc_pct = 100*(v(res)/20u/$res_cold - 1)
echo res_tc_pct = $&res_tc_pct
.endc
.end
