* code_select: the eight modes with D and C on different codes, and the chain from level_up with and without VDDL
.option method=gear itl1=1000
.include ../../spice/code_select.spice
.include ../../spice/level_up.spice
.include ../../spice/tuning_dac.spice

* Each selector drives a tuning_dac, fed apart from the selector's supply
VDAC vdac 0 {vdd}

* Eight modes, one each 100 ns: AUTO, TUNE, DONE count up as bits 2, 1, 0
* D is code 5 through the pads' 10 kohm, C is code 10.
VDDS vdds 0 {vdd}
VAUTO auto 0 pulse(0 {vdd} 399.75n 0.5n 0.5n 399.5n 800n)
VTUNE tune 0 pulse(0 {vdd} 199.75n 0.5n 0.5n 199.5n 400n)
VDONE done 0 pulse(0 {vdd} 99.75n 0.5n 0.5n 99.5n 200n)
VD0 d0s 0 {vdd}
VD1 d1s 0 0
VD2 d2s 0 {vdd}
VD3 d3s 0 0
RD0 d0s d0 10k
RD1 d1s d1 10k
RD2 d2s d2 10k
RD3 d3s d3 10k
VC0 c0 0 0
VC1 c1 0 {vdd}
VC2 c2 0 0
VC3 c3 0 {vdd}
XS d0 d1 d2 d3 c0 c1 c2 c3 auto tune done b0 b1 b2 b3 vdds 0 code_select
IREFS vdac siref 10u
VOUTS siout 0 {vdd-1}
XDACS siref b0 b1 b2 b3 siout vdac 0 tuning_dac

* Each mode held still, for the static current at the operating point
VDDM0 vddm0 0 {vdd}
XM0 d0 d1 d2 d3 c0 c1 c2 c3 0 0 0 m0b0 m0b1 m0b2 m0b3 vddm0 0 code_select
VDDM1 vddm1 0 {vdd}
XM1 d0 d1 d2 d3 c0 c1 c2 c3 0 0 vdds m1b0 m1b1 m1b2 m1b3 vddm1 0 code_select
VDDM2 vddm2 0 {vdd}
XM2 d0 d1 d2 d3 c0 c1 c2 c3 0 vdds 0 m2b0 m2b1 m2b2 m2b3 vddm2 0 code_select
VDDM3 vddm3 0 {vdd}
XM3 d0 d1 d2 d3 c0 c1 c2 c3 0 vdds vdds m3b0 m3b1 m3b2 m3b3 vddm3 0 code_select
VDDM4 vddm4 0 {vdd}
XM4 d0 d1 d2 d3 c0 c1 c2 c3 vdds 0 0 m4b0 m4b1 m4b2 m4b3 vddm4 0 code_select
VDDM5 vddm5 0 {vdd}
XM5 d0 d1 d2 d3 c0 c1 c2 c3 vdds 0 vdds m5b0 m5b1 m5b2 m5b3 vddm5 0 code_select
VDDM6 vddm6 0 {vdd}
XM6 d0 d1 d2 d3 c0 c1 c2 c3 vdds vdds 0 m6b0 m6b1 m6b2 m6b3 vddm6 0 code_select
VDDM7 vddm7 0 {vdd}
XM7 d0 d1 d2 d3 c0 c1 c2 c3 vdds vdds vdds m7b0 m7b1 m7b2 m7b3 vddm7 0 code_select

* Chain with VDDL absent and AUTO high: TUNE and DONE through level_up, D code 15
* C is held at 0 V, as level_up gives it without VDDL. With C through four more
* level_up, the operating point at ss_hot failed to converge on two of 30 mismatch
* samples and fell back to a transient one.
VDDO vddo 0 {vdd}
VDDLO vddlo 0 0
RO0 vddo od0 10k
RO1 vddo od1 10k
RO2 vddo od2 10k
RO3 vddo od3 10k
XOT 0 otune vddlo vddo 0 level_up
XOD 0 odone vddlo vddo 0 level_up
VOC0 oc0 0 0
VOC1 oc1 0 0
VOC2 oc2 0 0
VOC3 oc3 0 0
XO od0 od1 od2 od3 oc0 oc1 oc2 oc3 vddo otune odone ob0 ob1 ob2 ob3 vddo 0 code_select
IREFO vdac oiref 10u
VOUTO oiout 0 {vdd-1}
XDACO oiref ob0 ob1 ob2 ob3 oiout vdac 0 tuning_dac

* Chain with VDDL present, TUNE high, DONE low: C code 10 through level_up, D code 5
VDDN vddn 0 {vdd}
VDDLN vddln 0 {vddl}
RN0 vddn nd0 10k
RN1 0 nd1 10k
RN2 vddn nd2 10k
RN3 0 nd3 10k
XNT vddln ntune vddln vddn 0 level_up
XND 0 ndone vddln vddn 0 level_up
XNC0 0 nc0 vddln vddn 0 level_up
XNC1 vddln nc1 vddln vddn 0 level_up
XNC2 0 nc2 vddln vddn 0 level_up
XNC3 vddln nc3 vddln vddn 0 level_up
XN nd0 nd1 nd2 nd3 nc0 nc1 nc2 nc3 vddn ntune ndone nb0 nb1 nb2 nb3 vddn 0 code_select
IREFN vdac niref 10u
VOUTN niout 0 {vdd-1}
XDACN niref nb0 nb1 nb2 nb3 niout vdac 0 tuning_dac

.tran 1n 800n 0 1n

.control
set num_threads=1
run
linearize
if length(time) ne 801
  echo the transient did not cover 800 ns
  quit 1
end
let vsup = v(vdds)[0]
let limit = 0.05*vsup
let chain_off_supply_na = -1e9*(i(vddo) + i(vddlo))
let chain_on_supply_na = -1e9*(i(vddn) + i(vddln))

* Eight modes
* A bit is wrong unless it lies within 5% of the supply of the rail that its mode selects.
compose dcode values 1 0 1 0
compose ccode values 0 1 0 1
let wrong_bits = 0
let worst_error = 0
let k = 0
while k lt 8
  let at = 100*k + 90
  let auto_bit = floor(k/4)
  let tune_bit = floor(k/2) - 2*floor(k/4)
  let done_bit = k - 2*floor(k/2)
  let use_c = auto_bit*(tune_bit + done_bit - tune_bit*done_bit)
  let want = vsup*(use_c*ccode + (1 - use_c)*dcode)
  let e0 = abs(v(b0)[at] - want[0])
  let e1 = abs(v(b1)[at] - want[1])
  let e2 = abs(v(b2)[at] - want[2])
  let e3 = abs(v(b3)[at] - want[3])
  let wrong_bits = wrong_bits + (e0 gt limit) + (e1 gt limit) + (e2 gt limit) + (e3 gt limit)
  compose errors values $&worst_error $&e0 $&e1 $&e2 $&e3
  let worst_error = vecmax(errors)
  let k = k + 1
end

* Chains at the end of the run
let at = 790
let o0 = abs(v(ob0)[at] - vsup)
let o1 = abs(v(ob1)[at] - vsup)
let o2 = abs(v(ob2)[at] - vsup)
let o3 = abs(v(ob3)[at] - vsup)
let chain_off_wrong = (o0 gt limit) + (o1 gt limit) + (o2 gt limit) + (o3 gt limit)
let n0 = abs(v(nb0)[at] - 0)
let n1 = abs(v(nb1)[at] - vsup)
let n2 = abs(v(nb2)[at] - 0)
let n3 = abs(v(nb3)[at] - vsup)
let chain_on_wrong = (n0 gt limit) + (n1 gt limit) + (n2 gt limit) + (n3 gt limit)
compose errors values $&worst_error $&o0 $&o1 $&o2 $&o3 $&n0 $&n1 $&n2 $&n3
let worst_error = vecmax(errors)

* Static current of the eight held modes, at the operating point
let m0 = i(vddm0)[0]
let m1 = i(vddm1)[0]
let m2 = i(vddm2)[0]
let m3 = i(vddm3)[0]
let m4 = i(vddm4)[0]
let m5 = i(vddm5)[0]
let m6 = i(vddm6)[0]
let m7 = i(vddm7)[0]
compose mode_currents values $&m0 $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7
let idle_na = -1e9*vecmin(mode_currents)
let worst_level_pct = 100*(1 - worst_error/vsup)
let chain_off_na = mean(chain_off_supply_na[700,790])
let chain_on_na = mean(chain_on_supply_na[700,790])

echo wrong_bits = $&wrong_bits
echo chain_off_wrong = $&chain_off_wrong
echo chain_on_wrong = $&chain_on_wrong
echo worst_level_pct = $&worst_level_pct
echo idle_na = $&idle_na
echo chain_off_na = $&chain_off_na
echo chain_on_na = $&chain_on_na
.endc
.end
