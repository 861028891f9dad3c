* cmfb: switched-capacitor common-mode feedback, double sampled
* Each pair of CS capacitors is refreshed between VCM and CMREF in one phase and placed across CC in the other,
* so CMC settles at CMREF + (VOUTP + VOUTN)/2 - VCM and the OTA sees the same load in both phases.
.subckt cmfb OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS

* sensing capacitors, 40 fF
* bottom plate on the OTA output, which drives the plate's substrate parasitic
* They and the set capacitors load OTA1 in both phases; 60 fF and 30 fF cost 0.3 ns of settling at ss_hot.
XCCP CMC OUTP cap_cmim w=5.15u l=5.15u
XCCN CMC OUTN cap_cmim w=5.15u l=5.15u

* set A, refreshed in phase 1, 20 fF
XCAP AGP ADP cap_cmim w=3.65u l=3.65u
XCAN AGN ADN cap_cmim w=3.65u l=3.65u
XSA1 ADP VCM P1 P1B VDD VSS cmswitch
XSA2 ADN VCM P1 P1B VDD VSS cmswitch
XSA3 AGP CMREF P1 P1B VDD VSS cmswitch
XSA4 AGN CMREF P1 P1B VDD VSS cmswitch
XSA5 ADP OUTP P2 P2B VDD VSS cmswitch
XSA6 ADN OUTN P2 P2B VDD VSS cmswitch
XSA7 AGP CMC P2 P2B VDD VSS cmswitch
XSA8 AGN CMC P2 P2B VDD VSS cmswitch

* set B, refreshed in phase 2
XCBP BGP BDP cap_cmim w=3.65u l=3.65u
XCBN BGN BDN cap_cmim w=3.65u l=3.65u
XSB1 BDP VCM P2 P2B VDD VSS cmswitch
XSB2 BDN VCM P2 P2B VDD VSS cmswitch
XSB3 BGP CMREF P2 P2B VDD VSS cmswitch
XSB4 BGN CMREF P2 P2B VDD VSS cmswitch
XSB5 BDP OUTP P1 P1B VDD VSS cmswitch
XSB6 BDN OUTN P1 P1B VDD VSS cmswitch
XSB7 BGP CMC P1 P1B VDD VSS cmswitch
XSB8 BGN CMC P1 P1B VDD VSS cmswitch
.ends
