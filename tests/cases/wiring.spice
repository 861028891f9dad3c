* test case for benches/loopnets.py, written for the test: a flat extraction of a small integrator1 with
* its OTA cell. Wiring outside the OTA: SUMP 30f + 2f - 1.5f = 30.5f, SUMN 10f, OUTP 2f + 40f - 2f = 40f,
* OUTN 0; VREFP is driven by the bench and is left out.
.subckt integrator1 INP INN VREFP OUTP OUTN VDD VSS
C1 SUMP VSS 30f
C2 SUMP OUTP 2e-15
C3 OUTP VSS 40f
C4 SUMN VSS 10f
C5 VREFP VSS 7f
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota
.ends

.subckt ota INP INN OUTP OUTN CMC CMREF IBIAS VDD VSS
C1 INN VSS 1.5f
C2 OUTP
+ VSS 2f
.ends
