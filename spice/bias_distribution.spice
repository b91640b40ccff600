* bias_distribution: PMOS self-cascode copies of the DAC current into the conveyors' and followers' bias pins, and of IREF into the tuner's ladder

.subckt bias_distribution IIN IB1A IB2A IB1B IB2B IBP IBN IREF TUNE IBT VDD VSS

* Input diode, 8 units
* A unit is a 2u/2u driver under an 8u/0.4u cascode (W/L 20x). Every copy
* uses the same finger widths, so the ratios hold over corners.
XMINA pin IIN VDD VDD sg13_hv_pmos w=16u l=2u ng=8       ; long driver for matching and 1/f noise
XMINB IIN IIN pin VDD sg13_hv_pmos w=64u l=0.4u ng=16

* IB1 copies, 10/8 of IIN
XM1AA p1a IIN VDD VDD sg13_hv_pmos w=20u l=2u ng=10      ; 21 uA at code 8, twice the first cut's current with the conveyor's devices twice as wide, for a third less offset
XM1AB IB1A IIN p1a VDD sg13_hv_pmos w=80u l=0.4u ng=20
XM1BA p1b IIN VDD VDD sg13_hv_pmos w=20u l=2u ng=10
XM1BB IB1B IIN p1b VDD sg13_hv_pmos w=80u l=0.4u ng=20

* IB2 copies, 5x IIN
XM2AA p2a IIN VDD VDD sg13_hv_pmos w=80u l=2u ng=40      ; 85 uA at code 8 sets R_Z, low enough beside R_Y at twice the IB1 current to hold the peaking under 0.8 dB; 5 uA at code 0 keeps the followers out of a slewing limit cycle
XM2AB IB2A IIN p2a VDD sg13_hv_pmos w=320u l=0.4u ng=80
XM2BA p2b IIN VDD VDD sg13_hv_pmos w=80u l=2u ng=40
XM2BB IB2B IIN p2b VDD sg13_hv_pmos w=320u l=0.4u ng=80

* Band-pass follower copies, 3/4 of IIN
XMPPA ppp IIN VDD VDD sg13_hv_pmos w=12u l=2u ng=6       ; the follower's quarter branches, so its pole tracks the corner as R_Z does
XMPPB IBP IIN ppp VDD sg13_hv_pmos w=48u l=0.4u ng=12
XMPNA ppn IIN VDD VDD sg13_hv_pmos w=12u l=2u ng=6
XMPNB IBN IIN ppn VDD sg13_hv_pmos w=48u l=0.4u ng=12

* Tuner ladder copy, IREF/2 while TUNE
* The ladder's current follows IREF, not the code, so the ramp taps keep
* their 25 mV at every trial code.
XMTNA ntn IREF VSS VSS sg13_hv_nmos w=5u l=8u ng=5      ; five of the DAC's reference units, IREF/10 each
XMTNB nts IREF ntn VSS sg13_hv_nmos w=15u l=4u ng=5     ; the units' cascode
XMTS ptd TUNE nts VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; off in manual mode, so the copy draws nothing
XMTDA ptm ptd VDD VDD sg13_hv_pmos w=4u l=2u ng=2       ; PMOS diode, two of the block's units at 2.5 uA
XMTDB ptd ptd ptm VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMTCA ptc ptd VDD VDD sg13_hv_pmos w=4u l=2u ng=2       ; 1:1 copy into the ladder's diode in tref
XMTCB IBT ptd ptc VDD sg13_hv_pmos w=16u l=0.4u ng=4

.ends bias_distribution
