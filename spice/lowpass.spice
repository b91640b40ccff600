* lowpass: Texvell top, two-integrator loop of two cvcii with its DAC and bias

.subckt lowpass IN OUT BPP BPN IREF D0 D1 D2 D3 TUNE IBT X1 X2 YREF1 VDD VSS

* Tuning current
XDAC IREF D0 D1 D2 D3 iout VDD VSS tuning_dac
XBIAS iout ib1a ib2a ib1b ib2b ibp ibn IREF TUNE IBT VDD VSS bias_distribution

* Loop
* X2 feeds the second conveyor's YREF, so Z2 stays outside the loop and drives
* only the load. The first conveyor's YREF1 reaches X2 outside, through the
* tuner's switch, or directly where no tuner is present.
XCV1 IN YREF1 x1 z1 ib1a ib2a VDD VSS cvcii_core
XCV2 z1 x2 x2 OUT ib1b ib2b VDD VSS cvcii_core

* Integrating capacitors, 2.8:1, trimmed in the filter's top with the
* tuner's load on X1 and X2 for code 15 at 16.5 MHz or more at ss_hot,
* peaking at 0.8 dB or less and the band-pass gain inside -7.2 to -4.8 dB
* at every corner, for the conveyor at twice the current (design failures,
* Offset on its true spread)
XC1 x1 VSS cap_cmim w=74u l=74u                         ; 8.21 pF, C_T's unit
XC2 x2 VSS cap_cmim w=43.5u l=43.5u                     ; 2.84 pF

* Damping at large amplitude, a diode each way between X1 and X2
XD x1 x2 VSS damper

* Band-pass output, BPP - BPN = V(z1) - V(x2)
XBPP z1 BPP ibp VDD VSS follower
XBPN x2 BPN ibn VDD VSS follower

* Estimated wire loads
XW1 IN VSS cparasitic c=15f                             ; pin to Y1
XW2 x1 VSS cparasitic c=25f                             ; X1 to C1 and the follower
XW3 z1 VSS cparasitic c=25f                             ; Z1 beside Y2, and on to the BPP follower
XW4 x2 VSS cparasitic c=50f                             ; X2 to C2, both YREF pins and the BPN follower
XW5 OUT VSS cparasitic c=15f                            ; Z2 to the pin
XW6 iout VSS cparasitic c=20f                           ; DAC to bias
XW7 BPP VSS cparasitic c=15f                            ; follower to the pin
XW8 BPN VSS cparasitic c=15f

.ends lowpass
