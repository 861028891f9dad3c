* integrator1: first SC integrator, v1 += 0.5 (x - y * 1.0 V)
* Cs1 samples the input in phase 1 and takes the reference in phase 2, so one capacitor is both input and DAC.
* With DP the positive side's plate goes to VREFP, which subtracts 0.5 V from v1 without any crossing.
.subckt integrator1 INP INN VREFP VREFN DP DN DPB DNB OUTP OUTN VCM VCMI IBIAS P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* input sampling, late phase 1
XSINP INP LEFTP P1D P1DB VDD VSS tgate
XSINN INN LEFTN P1D P1DB VDD VSS tgate

* DAC, late phase 2
XSDPP LEFTP VREFP DP DPB VDD VSS tgate
XSDNP LEFTP VREFN DN DNB VDD VSS tgate
XSDPN LEFTN VREFN DP DPB VDD VSS tgate
XSDNN LEFTN VREFP DN DNB VDD VSS tgate

* right plates, early phases
XSCMP RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMN RIGHTN VCMI P1 P1B VDD VSS tgate
XSSUP RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUN RIGHTN SUMN P2 P2B VDD VSS tgate

* Cs1, 0.25 pF
* top plate on the summing side to keep the bottom plate's parasitic off the virtual ground
XCSP RIGHTP LEFTP cap_cmim w=12.9u l=12.9u
XCSN RIGHTN LEFTN cap_cmim w=12.9u l=12.9u

* Cint1, 0.5 pF
XCIP SUMP OUTP cap_cmim w=18.2u l=18.2u
XCIN SUMN OUTN cap_cmim w=18.2u l=18.2u

* OTA1 and its CMFB
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb
.ends
