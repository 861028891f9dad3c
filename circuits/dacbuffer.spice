* copy of the first stage's DAC controls for integrator3's Cy3 switches
* Two inverters a line keep the first stage's DAC logic at its own load. The copy lags by about 70 ps at ff_cold,
* which only delays Cy3's charge into a phase 2 that is already running and opens it well before phase 1's
* late lines rest it at VCM.
.subckt dacbuffer DP DPB DN DNB DYP DYPB DYN DYNB VDD VSS

* input inverters, about 10 fF on each first-stage line against its 80 fF
XMP1 dp_b DP VDD VDD sg13_hv_pmos w=4u l=0.4u
XMN1 dp_b DP VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP2 dpb_b DPB VDD VDD sg13_hv_pmos w=4u l=0.4u
XMN2 dpb_b DPB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP3 dn_b DN VDD VDD sg13_hv_pmos w=4u l=0.4u
XMN3 dn_b DN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP4 dnb_b DNB VDD VDD sg13_hv_pmos w=4u l=0.4u
XMN4 dnb_b DNB VSS VSS sg13_hv_nmos w=2u l=0.45u

* line drivers, two switch gates and the wire, about 30 fF each, fast so the copy lags little
XMP5 DYP dp_b VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN5 DYP dp_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP6 DYPB dpb_b VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN6 DYPB dpb_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP7 DYN dn_b VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN7 DYN dn_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP8 DYNB dnb_b VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN8 DYNB dnb_b VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
.ends
