* code_select: the DAC's bits from the tuner's code while AUTO and TUNE or DONE, else from D0 to D3

.subckt code_select D0 D1 D2 D3 C0 C1 C2 C3 AUTO TUNE DONE B0 B1 B2 B3 VDD VSS

* USE_C from AUTO, TUNE and DONE
* USE_N is low only with AUTO high and TUNE or DONE high.
XMPA USE_N AUTO VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMPT NTD TUNE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMPD USE_N DONE NTD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMNA USE_N AUTO NA VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMNT NA TUNE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMND NA DONE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPU USE_C USE_N VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1      ; drives four AOI22 inputs
XMNU USE_C USE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Bit 0
XMP0A H0 C0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP0B H0 USE_C VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP0C BN0 D0 H0 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP0D BN0 USE_N H0 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN0A BN0 C0 L0C VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN0B L0C USE_C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN0C BN0 D0 L0D VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN0D L0D USE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP0O B0 BN0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN0O B0 BN0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Bit 1
XMP1A H1 C1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP1B H1 USE_C VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP1C BN1 D1 H1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP1D BN1 USE_N H1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN1A BN1 C1 L1C VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN1B L1C USE_C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN1C BN1 D1 L1D VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN1D L1D USE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP1O B1 BN1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN1O B1 BN1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Bit 2
XMP2A H2 C2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP2B H2 USE_C VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP2C BN2 D2 H2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP2D BN2 USE_N H2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN2A BN2 C2 L2C VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN2B L2C USE_C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN2C BN2 D2 L2D VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN2D L2D USE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP2O B2 BN2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN2O B2 BN2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Bit 3
XMP3A H3 C3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP3B H3 USE_C VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP3C BN3 D3 H3 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP3D BN3 USE_N H3 VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN3A BN3 C3 L3C VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN3B L3C USE_C VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN3C BN3 D3 L3D VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN3D L3D USE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP3O B3 BN3 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN3O B3 BN3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends code_select
