* three integrators with the capacitor units as the parameter script reads them (test case)
.subckt integrator1 INP INN OUTP OUTN VSS
X11 rightp leftp cap_cmim l=12.9u w=12.9u
X12 rightn leftn cap_cmim l=12.9u w=12.9u
X13 sump OUTP cap_cmim l=12.9u w=12.9u
X14 sump OUTP cap_cmim l=12.9u w=12.9u
X15 sumn OUTN cap_cmim l=12.9u w=12.9u
X16 sumn OUTN cap_cmim l=12.9u w=12.9u
X17 xcmfb_agp xcmfb_adp cap_cmim l=3.65u w=3.65u
C1 sump VSS 28f
.ends
.subckt integrator2 INP INN OUTP OUTN VSS
XCSP RIGHTP LEFTP cap_cmim w=12.9u l=12.9u
XCSN RIGHTN LEFTN cap_cmim w=12.9u l=12.9u
XCDP RIGHTP DACP cap_cmim w=14.42u l=14.42u
XCDN RIGHTN DACN cap_cmim w=14.42u l=14.42u
XCIP1 SUMP OUTP cap_cmim w=12.9u l=12.9u
XCIN1 SUMN OUTN cap_cmim w=12.9u l=12.9u
.ends
.subckt integrator3 INP INN OUTP OUTN VSS
XCSP RIGHTP LEFTP cap_cmim w=9.13u l=9.13u
XCDP RIGHTP DACP cap_cmim w=9.13u l=9.13u
XCYP RIGHTP YACP cap_cmim w=4.564u l=4.564u
XCIP1 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP2 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP3 SUMP OUTP cap_cmim w=9.13u l=9.13u
XCIP4 SUMP OUTP cap_cmim w=9.13u l=9.13u
.ends
