* Model block: port admittances of one conveyor with every port held at half the supply
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice
.include block.spice

* Port sources, driven one at a time
VY y 0 dc {vdd/2} ac 0
VR yref 0 dc {vdd/2} ac 0
VX x 0 dc {vdd/2} ac 0
VZ z 0 dc {vdd/2} ac 0

* Bias pin injections, for the bias currents' share of the port noise
IIN1 0 ib1 dc 0 ac 0
IIN2 0 ib2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Each file holds the current into every port per volt on the driven port,
* or per ampere into the driven bias pin.
* ngspice's i(V) flows into the source, so the port takes -i(V).
foreach port VY VR VX VZ IIN1 IIN2
  alter $port ac = 1
  ac dec 20 10k 1g
  let re_y = real(-i(VY))
  let im_y = imag(-i(VY))
  let re_yref = real(-i(VR))
  let im_yref = imag(-i(VR))
  let re_x = real(-i(VX))
  let im_x = imag(-i(VX))
  let re_z = real(-i(VZ))
  let im_z = imag(-i(VZ))
  wrdata ports_{$port}.txt re_y im_y re_yref im_yref re_x im_x re_z im_z
  alter $port ac = 0
end
.endc
.end
