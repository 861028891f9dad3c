* integrator1: first SC integrator, v1 += 0.5 (x - y * 1.0 V)
* Cs1 samples the input in phase 1 and takes the reference in phase 2, so one capacitor is both input and DAC.
* With DP the positive side's plate goes to VREFP, which subtracts 0.5 V from v1 without any crossing.
.subckt integrator1 INP INN VREFP VREFN DP DN DPB DNB OUTP OUTN VCM VCMI IBIAS P1 P1B P1D P1DB P2 P2B VDD VSS

* input sampling, late phase 1
XSINP INP LEFTP P1D P1DB VDD VSS tgate
XSINN INN LEFTN P1D P1DB VDD VSS tgate

* DAC, late phase 2
* Two gates in parallel on every switch in the phase-2 path: their resistance in series with Cs1 set most of the
* settling time at ss_hot (8.9 ns with one gate, 7.3 ns with two).
XSDPP1 LEFTP VREFP DP DPB VDD VSS tgate
XSDPP2 LEFTP VREFP DP DPB VDD VSS tgate
XSDNP1 LEFTP VREFN DN DNB VDD VSS tgate
XSDNP2 LEFTP VREFN DN DNB VDD VSS tgate
XSDPN1 LEFTN VREFN DP DPB VDD VSS tgate
XSDPN2 LEFTN VREFN DP DPB VDD VSS tgate
XSDNN1 LEFTN VREFP DN DNB VDD VSS tgate
XSDNN2 LEFTN VREFP DN DNB VDD VSS tgate

* right plates, early phases
XSCMP RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMN RIGHTN VCMI P1 P1B VDD VSS tgate
XSSUP1 RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUP2 RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUN1 RIGHTN SUMN P2 P2B VDD VSS tgate
XSSUN2 RIGHTN SUMN P2 P2B VDD VSS tgate

* Cs1, 0.25 pF
* top plate on the summing side to keep the bottom plate's parasitic off the virtual ground
XCSP RIGHTP LEFTP cap_cmim w=12.9u l=12.9u
XCSN RIGHTN LEFTN cap_cmim w=12.9u l=12.9u

* Cint1, two 0.25 pF units, so its ratio to Cs1 holds over edge and corner
XCIP1 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP2 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIN1 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN2 SUMN OUTN cap_cmim w=12.9u l=12.9u

* OTA1 and its CMFB
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb
.ends
