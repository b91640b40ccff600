* tuner_analog: the tuner's switches, reference, comparator, level shifters and code selector

.subckt tuner_analog X1 X2 YREF1 CT IBT TUNING D0 D1 D2 D3 B0 B1 B2 B3 AUTO CODE0 CODE1 CODE2 CODE3 TUNE RAMP DONE SEL VDDL VDD VSS

* Switches, hold and ladder, comparator
XSW X1 X2 YREF1 CT vp vn ref sel_h tune_h ramp_h AUTO TUNING track VDD VSS tune_switch
XREF X2 track TUNING vp vn IBT VDD VSS tref
XCMP CT ref sel_h TUNING VDD VSS comparator

* Logic's outputs up to VDD, SEL down to VDDL
XUC0 CODE0 c0 VDDL VDD VSS level_up
XUC1 CODE1 c1 VDDL VDD VSS level_up
XUC2 CODE2 c2 VDDL VDD VSS level_up
XUC3 CODE3 c3 VDDL VDD VSS level_up
XUT TUNE tune_h VDDL VDD VSS level_up
XUR RAMP ramp_h VDDL VDD VSS level_up
XUD DONE done_h VDDL VDD VSS level_up
XDS sel_h SEL VDDL VDD VSS level_down

* DAC bits, the pins or the tuner's code
XSEL D0 D1 D2 D3 c0 c1 c2 c3 AUTO tune_h done_h B0 B1 B2 B3 VDD VSS code_select

* Estimated wire loads
XW1 sel_h VSS cparasitic c=30f                          ; comparator to the switches and the shifter
XW2 track VSS cparasitic c=10f

.ends tuner_analog
