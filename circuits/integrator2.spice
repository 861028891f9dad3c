* integrator2: second SC integrator, v2 += 0.5 v1 - 0.5 y * 1.0 V
* Cs2 samples v1 in phase 1 and is returned to VCM in phase 2, while Cd2 rests at VCM in phase 1 and takes the
* reference in phase 2. Both feed the summing node the same way, so DP lowers v2 by 0.5 V as required.
.subckt integrator2 INP INN VREFP VREFN DP DN DPB DNB OUTP OUTN VCM VCMI IBIAS P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* Cs2 left plates
* two gates on the input, since this switch carries OTA1's phase-1 load
XSINP1 INP LEFTP P1D P1DB VDD VSS tgate
XSINP2 INP LEFTP P1D P1DB VDD VSS tgate
XSINN1 INN LEFTN P1D P1DB VDD VSS tgate
XSINN2 INN LEFTN P1D P1DB VDD VSS tgate
XSRSP LEFTP VCM P2D P2DB VDD VSS tgate
XSRSN LEFTN VCM P2D P2DB VDD VSS tgate

* Cd2 left plates
XSRDP DACP VCM P1D P1DB VDD VSS tgate
XSRDN DACN VCM P1D P1DB VDD VSS tgate
XSDPP DACP VREFP DP DPB VDD VSS tgate
XSDNP DACP VREFN DN DNB VDD VSS tgate
XSDPN DACN VREFN DP DPB VDD VSS tgate
XSDNN DACN VREFP DN DNB VDD VSS tgate

* shared right plates, early phases
* Cs2 and Cd2 always switch together, so their right plates share one node and two gates in parallel
XSCMP1 RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMP2 RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMN1 RIGHTN VCMI P1 P1B VDD VSS tgate
XSCMN2 RIGHTN VCMI P1 P1B VDD VSS tgate
XSSUP1 RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUP2 RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUN1 RIGHTN SUMN P2 P2B VDD VSS tgate
XSSUN2 RIGHTN SUMN P2 P2B VDD VSS tgate

* Cs2 0.25 pF and Cd2 0.281 pF, for b2/(a1 a2) = 2.25
XCSP RIGHTP LEFTP cap_cmim w=12.9u l=12.9u
XCSN RIGHTN LEFTN cap_cmim w=12.9u l=12.9u
XCDP RIGHTP DACP cap_cmim w=13.68u l=13.68u
XCDN RIGHTN DACN cap_cmim w=13.68u l=13.68u

* Cint2, two 0.25 pF units
XCIP1 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIP2 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIN1 SUMN OUTN cap_cmim w=12.9u l=12.9u
XCIN2 SUMN OUTN cap_cmim w=12.9u l=12.9u

* OTA2 and its CMFB
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb
.ends
