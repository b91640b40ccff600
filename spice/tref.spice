* tref: hold on X2, unity-gain buffer and floating ladder for the tuner's taps V_Z +- dV

.subckt tref X2 TRACK EN VP VN IBT VDD VSS

* Control inverters
XTBN tb TRACK VSS VSS sg13_hv_nmos w=0.6u l=0.45u      ; TRACK inverted for the PMOS half and the NMOS dummy
XTBP tb TRACK VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XTDN td tb VSS VSS sg13_hv_nmos w=0.6u l=0.45u         ; delayed TRACK for the PMOS dummy, which must turn on after the PMOS half is off
XTDP td tb VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XENN enb EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u        ; EN inverted for the off switches
XENP enb EN VDD VDD sg13_hv_pmos w=1.2u l=0.4u

* Hold
XSN X2 TRACK hold VSS sg13_hv_nmos w=0.6u l=0.45u      ; minimum size, its junction adds about 1 fF to C2 in manual mode
XSP X2 tb hold VDD sg13_hv_pmos w=0.6u l=0.4u          ; PMOS half keeps the on-resistance low at the top of X2's range at VDD 3.0 V
XDN hold tb hold VSS sg13_hv_nmos w=0.3u l=0.45u       ; half-size dummy, takes back the NMOS half's channel charge and overlap kick
XDP hold td hold VDD sg13_hv_pmos w=0.3u l=0.4u        ; half-size dummy of the PMOS half
XCH hold VSS cap_cmim w=26u l=26u                      ; 1 pF: charge injection and droop stay far below a mV, and R_on C_H is some ns

* IBT bias
XNDA ndm IBT VSS VSS sg13_hv_nmos w=4u l=4u            ; IBT diode unit, 5 uA; long driver for copy accuracy
XNDB IBT IBT ndm VSS sg13_hv_nmos w=8u l=0.9u          ; cascode at 0.9 um: at 0.45 um the copies ran a few % high at their higher drain voltages
XNOFF IBT enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u      ; EN low: holds every NMOS copy off
XNPA npm IBT VSS VSS sg13_hv_nmos w=4u l=4u            ; 1:1 copy into the PMOS diode
XNPB pb IBT npm VSS sg13_hv_nmos w=8u l=0.9u
XPDA pdm pb VDD VDD sg13_hv_pmos w=8u l=4u             ; PMOS diode unit, 5 uA, long driver for matching
XPDB pb pb pdm VDD sg13_hv_pmos w=16u l=0.4u
XPOFF pb EN VDD VDD sg13_hv_pmos w=0.6u l=0.4u         ; EN low: holds every PMOS copy off

* Idle state
* With EN low the held node and the ladder would float, and a DC operating
* point of the filter in manual mode could not converge. The held node
* follows X2 through megaohms, so C_H holds X2's voltage when a search
* begins and does not kick the loop; the ladder sits at VSS.
XHIDLE X2 EN hold VDD sg13_hv_pmos w=0.3u l=6u         ; weak, its 1 pF behind megaohms loads X2 by under 0.1 fF at the corner
XZOFF vz enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u       ; VP and VN follow through the ladder

* Ladder
XPLA plm pb VDD VDD sg13_hv_pmos w=32u l=4u ng=4       ; ladder source, 4 units, 20 uA into VP
XPLB VP pb plm VDD sg13_hv_pmos w=64u l=0.4u ng=8
XRP VP vz VSS rppd w=2u l=9.5u                         ; 1.25 kohm, dV = 25 mV at 20 uA; YREF1's bias-mismatch current adds only 1.25 mV per uA to V_d; rppd for its low temperature coefficient
XRN vz VN VSS rppd w=2u l=9.5u                         ; matched to XRP
XNLA nlm IBT VSS VSS sg13_hv_nmos w=16u l=4u ng=4      ; ladder sink, 4 units, 20 uA out of VN
XNLB VN IBT nlm VSS sg13_hv_nmos w=32u l=0.9u ng=4

* Buffer
XPTA ptm pb VDD VDD sg13_hv_pmos w=24u l=4u ng=3       ; tail, 3 units, 15 uA
XPTB ns pb ptm VDD sg13_hv_pmos w=48u l=0.4u ng=6
XIM n1 vz ns ns sg13_hv_pmos w=32u l=2u ng=8           ; well on the common source, large for matching
XIP n2 hold ns ns sg13_hv_pmos w=32u l=2u ng=8         ; matched to XIM, its gate sits on C_H
XML n1 n1 VSS VSS sg13_hv_nmos w=8u l=8u ng=2          ; long mirror: its threshold mismatch dominated the offset at 4 um by 4 um
XMR n2 n1 VSS VSS sg13_hv_nmos w=8u l=8u ng=2          ; matched to XML
XMOFF n2 enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u       ; EN low: holds the output device off
XO vz n2 VSS VSS sg13_hv_nmos w=4u l=1u                ; short, so its gate does not load the first stage; its Vgs error is divided by the first stage's gain
XPOA pom pb VDD VDD sg13_hv_pmos w=32u l=4u ng=4       ; output stage current, 4 units, 20 uA
XPOB vz pb pom VDD sg13_hv_pmos w=64u l=0.4u ng=8
XRC n2 nc VSS rppd w=1u l=160u                         ; about 40 kohm, its zero restores the phase margin lost to the ladder's load
XCC nc vz cap_cmim w=11u l=11u                         ; 180 fF, sets the loop's crossover near 50 MHz

.ends tref
