* level_down: function, delays into 10 fF, static current
.option method=gear itl1=1000
.include ../../spice/level_down.spice

* Function with both supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VA a 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n 1u)
XD a y vddl vdd 0 level_down
CY y 0 10f                                      ; a synchroniser's D pin and its wire

* VDDL absent, A high
VDDA vdda 0 {vdd}
XA vdda ya 0 vdda 0 level_down
CA ya 0 10f

.tran 0.1n 400n 0 0.5n

.control
set num_threads=1
run

let supply_na = -1e9*(i(vdd) + i(vddl))
let absent_supply_na = -1e9*i(vdda)
let vdd_half = 0.5*v(vdd)[0]
let vddl_half = 0.5*v(vddl)[0]

* A failed meas keeps its old value, so each starts from a mark that voids the run.
let rise_s = 1e30
let fall_s = 1e30
let idle_low_na = 1e30
let idle_high_na = 1e30
let absent_na = 1e30
let y_high_v = 1e30
let y_low_v = 1e30
meas tran rise_s trig v(a) val=$&vdd_half rise=1 targ v(y) val=$&vddl_half rise=1
meas tran fall_s trig v(a) val=$&vdd_half fall=1 targ v(y) val=$&vddl_half fall=1
meas tran idle_low_na avg supply_na from=50n to=95n
meas tran idle_high_na avg supply_na from=250n to=295n
meas tran absent_na avg absent_supply_na from=350n to=400n
meas tran y_high_v find v(y) at=295n
meas tran y_low_v find v(y) at=95n
if rise_s eq 1e30 or fall_s eq 1e30 or idle_low_na eq 1e30 or idle_high_na eq 1e30 or absent_na eq 1e30 or y_high_v eq 1e30 or y_low_v eq 1e30
  echo a measure failed
  quit 1
end

let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let skew_ns = rise_ns - fall_ns
let swing_pct = 100*(y_high_v - y_low_v)/v(vddl)[0]
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo skew_ns = $&skew_ns
echo idle_low_na = $&idle_low_na
echo idle_high_na = $&idle_high_na
echo absent_na = $&absent_na
echo swing_pct = $&swing_pct
.endc
.end
