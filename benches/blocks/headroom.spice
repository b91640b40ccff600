* cvcii headroom: Vds - Vdsat of every bias source and sink over VDD/2 +- 0.3 V
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice

* Bias as the DAC and bias block give it at code 8 (IB1 at 10/8 and IB2 at five times the DAC current)
.param ib1=21.2u ib2=85u
VDD vdd 0 {vdd}
IB1 vdd ib1 {ib1}
IB2 vdd ib2 {ib2}

* Signal level, swept about VDD/2
* Y floats on its own follower, X follows YREF, Z carries no load.
VMID mid 0 {vdd/2}
VSWING yref mid 0
EX x 0 yref 0 1
XC y yref x z ib1 ib2 vdd 0 cvcii_core

* Without a start near X, the operating point can land with Z low and M8 off
.nodeset v(z)={vdd/2} v(y)={vdd/2}

.control
set num_threads=1
set nmos = ( xms1b xmc1b xmncb xmndb xms2b xmc2b xm2 xm6 )
set pmos = ( xmq1b xmpcb xmpdb xmq2b xm4 xm8 )
foreach device $nmos
  save @n.xc.xc.{$device}.nsg13_hv_nmos[vds] @n.xc.xc.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $pmos
  save @n.xc.xc.{$device}.nsg13_hv_pmos[vds] @n.xc.xc.{$device}.nsg13_hv_pmos[vdss]
end
dc VSWING -0.3 0.3 0.01

* Least margin over the signal swing of +-0.25 V
let worst_mv = 1e6
foreach device $nmos
  let margin = 1000*(@n.xc.xc.{$device}.nsg13_hv_nmos[vds] - @n.xc.xc.{$device}.nsg13_hv_nmos[vdss])
  meas dc least min margin from=-0.25 to=0.25
  echo margin_{$device}_mv = $&least
  if least < worst_mv
    let worst_mv = least
  end
end
foreach device $pmos
  let margin = 1000*(abs(@n.xc.xc.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xc.xc.{$device}.nsg13_hv_pmos[vdss]))
  meas dc least min margin from=-0.25 to=0.25
  echo margin_{$device}_mv = $&least
  if least < worst_mv
    let worst_mv = least
  end
end
echo worst_margin_mv = $&worst_mv

* Each source and sink needs 50 mV over the swing
let met = worst_mv >= 50
echo headroom_met = $&met
.endc
.end
