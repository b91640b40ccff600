* Texvell damping: describing functions of the loop's two current paths at large amplitude
.include ../../spice/damper.spice
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice

* Each path is driven by a sine of amplitude amp around VDD/2 at freq, near
* the overload limit cycle's frequency at code 0, and its current into a
* node held at VDD/2 is read at the fundamental over the last whole period.
* g is that current's amplitude over amp, and ratio its value over the one
* at the smallest amplitude; phase is its lag behind the drive in degrees.
* Path 1: the first conveyor's Y current into X1, with YREF1 (X2 in the
* loop) driven and Y (IN) and X1 held.
* Path 2: X1 driven, the first conveyor's Z1 follower into the second
* conveyor's Y, and the current into X2, held; the damper left out.
* Path 3: path 2 with the damper between X1 and X2, as in the filter.
.param code=0 amp=0.05 freq=3.7meg
.csparam code={code}
.csparam freq={freq}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
EB0 d0 0 vdd 0 {bit0}
EB1 d1 0 vdd 0 {bit1}
EB2 d2 0 vdd 0 {bit2}
EB3 d3 0 vdd 0 {bit3}

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
VS s 0 sin({vdd/2} {amp} {freq})

* Bias, one DAC and bias block for each path, as in the filter
IREF1 vdd iref1 10u
IREF2 vdd iref2 10u
IREF3 vdd iref3 10u
XDAC1 iref1 d0 d1 d2 d3 i1 vdd 0 tuning_dac
XDAC2 iref2 d0 d1 d2 d3 i2 vdd 0 tuning_dac
XDAC3 iref3 d0 d1 d2 d3 i3 vdd 0 tuning_dac
XB1 i1 a1 b1 c1 e1 p1 n1 iref1 0 t1 vdd 0 bias_distribution
XB2 i2 a2 b2 c2 e2 p2 n2 iref2 0 t2 vdd 0 bias_distribution
XB3 i3 a3 b3 c3 e3 p3 n3 iref3 0 t3 vdd 0 bias_distribution

* Path 1
VX1 x1h mid 0
XP1A mid s x1h z1a a1 b1 vdd 0 cvcii_core
XP1B z1a x2a x2a o1 c1 e1 vdd 0 cvcii_core
VX2A x2a mid 0

* Path 2
VX1B x1b s 0
XP2A mid mid x1b z1b a2 b2 vdd 0 cvcii_core
XP2B z1b x2b x2b o2 c2 e2 vdd 0 cvcii_core
VX2B x2b mid 0

* Path 3
VX1C x1c s 0
XP3A mid mid x1c z1c a3 b3 vdd 0 cvcii_core
XP3B z1c x2c x2c o3 c3 e3 vdd 0 cvcii_core
XD x1c x2c 0 damper
VX2C x2c mid 0

* Loads, as the outputs' pins
CO1 o1 0 2p
CO2 o2 0 2p
CO3 o3 0 2p

* Fundamental of each current, in phase and in quadrature with the drive
BI1 q1 0 v = i(VX1)*sin(6.283185307*{freq}*time)
BQ1 r1 0 v = i(VX1)*cos(6.283185307*{freq}*time)
BI2 q2 0 v = -i(VX2B)*sin(6.283185307*{freq}*time)
BQ2 r2 0 v = -i(VX2B)*cos(6.283185307*{freq}*time)
BI3 q3 0 v = -i(VX2C)*sin(6.283185307*{freq}*time)
BQ3 r3 0 v = -i(VX2C)*cos(6.283185307*{freq}*time)

.option method=gear reltol=1e-4
.control
set num_threads=1
let period = 1/freq
let t_from = 3*period
let t_to = 4*period
let g1_small = 0
let g2_small = 0
let g3_small = 0
foreach a 0.05 0.4 0.8 1.2 1.5
  alterparam amp = $a
  reset
  tran 1n $&t_to
  meas tran i1 integ v(q1) from=$&t_from to=$&t_to
  meas tran j1 integ v(r1) from=$&t_from to=$&t_to
  meas tran i2 integ v(q2) from=$&t_from to=$&t_to
  meas tran j2 integ v(r2) from=$&t_from to=$&t_to
  meas tran i3 integ v(q3) from=$&t_from to=$&t_to
  meas tran j3 integ v(r3) from=$&t_from to=$&t_to
  let g1 = 2*sqrt(i1^2 + j1^2)/period/$a
  let g2 = 2*sqrt(i2^2 + j2^2)/period/$a
  let g3 = 2*sqrt(i3^2 + j3^2)/period/$a
  if g1_small = 0
    let g1_small = g1
    let g2_small = g2
    let g3_small = g3
  end
  let name = $a*1000
  let g1_us = g1*1e6
  let g2_us = g2*1e6
  let g3_us = g3*1e6
  let ratio1 = g1/g1_small
  let ratio2 = g2/g2_small
  let ratio3 = g3/g3_small
  let phase1 = -180/pi*atan(j1/i1)
  let phase2 = -180/pi*atan(j2/i2)
  let phase3 = -180/pi*atan(j3/i3)
  echo at amp_mv = $&name
  echo g1_us_$&name = $&g1_us
  echo ratio1_$&name = $&ratio1
  echo phase1_$&name = $&phase1
  echo g2_us_$&name = $&g2_us
  echo ratio2_$&name = $&ratio2
  echo phase2_$&name = $&phase2
  echo g3_us_$&name = $&g3_us
  echo ratio3_$&name = $&ratio3
  echo phase3_$&name = $&phase3
end
.endc
.end
