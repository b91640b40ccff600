* follower: class-AB voltage follower for the band-pass outputs, the conveyor's X-to-Z stage

.subckt follower IN OUT IB VDD VSS

* IB bias, the conveyor's quarter copies at 1:1
XMBA nbm IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2         ; IB arrives at a quarter of IB2, so the diode is one unit and saves 0.75 IB2
XMBB IB IB nbm VSS sg13_hv_nmos w=32u l=0.45u ng=4
XMSA nsm IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2         ; M7 sink, IB
XMSB D IB nsm VSS sg13_hv_nmos w=32u l=0.45u ng=4
XMCA ncm IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2         ; IB into the PMOS diode
XMCB pb IB ncm VSS sg13_hv_nmos w=24u l=0.45u ng=3      ; 3 fingers, not 4: its drain sits about 1.3 V above the M7 sink's, and the narrower cascode roughly halves the excess that IN draws
XMPA ppm pb VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XMPB pb pb ppm VDD sg13_hv_pmos w=64u l=0.4u ng=8
XMQA pqm pb VDD VDD sg13_hv_pmos w=16u l=2u ng=2         ; M5 source, IB
XMQB C pb pqm VDD sg13_hv_pmos w=64u l=0.4u ng=8

* Class-AB follower, output pair at 5x the diodes
XM5 C C IN OUT sg13_hv_nmos w=8u l=0.9u ng=2            ; isolated well on OUT, which follows IN, so its junction loads OUT and not IN; long L halves the offset
XM7 D D IN OUT sg13_hv_pmos w=12u l=0.6u ng=3           ; well on OUT like M5, shorter than M5 to balance the two sides' CLM
XM6 VDD C OUT OUT sg13_hv_nmos w=40u l=0.9u ng=10       ; 5x M5, not the conveyor's 4x: the pole into 2 pF clears 5 times the corner at ff_cold
XM8 VSS D OUT OUT sg13_hv_pmos w=64u l=0.6u ng=16       ; 5.33x M7, centres the offset over codes and corners

* Well junctions
* Estimated per finger from the conveyor's drawn wells of the same devices, until the follower is drawn.
* w and l are the outside of the ring, as the kit's isolbox takes them.
XISO5 OUT VDD VSS isolbox w=7.70u l=9.78u                ; p-well of M5, ring on VDD
XISO6 OUT VDD VSS isolbox w=7.70u l=20.02u              ; p-well of M6, 1.28 um a finger beyond the conveyor's 8
XWN7 OUT OUT VSS isolbox w=5.60u l=7.46u                  ; n-well of M7, an isolbox with its p-well on its n-well stands in
XWN8 OUT OUT VSS isolbox w=5.60u l=20.20u               ; n-well of M8, 0.98 um a finger beyond the conveyor's 13

* Estimated wire loads
XWC C VSS cparasitic c=5f                               ; MQB in the PMOS band to M5 and M6 in the middle band
XWD D VSS cparasitic c=5f                               ; MSB in the NMOS band to M7 and M8 in the middle band
XWO OUT VSS cparasitic c=5f                             ; sources of M6 and M8 along their wells

.ends follower
