* cvcii_wells: written by layout/cvcii.py from the drawn wells of cvcii, do not edit
* Substrate junctions of the conveyor's wells, which Magic does not extract

.subckt cvcii_wells Y YREF X Z VDD VSS

* Isolated p-wells of M1, M2, M5, M6, ring on VDD
* w and l are the outside of the ring, the drawn p-well plus 2.1 um, as the kit's isolbox takes them.
XISO1 YREF VDD VSS isolbox w=11.70u l=12.34u
XISO2 Y VDD VSS isolbox w=12.20u l=12.34u
XISO5 X VDD VSS isolbox w=7.70u l=9.78u
XISO6 Z VDD VSS isolbox w=7.70u l=17.46u

* N-wells of M3, M4, M7, M8 on their sources
* The kit has no plain n-well diode. An isolbox with its p-well tied to its
* n-well leaves only the n-well to substrate diode, which stands in, sized on the drawn n-well.
XWN3 YREF YREF VSS isolbox w=9.60u l=7.24u
XWN4 Y Y VSS isolbox w=9.60u l=7.24u
XWN7 X X VSS isolbox w=5.60u l=8.26u
XWN8 Z Z VSS isolbox w=5.60u l=18.06u

.ends cvcii_wells
