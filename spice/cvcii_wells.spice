* cvcii_wells: substrate junctions of the conveyor's wells, which Magic does not extract
* Interim sizes from the schematic's well estimates; layout/cvcii.py writes this file once the conveyor is drawn.

.subckt cvcii_wells Y YREF X Z VDD VSS

* Isolated p-wells of M1, M2, M5, M6, ring on VDD
* w and l are the outside of the ring, as the kit's isolbox takes them.
XISO1 YREF VDD VSS isolbox w=8u l=7u
XISO2 Y VDD VSS isolbox w=8u l=7u
XISO5 X VDD VSS isolbox w=9u l=6u
XISO6 Z VDD VSS isolbox w=18u l=8u

* N-wells of M3, M4, M7, M8 on their sources
* The kit has no plain n-well diode. An isolbox with its p-well tied to its
* n-well leaves only the n-well to substrate diode, which stands in.
XWN3 YREF YREF VSS isolbox w=10u l=7u
XWN4 Y Y VSS isolbox w=10u l=7u
XWN7 X X VSS isolbox w=8u l=6u
XWN8 Z Z VSS isolbox w=20u l=10u

.ends cvcii_wells
