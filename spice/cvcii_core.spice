* cvcii_core: one conveyor with the junctions of its wells

.subckt cvcii_core Y YREF X Z IB1 IB2 VDD VSS
XC Y YREF X Z IB1 IB2 VDD VSS cvcii
XW Y YREF X Z VDD VSS cvcii_wells
.ends cvcii_core
