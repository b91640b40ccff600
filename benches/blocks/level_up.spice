* level_up: function, delays into 30 fF, static current, and the output without VDDL
.option method=gear itl1=1000
.include ../../spice/level_up.spice

* Function with both supplies
VDDF vddf 0 {vdd}
VDDLF vddlf 0 {vddl}
VAF af 0 pulse(0 {vddl} 1u 0.5n 0.5n 2u 100u)
XF af yf vddlf vddf 0 level_up
CF yf 0 30f

* VDDL absent from the start
VDDA vdda 0 {vdd}
VDDLA vddla 0 0
XA 0 ya vddla vdda 0 level_up
CA ya 0 30f

* VDD rising with VDDL absent
VDDP vddp 0 pwl(0 0 10u {vdd})
XP 0 yp 0 vddp 0 level_up
CP yp 0 30f

* VDDL rising in 10 us with A low
VDDR vddr 0 {vdd}
VDDLR vddlr 0 pwl(0 0 1u 0 11u {vddl})
XR 0 yr vddlr vddr 0 level_up
CR yr 0 30f

* VDDL rising in 10 us with A high, which follows its supply
VDDH vddh 0 {vdd}
VDDLH vddlh 0 pwl(0 0 1u 0 11u {vddl})
XH vddlh yh vddlh vddh 0 level_up
CH yh 0 30f

* VDDL falling in 1 us with A high, which follows its supply
VDDD vddd 0 {vdd}
VDDLD vddld 0 pwl(0 {vddl} 1u {vddl} 2u 0)
XD vddld yd vddld vddd 0 level_up
CD yd 0 30f

.tran 1n 14u 0 10n

.control
set num_threads=1
run

* Supply currents in nA, VDD and VDDL together where both are present
let function_na = -1e9*(i(vddf) + i(vddlf))
let vdd_half = 0.5*v(vddf)[0]
let vddl_half = 0.5*v(vddlf)[0]
let absent_supply_na = -1e9*i(vdda)

* A failed meas keeps its old value, so each starts from a mark that voids the run.
let rise_s = 1e30
let fall_s = 1e30
let idle_low_na = 1e30
let idle_high_na = 1e30
let absent_na = 1e30
let absent_y_v = 1e30
let powerup_y_v = 1e30
let ramp_peak_v = 1e30
let ramp_end_v = 1e30
let drop_y_v = 1e30
let drop_s = 1e30
let release_v = 1e30
let ramp_high_end_v = 1e30
meas tran rise_s trig v(af) val=$&vddl_half rise=1 targ v(yf) val=$&vdd_half rise=1
meas tran fall_s trig v(af) val=$&vddl_half fall=1 targ v(yf) val=$&vdd_half fall=1
meas tran idle_low_na avg function_na from=0.5u to=0.9u
meas tran idle_high_na avg function_na from=2.5u to=2.9u
meas tran absent_na avg absent_supply_na from=13u to=14u
meas tran absent_y_v max v(ya) from=0 to=14u
meas tran powerup_y_v max v(yp) from=0 to=14u
meas tran ramp_peak_v max v(yr) from=0 to=14u
meas tran ramp_end_v find v(yr) at=14u
meas tran ramp_high_end_v find v(yh) at=14u
meas tran drop_y_v find v(yd) at=14u
meas tran release_v find v(vddlr) when v(xr.absent)=$&vdd_half fall=1
meas tran drop_s trig v(vddld) val=$&vddl_half fall=1 targ v(yd) val=$&vdd_half fall=1
if rise_s eq 1e30 or fall_s eq 1e30 or idle_low_na eq 1e30 or idle_high_na eq 1e30 or absent_na eq 1e30
  echo a measure failed
  quit 1
end
if absent_y_v eq 1e30 or powerup_y_v eq 1e30 or ramp_peak_v eq 1e30 or ramp_end_v eq 1e30 or drop_y_v eq 1e30 or drop_s eq 1e30 or release_v eq 1e30 or ramp_high_end_v eq 1e30
  echo a measure failed
  quit 1
end

let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let drop_ns = 1e9*drop_s
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo idle_low_na = $&idle_low_na
echo idle_high_na = $&idle_high_na
echo absent_na = $&absent_na
echo absent_y_v = $&absent_y_v
echo powerup_y_v = $&powerup_y_v
echo ramp_peak_v = $&ramp_peak_v
echo ramp_end_v = $&ramp_end_v
echo release_v = $&release_v
echo ramp_high_end_v = $&ramp_high_end_v
echo drop_y_v = $&drop_y_v
echo drop_ns = $&drop_ns
.endc
.end
