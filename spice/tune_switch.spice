* tune_switch: the tuner's switches on X1, X2 and YREF1, and the comparator's reference
*
* AUTO gates every switch, so with AUTO low the loop is closed (YREF1 on X2)
* and C_T is off X1 whatever TUNE and RAMP do. The switches are mostly NMOS:
* at mid-supply an hv PMOS conducts about five times less per um than an hv
* NMOS for about the same junction, and the PMOS only helps at the top of the range.

.subckt tune_switch X1 X2 YREF1 CT VP VN REF SEL TUNE RAMP AUTO TUNING TRACK VDD VSS

* tuning = TUNE and AUTO
XNTA tuning_n TUNE ntm VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNTB ntm AUTO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPTA tuning_n TUNE VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XPTB tuning_n AUTO VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XNTI tuning tuning_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPTI tuning tuning_n VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* TUNING out, for tref, the comparator and the bias block's ladder copy
XNTO TUNING tuning_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPTO TUNING tuning_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* TRACK = tuning and not RAMP, the hold's gate
* It falls one gate after ramping rises, two before the X2 switch opens, so
* C_H has let go of X2 before YREF1 leaves it.
XNKA TRACK tuning_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; NOR2 of tuning_n and ramping
XNKB TRACK ramping VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPKA pk1 tuning_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPKB TRACK ramping pk1 VDD sg13_hv_pmos w=1u l=0.4u ng=1

* ramping = RAMP and tuning
XNRA ramping_n RAMP nrm VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNRB nrm tuning VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPRA ramping_n RAMP VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XPRB ramping_n tuning VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XNRI ramping ramping_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPRI ramping ramping_n VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1

* SEL buffer
* SEL sees one small inverter, since it is the comparator's output.
XNS1 select_n SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPS1 select_n SEL VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XNS2 select select_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPS2 select select_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Break before make between X2 and the taps
* Each side turns on only once the other side's last gate driver is off:
* the X2 side waits for both tap NMOS gates to fall, the tap side for the X2 NMOS gate.
XNA1 x2_on0 ramping VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1          ; NOR3 of ramping and both tap gates
XNA2 x2_on0 tap_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNA3 x2_on0 tap_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPA1 pa1 ramping VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPA2 pa2 tap_p pa1 VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPA3 x2_on0 tap_n pa2 VDD sg13_hv_pmos w=1u l=0.4u ng=1
XNA4 x2_off x2_on0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1          ; PMOS gate of the X2 switch
XPA4 x2_off x2_on0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNA5 x2_on x2_off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1           ; NMOS gate of the X2 switch
XPA5 x2_on x2_off VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNB1 taps_on ramping_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1       ; NOR2 of ramping_n and the X2 gate
XNB2 taps_on x2_on VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPB1 pb1 ramping_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPB2 taps_on x2_on pb1 VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Tap gates, VP while SEL is high and VN while it is low
XNC1 tap_p_off taps_on ncm1 VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND2, PMOS gate of the VP switch
XNC2 ncm1 select VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPC1 tap_p_off taps_on VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPC2 tap_p_off select VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XNC3 tap_p tap_p_off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; NMOS gate of the VP switch
XPC3 tap_p tap_p_off VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XND1 tap_n_off taps_on ndm1 VSS sg13_hv_nmos w=1u l=0.45u ng=1     ; NAND2, PMOS gate of the VN switch
XND2 ndm1 select_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPD1 tap_n_off taps_on VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPD2 tap_n_off select_n VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XND3 tap_n tap_n_off VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; NMOS gate of the VN switch
XPD3 tap_n tap_n_off VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* YREF1 switches
* The drain, the shared middle diffusion of an even finger count, is the smaller junction: it sits on YREF1 and X2.
XSXN YREF1 x2_on X2 VSS sg13_hv_nmos w=24u l=0.45u ng=4           ; 2 uA of YREF1 current drops under 1 mV up to ss_hot at the top of the range
XSXP YREF1 x2_off X2 VDD sg13_hv_pmos w=4u l=0.4u ng=2             ; keeps the top of the range
XSPN YREF1 tap_p VP VSS sg13_hv_nmos w=12u l=0.45u ng=4           ; half the X2 switch: its drop only shifts both ramps, and YREF1 keeps less junction
XSPP YREF1 tap_p_off VP VDD sg13_hv_pmos w=2u l=0.4u ng=2
XSNN YREF1 tap_n VN VSS sg13_hv_nmos w=12u l=0.45u ng=4
XSNP YREF1 tap_n_off VN VDD sg13_hv_pmos w=2u l=0.4u ng=2

* C_T switch
XSTN X1 tuning CT VSS sg13_hv_nmos w=32u l=0.45u ng=4                ; R_on C1 C_T/(C1 + C_T) under 1 ns, X1 on the drain
XSTP X1 tuning_n CT VDD sg13_hv_pmos w=4u l=0.4u ng=2              ; keeps the top of the range
XSH X2 tuning CT VDD sg13_hv_pmos w=0.3u l=6u ng=1                 ; holds C_T's plate at X2 while idle: 0.8 to 26 megaohms, C_T settles within 0.4 ms

* Comparator reference, VN while SEL is high and VP while it is low
XRNN REF select VN VSS sg13_hv_nmos w=2u l=0.45u ng=1                 ; drives only the comparator's gate
XRNP REF select_n VN VDD sg13_hv_pmos w=2u l=0.4u ng=1
XRPN REF select_n VP VSS sg13_hv_nmos w=2u l=0.45u ng=1
XRPP REF select VP VDD sg13_hv_pmos w=2u l=0.4u ng=1

.ends tune_switch
