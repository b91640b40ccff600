* level_down: 3.3 V to the 1.2 V logic

.subckt level_down A Y VDDL VDD VSS

* Inverter on VDD
XMPA AN A VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMNA AN A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1             ; pulls AN down fast, since the next stage trips low

* Inverter on VDDL, gates at 3.3 V levels
XMPY Y AN VDDL VDDL sg13_hv_pmos w=4u l=0.4u ng=1           ; well on VDDL, with only VDDL of gate drive
XMNY Y AN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1           ; narrow, to raise the trip point toward the middle of AN's swing

.ends level_down
