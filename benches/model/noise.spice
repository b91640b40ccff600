* Model block: short-circuit noise currents at X, YREF and Z of one conveyor, and of its bias currents
.include ../../spice/cvcii_core.spice
.include ../../spice/cvcii.spice
.include ../../spice/cvcii_wells.spice
.include ../../spice/tuning_dac.spice
.include ../../spice/bias_distribution.spice
.include ../../spice/follower.spice
.include block.spice

VY y 0 dc {vdd/2} ac 1
VR yref 0 dc {vdd/2}
VX x 0 dc {vdd/2}
VZ z 0 dc {vdd/2}

* Noiseless 1 ohm transresistances, so each output reads a current in A
HX sense_x 0 VX 1
HR sense_yref 0 VR 1
HZ sense_z 0 VZ 1
HB1 sense_ib1 0 VIB1 1
HB2 sense_ib2 0 VIB2 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach port x yref z ib1 ib2
  noise v(sense_{$port}) VY dec 20 10k 10meg
  setplot noise1
  let density = onoise_spectrum
  wrdata noise_{$port}.txt density
  setplot const
  destroy all
end
.endc
.end
