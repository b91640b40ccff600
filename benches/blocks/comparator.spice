* comparator: offset by a slow ramp, delay on the tuner's ramps, current on and off
.include ../../spice/comparator.spice

.csparam vsupply={vdd}
VDD vdd 0 {vdd}

* Levels and times
* The ramps run between the two taps, VDD/2 -+ 25 mV. Each turns turn_time after its crossing,
* when REF jumps 50 mV away from INP as the tune_switch moves it.
.param vm={vdd/2}
.param vlo={vm-25m}
.param vhi={vm+25m}
.param turn_time=15n
.param slow=50e3           ; 0.05 mV/ns, for the offset
.param s1=0.15e6           ; 0.15 mV/ns
.param s2=0.4e6            ; 0.4 mV/ns
.csparam turn_time={turn_time}

* Offset: INP from 20 mV below INN to 20 mV above and back
.param t_up=200n
.param t_top={t_up + 40m/slow}
.param t_dn={t_top + 200n}
.param t_bot={t_dn + 40m/slow}

* Ramps at s1, then at s2; each phase settles 200 ns, then makes two up and two down ramps
.param p1={t_bot + 300n}
.param r1={50m/s1 + turn_time}
.param h1={s1*turn_time}
.param p2={p1 + 4*r1 + 4*turn_time + 200n}
.param r2={50m/s2 + turn_time}
.param h2={s2*turn_time}
.param t_end={p2 + 4*r2 + 4*turn_time + 100n}
.csparam p1={p1}
.csparam p2={p2}
.csparam t_end={t_end}

VINP inp 0 pwl(0 {vm-20m} {t_up} {vm-20m} {t_top} {vm+20m} {t_dn} {vm+20m} {t_bot} {vm-20m}
+ {p1-200n} {vlo} {p1} {vlo} {p1+r1} {vhi+h1} {p1+2*r1+turn_time} {vlo-h1}
+ {p1+3*r1+2*turn_time} {vhi+h1} {p1+4*r1+3*turn_time} {vlo-h1}
+ {p2-200n} {vlo} {p2} {vlo} {p2+r2} {vhi+h2} {p2+2*r2+turn_time} {vlo-h2}
+ {p2+3*r2+2*turn_time} {vhi+h2} {p2+4*r2+3*turn_time} {vlo-h2} {t_end} {vlo-h2})
VINN inn 0 pwl(0 {vm} {p1-200n} {vm} {p1-199.5n} {vhi}
+ {p1+r1} {vhi} {p1+r1+0.5n} {vlo} {p1+2*r1+turn_time} {vlo} {p1+2*r1+turn_time+0.5n} {vhi}
+ {p1+3*r1+2*turn_time} {vhi} {p1+3*r1+2*turn_time+0.5n} {vlo} {p1+4*r1+3*turn_time} {vlo} {p1+4*r1+3*turn_time+0.5n} {vhi}
+ {p2+r2} {vhi} {p2+r2+0.5n} {vlo} {p2+2*r2+turn_time} {vlo} {p2+2*r2+turn_time+0.5n} {vhi}
+ {p2+3*r2+2*turn_time} {vhi} {p2+3*r2+2*turn_time+0.5n} {vlo} {p2+4*r2+3*turn_time} {vlo} {p2+4*r2+3*turn_time+0.5n} {vhi})
VEN en 0 {vdd}
XC inp inn out en vdd 0 comparator
COUT out 0 30f                 ; the tune_switch's SEL input and the level shifter


.control
set num_threads=1
save v(inp) v(inn) v(out) i(vdd)
tran 0.1n $&t_end 0 0.2n
let mark = 1e30
let half = vsupply/2
let din = v(inp) - v(inn)
let trip_up = mark
let trip_dn = mark
meas tran trip_up find din when v(out)=half rise=1 to=$&p1
meas tran trip_dn find din when v(out)=half fall=1 to=$&p1
if trip_up ge mark or trip_dn ge mark
  echo a measure failed
  quit 1
end
* The offset is the mean of the two slow trips, which cancels the small delay of each
let vos = (trip_up + trip_dn)/2
let offset_mv = 1000*vos
echo offset_mv = $&offset_mv

* Delay from INP crossing INN + offset to OUT at mid-supply, on each second ramp
let dint = din - vos
let x_up1 = mark
let o_up1 = mark
let x_dn1 = mark
let o_dn1 = mark
let x_up2 = mark
let o_up2 = mark
let x_dn2 = mark
let o_dn2 = mark
meas tran x_up1 when dint=0 rise=2 from=$&p1 to=$&p2
meas tran o_up1 when v(out)=half rise=2 from=$&p1 to=$&p2
meas tran x_dn1 when dint=0 fall=2 from=$&p1 to=$&p2
meas tran o_dn1 when v(out)=half fall=2 from=$&p1 to=$&p2
meas tran x_up2 when dint=0 rise=2 from=$&p2
meas tran o_up2 when v(out)=half rise=2 from=$&p2
meas tran x_dn2 when dint=0 fall=2 from=$&p2
meas tran o_dn2 when v(out)=half fall=2 from=$&p2

* Current while on, INP 20 mV below INN
let idd = -1e6*i(vdd)
let ion = mark
meas tran ion avg idd from=50n to=190n

let checks = vector(9)
let checks[0] = x_up1
let checks[1] = o_up1
let checks[2] = x_dn1
let checks[3] = o_dn1
let checks[4] = x_up2
let checks[5] = o_up2
let checks[6] = x_dn2
let checks[7] = o_dn2
let checks[8] = ion
if vecmax(checks) ge mark
  echo a measure failed
  quit 1
end
let delay_rise_015_ns = 1e9*(o_up1 - x_up1)
let delay_fall_015_ns = 1e9*(o_dn1 - x_dn1)
let delay_rise_04_ns = 1e9*(o_up2 - x_up2)
let delay_fall_04_ns = 1e9*(o_dn2 - x_dn2)
echo delay_rise_015_ns = $&delay_rise_015_ns
echo delay_fall_015_ns = $&delay_fall_015_ns
echo delay_rise_04_ns = $&delay_rise_04_ns
echo delay_fall_04_ns = $&delay_fall_04_ns
echo current_on_ua = $&ion

* Off: EN low from the start, INP 20 mV below INN
alter ven dc = 0
tran 1n 300n
let iddoff = -1e6*i(vdd)
let ioff = 1e30
let outoff_max = 1e30
meas tran ioff avg iddoff from=200n to=300n
* Leakage averages a few fA either way, so its size is printed
meas tran outoff_max max v(out) from=200n to=300n
if ioff ge 1e30 or outoff_max ge 1e30
  echo a measure failed
  quit 1
end
let ioff_abs = abs(ioff)
echo current_off_ua = $&ioff_abs
echo out_off_v = $&outoff_max
if outoff_max gt 0.1
  echo OUT is not low with EN low
  quit 1
end
.endc
.end
