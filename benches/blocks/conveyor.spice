* cvcii small signal: R_Y, R_Z, R_X, transfer error at 1 MHz, and the phase of beta and alpha at the corner
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice

* Bias as the DAC and bias block give it at this code
.param code=8 corner=16meg
.param iout={(1 + 2*code)*1u}
.csparam corner={corner}
* signoff sets a parameter only in a deck that names it in braces
.csparam code={code}
VDD vdd 0 {vdd}
IB1 vdd ib1 {iout*10/8}                 ; as bias_distribution: IB1 at 10/8 of the DAC current
IB2 vdd ib2 {5*iout}                    ; as bias_distribution: IB2 at 5x the DAC current

* Y driven as the loop drives it, X held, Z into the next Y's node
VREF yref 0 {vdd/2}
VY y 0 dc {vdd/2} ac 1
VX x 0 dc {vdd/2} ac 0
XC y yref x z ib1 ib2 vdd 0 cvcii_core
CZ z 0 50f
IZ 0 z dc 0 ac 0

* Without a start near X, the operating point can land with Z low and M8 off
.nodeset v(z)={vdd/2}

.control
set num_threads=1
ac dec 50 10k 10g

* Current follower
let admittance = -i(vy)
let beta = i(vx)/admittance[0]
let ry_kohm = 1e-3/mag(admittance[0])
let beta_low = mag(beta[0])
let beta_phase = 180/pi*cph(beta)
meas ac beta_phase_deg find beta_phase at=$&corner
echo r_y_kohm = $&ry_kohm
echo beta_low = $&beta_low
let beta_pole_mhz = corner/tan(-beta_phase_deg*pi/180)/1e6
echo beta_equivalent_pole_mhz = $&beta_pole_mhz
echo beta_phase_at_corner_deg = $&beta_phase_deg

* Error of beta, taken as the complex distance from 1 of the X current over the Y current
let beta_error = 100*mag(i(vx)/admittance - 1)
meas ac beta_error_pct find beta_error at=1meg
set beta_error_value = $&beta_error_pct

* Voltage follower and R_X
alter VY ac = 0
alter VX ac = 1
ac dec 50 10k 10g
let alpha = v(z)
let alpha_low = mag(alpha[0])
let alpha_phase = 180/pi*cph(alpha)
meas ac alpha_phase_deg find alpha_phase at=$&corner
let alpha_gain = vdb(alpha) - db(alpha_low)
meas ac alpha_f3db when alpha_gain=-3
let rx_kohm = 1e-3/mag(i(vx)[0])
echo alpha_low = $&alpha_low
echo r_x_kohm = $&rx_kohm
let alpha_pole_mhz = corner/tan(-alpha_phase_deg*pi/180)/1e6
echo alpha_equivalent_pole_mhz = $&alpha_pole_mhz
let alpha_f3db_mhz = alpha_f3db/1e6
echo alpha_f3db_mhz = $&alpha_f3db_mhz
echo alpha_phase_at_corner_deg = $&alpha_phase_deg

* Error of alpha, the complex distance from 1, and the larger of the two
let alpha_error = 100*mag(alpha - 1)
meas ac alpha_error_pct find alpha_error at=1meg
let transfer_error = $beta_error_value
if alpha_error_pct > transfer_error
  let transfer_error = alpha_error_pct
end
echo transfer_error_pct = $&transfer_error

* Z output resistance
alter VX ac = 0
alter IZ ac = 1
ac dec 10 10k 100k
let rz_kohm = vm(z)[0]/1000
echo r_z_kohm = $&rz_kohm
.endc
.end
