* comparator: continuous-time comparator for the tuner's ramps, SEL high while INP is above INN
*
* Three resistor-loaded preamplifier stages feed a mirror-loaded stage, a
* common-source stage and two gates. A constant-gm bias sets the pairs' gm by a
* polysilicon resistor of the loads' kind, so each stage's gain is a resistor
* ratio and its time constant R_L C follows mostly the resistor corner.

.subckt comparator INP INN OUT EN VDD VSS

* Enable
XNE1 en_n EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPE1 en_n EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* Constant-gm bias, about 4 uA a branch at typical
XMB1 nb nb VSS VSS sg13_hv_nmos w=4u l=1u ng=1                ; the unit of every tail
XMB2 pb nb rs VSS sg13_hv_nmos w=16u l=1u ng=4               ; K = 4, gm of the unit about 1/R
XRB rs VSS VSS rppd w=1u l=80u                               ; about 21 kohm, rppd for its 10% corners and 170 ppm/K
XMP1 pb pb VDD VDD sg13_hv_pmos w=8u l=1u ng=1                ; long for the 1:1 copy
XMP2 nb pb VDD VDD sg13_hv_pmos w=8u l=1u ng=1
* Start-up: while nb is low the weak load lifts sn and MST pulls the PMOS diode on
XMSL sn en_n VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1          ; weak, about 0.3 uA while running
XMSD sn nb VSS VSS sg13_hv_nmos w=4u l=1u ng=1               ; as MB1, overpowers the load once the bias runs
XMST pb sn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1          ; off once sn falls
* Off: both bias gates to their rails, the start-up held off
XMOB nb en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOP pb EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMOS sn en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMO5 o5 en_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1        ; o5 floats once both its drivers are off, and at ss_hot it sat at 1.2 V with 23 uA through the output gate

* Preamplifier, stage 1
XM1A c1n INP t1 VSS sg13_hv_nmos w=16u l=1u ng=4             ; 16 um2 for about 2.5 mV sigma of offset
XM1B c1p INN t1 VSS sg13_hv_nmos w=16u l=1u ng=4
XM1C o1n VDD c1n VSS sg13_hv_nmos w=2u l=0.45u ng=2           ; cascode on VDD keeps the pair's drain and Miller charge off o1
XM1D o1p VDD c1p VSS sg13_hv_nmos w=2u l=0.45u ng=2
XM1T t1 nb VSS VSS sg13_hv_nmos w=8u l=1u ng=2                ; 2 units
XR1A VDD o1n VSS rppd w=0.5u l=90u                           ; about 47 kohm, a gain near 3
XR1B VDD o1p VSS rppd w=0.5u l=90u

* Stage 2
XM2A o2n o1p t2 VSS sg13_hv_nmos w=4u l=0.45u ng=2           ; small, it loads o1
XM2B o2p o1n t2 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM2T t2 nb VSS VSS sg13_hv_nmos w=8u l=1u ng=2
XR2A VDD o2n VSS rppd w=0.5u l=90u
XR2B VDD o2p VSS rppd w=0.5u l=90u

* Stage 3
XM3A o3n o2p t3 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM3B o3p o2n t3 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM3T t3 nb VSS VSS sg13_hv_nmos w=8u l=1u ng=2
XR3A VDD o3n VSS rppd w=0.5u l=90u
XR3B VDD o3p VSS rppd w=0.5u l=90u

* Mirror-loaded stage to one side, o4 low while INP is above INN
XM4A m4 o3n t4 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM4B o4 o3p t4 VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM4T t4 nb VSS VSS sg13_hv_nmos w=8u l=1u ng=2
XM4C m4 m4 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2              ; short for the mirror pole
XM4D o4 m4 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2

* Common-source stage to the rails
XM5P o5 o4 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1              ; half the mirror's width: less Miller charge on o4
XM5N o5 nb VSS VSS sg13_hv_nmos w=4u l=1u ng=1                ; one unit, o5's pull-down

* Output gates, OUT low while EN is low
XNG1 g5 o5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XPG1 g5 o5 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XNG2 OUT g5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNG3 OUT en_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPG2 pg2 g5 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1             ; NOR, two PMOS in series drive SEL and the shifter, about 30 fF
XPG3 OUT en_n pg2 VDD sg13_hv_pmos w=4u l=0.4u ng=1

.ends comparator
