* Model block: DC transfer curves of the current follower and the voltage follower
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice
.include block.spice

* Z is left open, as the voltage follower's curve is taken unloaded
VY y 0 dc {vdd/2}
VR yref 0 dc {vdd/2}
VX x 0 dc {vdd/2}
.nodeset v(z)={vdd/2}
.csparam half={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Current follower, Y swept 200 mV either side of YREF
let low = half - 0.2
let high = half + 0.2
dc VY $&low $&high 2m
let u = v(y) - half
let i_y = -i(VY)
let i_x = i(VX)
wrdata transfer_cf.txt u i_y i_x

* Voltage follower, X swept 500 mV either side
let low = half - 0.5
let high = half + 0.5
dc VX $&low $&high 5m
let u = v(x) - half
let v_z = v(z) - half
wrdata transfer_vf.txt u v_z
.endc
.end
