* cvcii: class-AB current-controlled second-generation voltage conveyor, VCII+
*
* Every mirror and bias copy is a self-cascode composite, a driver at the rail
* (a) in triode under a wider cascode (b) sharing its gate. Bias copies carry
* no signal and get long drivers, the signal mirrors short ones for speed.

.subckt cvcii Y YREF X Z IB1 IB2 VDD VSS

* IB1 bias: sink into the PMOS diode branch, source for M1
XMB1A nb1m IB1 VSS VSS sg13_hv_nmos w=8u l=2u ng=2      ; long driver for copy accuracy, wide for headroom at ss_cold; IB1 runs at twice the first cut's current, for the offset
XMB1B IB1 IB1 nb1m VSS sg13_hv_nmos w=32u l=0.45u ng=4   ; cascode, W/L 18x the driver
XMS1A ns1m IB1 VSS VSS sg13_hv_nmos w=8u l=2u ng=2      ; M3 sink, 1:1 with IB1
XMS1B B IB1 ns1m VSS sg13_hv_nmos w=32u l=0.45u ng=4
XMC1A nc1m IB1 VSS VSS sg13_hv_nmos w=8u l=2u ng=2      ; copy into the PMOS diode
XMC1B pb1 IB1 nc1m VSS sg13_hv_nmos w=32u l=0.45u ng=4
XMP1A pp1m pb1 VDD VDD sg13_hv_pmos w=16u l=2u ng=2      ; PMOS diode, 2x NMOS width for mobility, W/L 20x in the cascode
XMP1B pb1 pb1 pp1m VDD sg13_hv_pmos w=64u l=0.4u ng=8
XMQ1A pq1m pb1 VDD VDD sg13_hv_pmos w=16u l=2u ng=2      ; M1 source, 1:1
XMQ1B A pb1 pq1m VDD sg13_hv_pmos w=64u l=0.4u ng=8

* Class-AB current follower, translinear loop M1 M3 M2 M4
XM1 A A YREF YREF sg13_hv_nmos w=32u l=0.9u ng=4        ; isolated well on its source, moderate inversion at 21 uA; L = 0.9 um cuts the DIBL that ran M2 short at low VDS
XM3 B B YREF YREF sg13_hv_pmos w=32u l=0.4u ng=4        ; well on its source, 2x M1 for mobility
XM2 ga A Y Y sg13_hv_nmos w=34u l=0.9u ng=4             ; 6% wider than M1 to centre the offset that its lower drain voltage leaves, R_Y about 1.7 kohm with M4 at code 8
XM4 gb B Y Y sg13_hv_pmos w=32u l=0.4u ng=4             ; matched to M3

* First mirror level, I_D2 down and I_D4 up
XMPAA ppam ga VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2      ; short, the mirror pole must clear 15x the corner
XMPAB ga ga ppam VDD sg13_hv_pmos w=12u l=0.4u ng=2      ; diode for I_D2, W/L 3x the driver
XMPCA ppcm ga VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2
XMPCB gc ga ppcm VDD sg13_hv_pmos w=12u l=0.4u ng=2      ; I_D2 into the NMOS diode
XMNAA nnam gb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2     ; short, as the PMOS side
XMNAB gb gb nnam VSS sg13_hv_nmos w=6u l=0.45u ng=2      ; diode for I_D4, W/L 3x the driver
XMNCA nncm gb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMNCB gd gb nncm VSS sg13_hv_nmos w=6u l=0.45u ng=2      ; I_D4 out of the PMOS diode

* Second mirror level, X sources I_D4 and sinks I_D2
XMNBA nnbm gc VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMNBB gc gc nnbm VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMNDA nndm gc VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMNDB X gc nndm VSS sg13_hv_nmos w=6u l=0.45u ng=2       ; sinks I_D2 from X
XMPBA ppbm gd VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2
XMPBB gd gd ppbm VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMPDA ppdm gd VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2
XMPDB X gd ppdm VDD sg13_hv_pmos w=12u l=0.4u ng=2       ; sources I_D4 into X

* IB2 bias at a quarter, for the voltage follower's diodes
XMB2A nb2m IB2 VSS VSS sg13_hv_nmos w=64u l=2u ng=8     ; 4 units of the quarter copies below, all wide for the copies' headroom at ss_cold
XMB2B IB2 IB2 nb2m VSS sg13_hv_nmos w=256u l=0.45u ng=16
XMS2A ns2m IB2 VSS VSS sg13_hv_nmos w=16u l=2u ng=2      ; M7 sink, IB2/4
XMS2B D IB2 ns2m VSS sg13_hv_nmos w=64u l=0.45u ng=4
XMC2A nc2m IB2 VSS VSS sg13_hv_nmos w=16u l=2u ng=2      ; IB2/4 into the PMOS diode
XMC2B pb2 IB2 nc2m VSS sg13_hv_nmos w=64u l=0.45u ng=4
XMP2A pp2m pb2 VDD VDD sg13_hv_pmos w=32u l=2u ng=4
XMP2B pb2 pb2 pp2m VDD sg13_hv_pmos w=128u l=0.4u ng=16
XMQ2A pq2m pb2 VDD VDD sg13_hv_pmos w=32u l=2u ng=4      ; M5 source, IB2/4
XMQ2B C pb2 pq2m VDD sg13_hv_pmos w=128u l=0.4u ng=16

* Class-AB voltage follower, output pair at 4x the diodes
XM5 C C X X sg13_hv_nmos w=8u l=0.9u ng=2               ; isolated well on X, long L halves the follower's offset
XM7 D D X X sg13_hv_pmos w=12u l=0.6u ng=3              ; well on X, shorter than M5 to balance the two sides' CLM
XM6 VDD C Z Z sg13_hv_nmos w=32u l=0.9u ng=8            ; 4x M5, R_Z with M8
XM8 VSS D Z Z sg13_hv_pmos w=52u l=0.6u ng=13           ; 4.33x M7, cancels about 4 mV of the NMOS side's stronger CLM

.ends cvcii
