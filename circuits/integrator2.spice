* integrator2: second SC integrator, v2 += 0.5 v1 - 0.5625 y * 1.0 V
* Cs2 samples v1 in phase 1 and is returned to VCM in phase 2, while Cd2 rests at VCM in phase 1 and takes the
* reference in phase 2. Both feed the summing node the same way, so DP lowers v2 by 0.5625 V as required.
* The capacitors are half those of the first cut, ratios kept: integrator2's settling error is not cancelled by
* the cascade, and half the charge halves OTA2's slewing on the largest v2 steps (design review, R19).
.subckt integrator2 INP INN VREFP VREFN DP DN DPB DNB OUTP OUTN VCM VCMI IBIAS P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* Cs2 left plates
* one gate each, as the capacitors are half: the 0.125 pF sampling time constant stays near 0.05 ns
XSINP INP LEFTP P1D P1DB VDD VSS tgate
XSINN INN LEFTN P1D P1DB VDD VSS tgate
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
* Cs2 and Cd2 always switch together, so their right plates share one node; one gate carries 0.27 pF
XSCMP RIGHTP VCMI P1 P1B VDD VSS tgate
XSCMN RIGHTN VCMI P1 P1B VDD VSS tgate
XSSUP RIGHTP SUMP P2 P2B VDD VSS tgate
XSSUN RIGHTN SUMN P2 P2B VDD VSS tgate

* Cs2 0.125 pF and Cd2 0.1406 pF (1.5 fF/um2), for b2/(a1 a2) = 2.25
XCSP RIGHTP LEFTP cap_cmim w=9.13u l=9.13u
XCSN RIGHTN LEFTN cap_cmim w=9.13u l=9.13u
XCDP RIGHTP DACP cap_cmim w=9.68u l=9.68u
XCDN RIGHTN DACN cap_cmim w=9.68u l=9.68u

* Cint2, two 0.125 pF units of Cs2's size
XCIP1 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP2 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIN1 SUMN OUTN cap_cmim w=9.13u l=9.13u
XCIN2 SUMN OUTN cap_cmim w=9.13u l=9.13u

* OTA2 and its CMFB
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb
.ends
