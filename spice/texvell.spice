* texvell: the filter's top, the low-pass with its followers, C_T and the tuner's analog blocks

.subckt texvell IN OUT BPP BPN IREF D0 D1 D2 D3 AUTO CODE0 CODE1 CODE2 CODE3 TUNE RAMP DONE SEL VDDL VDD VSS

* Filter
XLP IN OUT BPP BPN IREF b0 b1 b2 b3 tuning ibt x1 x2 yref1 VDD VSS lowpass

* C_T, three units of C1
XCT1 ct VSS cap_cmim w=74u l=74u
XCT2 ct VSS cap_cmim w=74u l=74u
XCT3 ct VSS cap_cmim w=74u l=74u

* Tuner
XT x1 x2 yref1 ct ibt tuning D0 D1 D2 D3 b0 b1 b2 b3 AUTO CODE0 CODE1 CODE2 CODE3 TUNE RAMP DONE SEL VDDL VDD VSS tuner_analog

* Estimated wire loads
XW1 x1 VSS cparasitic c=15f                             ; X1 on to C_T's switch
XW2 x2 VSS cparasitic c=20f                             ; X2 on to the YREF1 switch and the hold
XW3 yref1 VSS cparasitic c=15f                          ; YREF1 switch to the first conveyor
XW4 ct VSS cparasitic c=20f                             ; C_T's plate to its switch and the comparator
XW5 ibt VSS cparasitic c=10f                            ; bias block to tref

.ends texvell
