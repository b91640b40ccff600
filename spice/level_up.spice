* level_up: 1.2 V logic to 3.3 V, low while the logic supply is absent

.subckt level_up A Y VDDL VDD VSS

* Input inverter on VDDL
XMPI AN A VDDL VDDL sg13_hv_pmos w=3u l=0.4u ng=1          ; well on VDDL, since a well on VDD leaves it nearly off at 1.08 V; wide for 7 uA/um at ss_cold
XMNI AN A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1            ; the hv NMOS gives over 20 uA/um at 1.08 V

* Cross-coupled stage
XMN1 P A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1             ; gate at VDDL only, wide enough to overcome MP1 at ss_hot
XMN2 Q AN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1             ; as MN1
XMP1 P Q VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1            ; long and narrow, so the pull-downs win with their small gate drive
XMP2 Q P VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1            ; as MP1

* Output inverter
XMPO Y P VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1              ; about 1 ns into 30 fF at ss_hot
XMNO Y P VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1             ; trips low on P, since P rises through the weak MP1

* Supply detector
* ABSENT rises while VDDL is absent and pulls Q low, which sets P high and Y low.
* MPS has its source on a stack of two diodes, so that with VDDL present its
* gate drive stays below threshold and the detector draws only leakage. Once
* ABSENT passes the inverter's threshold, MK holds it at VDD.
XMD1 S1 S1 VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1             ; two diodes, not three: with three, Y was still high 12 us after VDDL fell (the level_up bench at ss_cold)
XMD2 S2 S2 S1 VDD sg13_hv_pmos w=0.3u l=1u ng=1
XMPS ABSENT VDDL S2 VDD sg13_hv_pmos w=0.3u l=1u ng=1         ; well on VDD, whose body effect keeps it off with VDDL present
XMNS ABSENT VDDL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1        ; overcomes MK and the stack well below 1.08 V: at 0.5 um, ABSENT fell only at VDDL near 1.05 V at ss_cold (the level_up bench)
XMIP PRESENT ABSENT VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMIN PRESENT ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1        ; drives MK's gate only
XMK ABSENT PRESENT VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1        ; weak keeper
XMN3 Q ABSENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1         ; with ABSENT at VDD, several times MP2's current

.ends level_up
