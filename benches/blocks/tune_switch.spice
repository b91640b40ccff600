* tune_switch: on resistances, manual-mode drop and capacitance, C_T's hold, break before make, idle current
.include ../../spice/tune_switch.spice

.param vmid={vdd/2}
.param dv=25m
.csparam vsupply={vdd}
VDD vdd 0 {vdd}

* On resistance: every net on a source
* The terminals ride on a common level swept over VDD/2 and 0.15 V either side; one at a time
* is raised by 1 mV and the current is read at the far end of the path.
VRMID rmid 0 {vmid}
VRCM rcm rmid 0
VRDD rdd 0 {vdd}
VRX1 rx1 rcm 0
VRX2 rx2 rcm 0
VRY ry rcm 0
VRCT rct rcm 0
VRVP rvp rcm 0
VRVN rvn rcm 0
VRREF rref rcm 0
VRSEL rsel 0 0
VRTUNE rtune 0 0
VRRAMP rramp 0 0
VRAUTO rauto 0 0
XR rx1 rx2 ry rct rvp rvn rref rsel rtune rramp rauto rtuning rtrack rdd 0 tune_switch

* Manual mode: 2 uA out of YREF1, C_T on CT
VDDD ddd 0 {vdd}
VDMID dmid 0 {vmid}
VDCM dcm dmid 0
VDX1 dx1 dcm 0
VDX2 dx2 dcm 0
IDY dy 0 2u
VDVP dvp 0 {vmid+dv}
VDVN dvn 0 {vmid-dv}
XD dx1 dx2 dy dct dvp dvn dref 0 0 0 0 dtuning dtrack ddd 0 tune_switch
XDT1 dct 0 cap_cmim w=74u l=74u                      ; C_T, three units of C1
XDT2 dct 0 cap_cmim w=74u l=74u
XDT3 dct 0 cap_cmim w=74u l=74u

* Manual mode admittances, TUNE and RAMP high to show that AUTO gates them
VDDC cdd 0 {vdd}
VCX1 cx1 0 {vmid} ac 0
VCX2 cx2 0 {vmid} ac 0
VCY cy 0 {vmid} ac 0
VCVP cvp 0 {vmid+dv}
VCVN cvn 0 {vmid-dv}
VCON con 0 {vdd}
XC cx1 cx2 cy cct cvp cvn cref 0 con con 0 ctuning ctrack cdd 0 tune_switch
XCT1 cct 0 cap_cmim w=74u l=74u
XCT2 cct 0 cap_cmim w=74u l=74u
XCT3 cct 0 cap_cmim w=74u l=74u

* Manual mode as the filter has it: YREF1 hangs on X2 through its switch
VDDF fdd 0 {vdd}
VFX1 fx1 0 {vmid}
VFX2 fx2 0 {vmid} ac 1
VFVP fvp 0 {vmid+dv}
VFVN fvn 0 {vmid-dv}
XF fx1 fx2 fy fct fvp fvn fref 0 0 0 0 ftuning ftrack fdd 0 tune_switch
XFT1 fct 0 cap_cmim w=74u l=74u
XFT2 fct 0 cap_cmim w=74u l=74u
XFT3 fct 0 cap_cmim w=74u l=74u

* Sequence: manual, settling, ramp with SEL high, SEL low, settling, manual
* YREF1 and REF float on their loads, so their levels show which switch is on.
VDDT tdd 0 {vdd}
VTX1 tx1 0 {vmid}
VTX2 tx2 0 {vmid}
VTVP tvp 0 {vmid+dv}
VTVN tvn 0 {vmid-dv}
VTAUTO tauto 0 pwl(0 0 1u 0 1.0005u {vdd})
VTTUNE ttune 0 pwl(0 0 2u 0 2.0005u {vdd} 9u {vdd} 9.0005u 0)
VTRAMP tramp 0 pwl(0 0 4u 0 4.0005u {vdd} 8u {vdd} 8.0005u 0)
VTSEL tsel 0 pwl(0 {vdd} 6u {vdd} 6.0005u 0)
XT tx1 tx2 ty tct tvp tvn tref tsel ttune tramp tauto ttuning ttrack tdd 0 tune_switch
CTY ty 0 100f                                           ; the first conveyor's YREF and wiring
CTREF tref 0 30f                                        ; the comparator's input
XTT1 tct 0 cap_cmim w=74u l=74u
XTT2 tct 0 cap_cmim w=74u l=74u
XTT3 tct 0 cap_cmim w=74u l=74u

.control
set num_threads=1

* On resistances, each path at VDD/2 - 0.15 V, VDD/2 and VDD/2 + 0.15 V
* Manual mode: X2 to YREF1, X2 to CT through the hold
alter vrx2 dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vry)
let g = 1e9*i(vrct)/1m
let r_lo = r[0]
let r_mid = r[1]
let r_hi = r[2]
let g_lo = g[0]
let g_mid = g[1]
let g_hi = g[2]
echo r_x2_yref1_lo = $&r_lo
echo r_x2_yref1_mid = $&r_mid
echo r_x2_yref1_hi = $&r_hi
echo g_hold_ns_lo = $&g_lo
echo g_hold_ns_mid = $&g_mid
echo g_hold_ns_hi = $&g_hi
alter vrx2 dc = 0

* Settling: X1 to CT, and X2 still on YREF1
alter vrauto dc = $&vsupply
alter vrtune dc = $&vsupply
alter vrx1 dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vrct)
let r_lo = r[0]
let r_mid = r[1]
let r_hi = r[2]
echo r_x1_ct_lo = $&r_lo
echo r_x1_ct_mid = $&r_mid
echo r_x1_ct_hi = $&r_hi
alter vrx1 dc = 0
alter vrx2 dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vry)
let r_worst = vecmax(r)
echo r_x2_yref1_settle_max = $&r_worst
alter vrx2 dc = 0

* Ramp, SEL high: VP to YREF1, VN to REF
alter vrramp dc = $&vsupply
alter vrsel dc = $&vsupply
alter vrvp dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vry)
let r_lo = r[0]
let r_mid = r[1]
let r_hi = r[2]
echo r_vp_yref1_lo = $&r_lo
echo r_vp_yref1_mid = $&r_mid
echo r_vp_yref1_hi = $&r_hi
alter vrvp dc = 0
alter vrvn dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vrref)
let r_worst = vecmax(r)
echo r_vn_ref_max = $&r_worst
alter vrvn dc = 0

* Ramp, SEL low: VN to YREF1, VP to REF
alter vrsel dc = 0
alter vrvn dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vry)
let r_lo = r[0]
let r_mid = r[1]
let r_hi = r[2]
echo r_vn_yref1_lo = $&r_lo
echo r_vn_yref1_mid = $&r_mid
echo r_vn_yref1_hi = $&r_hi
alter vrvn dc = 0
alter vrvp dc = 1m
dc vrcm -0.15 0.15 0.15
let r = 1m/i(vrref)
let r_worst = vecmax(r)
echo r_vp_ref_max = $&r_worst
alter vrvp dc = 0

* Manual-mode drop of YREF1's 2 uA, worst over the range
dc vdcm -0.15 0.15 0.15
let d = 1000*abs(v(dy) - v(dx2))
let drop = vecmax(d)
echo yref1_drop_mv = $&drop

* Manual-mode capacitance at 10 MHz
* X1, X2 and YREF1 each driven while the others sit on sources, then X2 with YREF1 on it
alter vcx1 acmag = 1
ac lin 1 10meg 10meg
let c_x1 = 1e15*imag(-i(vcx1))/(2*pi*frequency)
let c_x2_total = 1e15*imag(-i(vfx2))/(2*pi*frequency)
let g_x2_total = 1e9*real(-i(vfx2))
echo c_x1_ff = $&c_x1
echo c_x2_with_yref1_ff = $&c_x2_total
echo g_x2_10meg_ns = $&g_x2_total
alter vcx1 acmag = 0
alter vcx2 acmag = 1
ac lin 1 10meg 10meg
let c_x2 = 1e15*imag(-i(vcx2))/(2*pi*frequency)
echo c_x2_ff = $&c_x2
alter vcx2 acmag = 0
alter vcy acmag = 1
ac lin 1 10meg 10meg
let c_y = 1e15*imag(-i(vcy))/(2*pi*frequency)
echo c_yref1_ff = $&c_y

* Sequence
tran 1n 10u
let vyt = v(ty)
let vrt = v(tref)
let idd = -1e6*i(vddt)
let mark = 1e30
let y_manual = mark
let y_settle = mark
let y_vp = mark
let y_vn = mark
let y_back = mark
let ref_vn = mark
let ref_vp = mark
let i_manual = mark
let i_settle = mark
let i_sel_high = mark
let i_sel_low = mark
let i_end = mark
meas tran y_manual find vyt at=0.9u
meas tran y_settle find vyt at=3.9u
meas tran y_vp find vyt at=5.9u
meas tran ref_vn find vrt at=5.9u
meas tran y_vn find vyt at=7.9u
meas tran ref_vp find vrt at=7.9u
meas tran y_back find vyt at=9.9u
meas tran i_manual avg idd from=0.5u to=0.95u
meas tran i_settle avg idd from=3.5u to=3.95u
meas tran i_sel_high avg idd from=5.5u to=5.95u
meas tran i_sel_low avg idd from=7.5u to=7.95u
meas tran i_end avg idd from=9.5u to=9.95u
* Break before make: the X2 switch's NMOS gate falls through mid-supply before a tap's rises, and the reverse
let x2_gate = v(xt.x2_on)
let tap_gate = v(xt.tap_p) + v(xt.tap_n)
let half = vsupply/2
let vm = vsupply/2
let t_x2_off = mark
let t_tap_on = mark
let t_tap_off = mark
let t_x2_on = mark
meas tran t_x2_off when x2_gate=half fall=1 from=3.9u
meas tran t_tap_on when tap_gate=half rise=1 from=3.9u
meas tran t_tap_off when tap_gate=half fall=1 from=7.9u
meas tran t_x2_on when x2_gate=half rise=1 from=7.9u
let checks = vector(16)
let checks[0] = y_manual
let checks[1] = y_settle
let checks[2] = y_vp
let checks[3] = y_vn
let checks[4] = y_back
let checks[5] = ref_vn
let checks[6] = ref_vp
let checks[7] = i_manual
let checks[8] = i_settle
let checks[9] = i_sel_high
let checks[10] = i_sel_low
let checks[11] = i_end
let checks[12] = t_x2_off
let checks[13] = t_tap_on
let checks[14] = t_tap_off
let checks[15] = t_x2_on
if vecmax(checks) ge mark
  echo a measure failed
  quit 1
end
let gap_on_ns = 1e9*(t_tap_on - t_x2_off)
let gap_off_ns = 1e9*(t_x2_on - t_tap_off)
echo bbm_ramp_rise_ns = $&gap_on_ns
echo bbm_ramp_fall_ns = $&gap_off_ns
let idd_all = abs(checks[7,11])
let idd_max = vecmax(idd_all)
echo idd_static_ua = $&idd_max

* Each state must put YREF1 and REF where the state says, within 2 mV
let e_manual = 1000*abs(y_manual - vm)
let e_settle = 1000*abs(y_settle - vm)
let e_vp = 1000*abs(y_vp - vm - 25m)
let e_vn = 1000*abs(y_vn - vm + 25m)
let e_back = 1000*abs(y_back - vm)
let e_ref_vn = 1000*abs(ref_vn - vm + 25m)
let e_ref_vp = 1000*abs(ref_vp - vm - 25m)
let e_all = vector(7)
let e_all[0] = e_manual
let e_all[1] = e_settle
let e_all[2] = e_vp
let e_all[3] = e_vn
let e_all[4] = e_back
let e_all[5] = e_ref_vn
let e_all[6] = e_ref_vp
let e_state = vecmax(e_all)
echo state_error_mv = $&e_state
if e_state gt 2
  echo a state put YREF1 or REF on the wrong net
  quit 1
end
.endc
.end
