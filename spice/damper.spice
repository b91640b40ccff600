* damper: two PMOS diodes between the integrators' nodes, a damping path that grows with the amplitude
*
* At large amplitude the first conveyor's class-AB current grows about
* fourfold, while the second integrator's current falls as Z1 clips at the
* follower's headroom and lags. Without a path that grows with the
* amplitude the loop held a limit cycle at code 0 (design failures, Overload
* limit cycle at code 0). Past about 0.6 V between X1 and X2 a diode carries
* the first integrator's current on into C2, which both damps the first
* integrator and drives the second around the clipped follower.

.subckt damper X1 X2 VSS
XDA X2 X2 X1 X1 sg13_hv_pmos w=16u l=0.4u ng=2           ; X1 above X2, well on its source; about 20 uA at 0.8 V at ff_cold, under 0.1 uA at 0.3 V at ff_hot
XDB X1 X1 X2 X2 sg13_hv_pmos w=16u l=0.4u ng=2           ; X2 above X1, the same

* Well junctions
* Estimated from the conveyor's drawn n-well of M3, two of its four
* fingers, until the damper is drawn; an isolbox with its p-well on its
* n-well stands in for the n-well's diode to the substrate.
XWA X1 X1 VSS isolbox w=9.60u l=5.36u                    ; n-well of XDA on X1
XWB X2 X2 VSS isolbox w=9.60u l=5.36u                    ; n-well of XDB on X2

.ends damper
