* lowpass: Texvell top, two-integrator loop of two cvcii with its DAC and bias

.subckt lowpass IN OUT IREF D0 D1 D2 D3 VDD VSS

* Tuning current
XDAC IREF D0 D1 D2 D3 iout VDD VSS tuning_dac
XBIAS iout ib1a ib2a ib1b ib2b VDD VSS bias_distribution

* Loop
* X2 feeds both YREF pins, so Z2 stays outside the loop and drives only the load.
XCV1 IN x2 x1 z1 ib1a ib2a VDD VSS cvcii_core
XCV2 z1 x2 x2 OUT ib1b ib2b VDD VSS cvcii_core

* Integrating capacitors, 2.6:1, the conveyors add Q
XC1 x1 VSS cap_cmim w=55.3u l=55.3u                     ; 4.59 pF
XC2 x2 VSS cap_cmim w=34.3u l=34.3u                     ; 1.76 pF

* Estimated wire loads
XW1 IN VSS cparasitic c=15f                             ; pin to Y1
XW2 x1 VSS cparasitic c=25f                             ; X1 to C1 and the follower
XW3 z1 VSS cparasitic c=15f                             ; short, Z1 sits beside Y2
XW4 x2 VSS cparasitic c=40f                             ; X2 to C2 and both YREF pins
XW5 OUT VSS cparasitic c=15f                            ; Z2 to the pin
XW6 iout VSS cparasitic c=20f                           ; DAC to bias

.ends lowpass
