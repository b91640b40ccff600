* Model block fixture: one conveyor on the DAC and bias block at a tuning code

* Tuning code, as in the filter's fixture
.param code=8
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
EB0 d0s 0 vdd 0 {bit0}
EB1 d1s 0 vdd 0 {bit1}
EB2 d2s 0 vdd 0 {bit2}
EB3 d3s 0 vdd 0 {bit3}
RB0 d0s d0 10k
RB1 d1s d1 10k
RB2 d2s d2 10k
RB3 d3s d3 10k

* Bias chain
VDD vdd 0 {vdd}
IREF vdd iref 10u
XDAC iref d0 d1 d2 d3 iout vdd 0 tuning_dac
XBIAS iout ib1a ib2a ib1b ib2b ibp ibn iref 0 0 vdd 0 bias_distribution
XW6 iout 0 cparasitic c=20f

* The conveyor under test takes the first conveyor's pins, through sense sources
* that read its bias currents
VIB1 ib1a ib1 0
VIB2 ib2a ib2 0
XC y yref x z ib1 ib2 vdd 0 cvcii_core

* The second conveyor loads the other pins, its signal ports held as in the loop
VLOOP mid 0 {vdd/2}
XL mid mid mid zl ib1b ib2b vdd 0 cvcii_core
CLOAD zl 0 2p

* The band-pass followers load their bias copies
XFP mid bpp ibp vdd 0 follower
XFN mid bpn ibn vdd 0 follower
CBPP bpp 0 2p
CBPN bpn 0 2p
