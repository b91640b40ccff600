Tuning DAC output current at every code
.option method=gear reltol=1e-4
.include ../../spice/tuning_dac.spice

* Output hold, moved with --param vout=...
.param vout={vdd-1.0}
.param interval=5u
.csparam interval={interval}

XDAC iref bit0 bit1 bit2 bit3 iout vdd 0 tuning_dac

* Supply, reference and output hold
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Vout iout 0 {vout}

* Bit drivers, one code per interval
Vdrive0 drive0 0 pulse(0 {vdd} {interval} 1n 1n {interval-1n} {2*interval})
Vdrive1 drive1 0 pulse(0 {vdd} {2*interval} 1n 1n {2*interval-1n} {4*interval})
Vdrive2 drive2 0 pulse(0 {vdd} {4*interval} 1n 1n {4*interval-1n} {8*interval})
Vdrive3 drive3 0 pulse(0 {vdd} {8*interval} 1n 1n {8*interval-1n} {16*interval})
Rdrive0 drive0 bit0 10k
Rdrive1 drive1 bit1 10k
Rdrive2 drive2 bit2 10k
Rdrive3 drive3 bit3 10k

.tran 10n {16*interval}

.control
run

* Sample each code late in its interval
let iout = -1e6*i(vout)
let worst = 0
let step = 1e3
let previous = 0
let code = 0
while code < 16
  let sample = (code + 0.9)*interval
  * A failed meas keeps its old value, so we reset it first
  let level = -1
  meas tran level find iout at=$&sample
  let target = 1 + 2*code
  let error = abs(level - target)/target
  if error > worst
    let worst = error
  end
  if code > 0 & level - previous < step
    let step = level - previous
  end
  let previous = level
  echo "iout_code{$&code}_ua = $&level"
  let code = code + 1
end

let worst_pct = 100*worst
echo "worst_error_pct = $&worst_pct"
echo "smallest_step_ua = $&step"
.endc

.end
