* cmfb: switched-capacitor common-mode feedback, double sampled
* Each pair of CS capacitors is refreshed between VCM and CMREF in one phase and placed across CC in the other,
* so CMC settles at CMREF + (VOUTP + VOUTN)/2 - VCM and the OTA sees the same load in both phases.
.subckt cmfb OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS

* sensing capacitors, 60 fF
* bottom plate on the OTA output, which drives the plate's substrate parasitic
XCCP CMC OUTP cap_cmim w=6.3u l=6.3u
XCCN CMC OUTN cap_cmim w=6.3u l=6.3u

* set A, refreshed in phase 1, 30 fF
XCAP AGP ADP cap_cmim w=4.45u l=4.45u
XCAN AGN ADN cap_cmim w=4.45u l=4.45u
XSA1 ADP VCM P1 P1B VDD VSS tgate
XSA2 ADN VCM P1 P1B VDD VSS tgate
XSA3 AGP CMREF P1 P1B VDD VSS tgate
XSA4 AGN CMREF P1 P1B VDD VSS tgate
XSA5 ADP OUTP P2 P2B VDD VSS tgate
XSA6 ADN OUTN P2 P2B VDD VSS tgate
XSA7 AGP CMC P2 P2B VDD VSS tgate
XSA8 AGN CMC P2 P2B VDD VSS tgate

* set B, refreshed in phase 2
XCBP BGP BDP cap_cmim w=4.45u l=4.45u
XCBN BGN BDN cap_cmim w=4.45u l=4.45u
XSB1 BDP VCM P2 P2B VDD VSS tgate
XSB2 BDN VCM P2 P2B VDD VSS tgate
XSB3 BGP CMREF P2 P2B VDD VSS tgate
XSB4 BGN CMREF P2 P2B VDD VSS tgate
XSB5 BDP OUTP P1 P1B VDD VSS tgate
XSB6 BDN OUTN P1 P1B VDD VSS tgate
XSB7 BGP CMC P1 P1B VDD VSS tgate
XSB8 BGN CMC P1 P1B VDD VSS tgate
.ends
