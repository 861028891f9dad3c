* integrator3: the cascade's second stage, v3 += kv v2 - ky y1 - k3 y2 with kv = 0.25, ky = 0.0625, k3 = 0.25
* Integrator2 with one more DAC capacitor. Cs3 samples v2 in phase 1, while OTA2 holds it, and rests at VCM in
* phase 2. Cy3 takes the first stage's decision y1 and Cd3 the second stage's own y2 in phase 2, each resting at
* VCM in phase 1. kv/ky = 1/(a1 a2) = 4 makes the stage's input the first stage's quantization error, and
* c = ky/k3 = 1/4 makes the decimator's cancellation a shift by two bits (plan, Cascade mode).
* DP and DN take y2, DYP and DYN take y1 through their own copy of the DAC logic.
.subckt integrator3 INP INN VREFP VREFN DP DN DPB DNB DYP DYN DYPB DYNB OUTP OUTN VCM VCMI IBIAS P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* Cs3 left plates, one gate each for 0.125 pF as in integrator2
XSINP INP LEFTP P1D P1DB VDD VSS tgate
XSINN INN LEFTN P1D P1DB VDD VSS tgate
XSRSP LEFTP VCM P2D P2DB VDD VSS tgate
XSRSN LEFTN VCM P2D P2DB VDD VSS tgate

* Cd3 left plates, y2
XSRDP DACP VCM P1D P1DB VDD VSS tgate
XSRDN DACN VCM P1D P1DB VDD VSS tgate
XSDPP DACP VREFP DP DPB VDD VSS tgate
XSDNP DACP VREFN DN DNB VDD VSS tgate
XSDPN DACN VREFN DP DPB VDD VSS tgate
XSDNN DACN VREFP DN DNB VDD VSS tgate

* Cy3 left plates, y1; the same gate, since a smaller one would change the charge it injects against Cd3's
XSRYP YACP VCM P1D P1DB VDD VSS tgate
XSRYN YACN VCM P1D P1DB VDD VSS tgate
XSYPP YACP VREFP DYP DYPB VDD VSS tgate
XSYNP YACP VREFN DYN DYNB VDD VSS tgate
XSYPN YACN VREFN DYP DYPB VDD VSS tgate
XSYNN YACN VREFP DYN DYNB VDD VSS tgate

* shared right plates, early phases, one gate for 0.28 pF as in integrator2
XSCMP RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMN RIGHTN VCMI P1 P1B VDD VSS tgate
XSSUP RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUN RIGHTN SUMN P2 P2B VDD VSS tgate

* Cs3 and Cd3 0.125 pF, units of integrator2's Cs2 size; Cy3 31 fF, a quarter of Cs3 with its edge (41 aF/um) counted
XCSP RIGHTP LEFTP cap_cmim w=9.13u l=9.13u
XCSN RIGHTN LEFTN cap_cmim w=9.13u l=9.13u
XCDP RIGHTP DACP cap_cmim w=9.13u l=9.13u
XCDN RIGHTN DACN cap_cmim w=9.13u l=9.13u
XCYP RIGHTP YACP cap_cmim w=4.54u l=4.54u
XCYN RIGHTN YACN cap_cmim w=4.54u l=4.54u

* Cint3 0.5 pF, four units: with k3 = 1/4, v3 stays inside OTA3's range to -1.5 dBFS, and a larger set buys
* nothing against the first stage's noise while slowing OTA3 (design review, R25)
XCIP1 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP2 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP3 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP4 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIN1 SUMN OUTN cap_cmim w=9.13u l=9.13u
XCIN2 SUMN OUTN cap_cmim w=9.13u l=9.13u
XCIN3 SUMN OUTN cap_cmim w=9.13u l=9.13u
XCIN4 SUMN OUTN cap_cmim w=9.13u l=9.13u

* OTA3, the OTA cell at OTA2's current, and its CMFB
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb
.ends
