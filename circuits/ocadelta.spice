* ocadelta modulator top
.subckt ocadelta INP INN VREFP VREFN VCM CLK TRIM0 TRIM1 TRIM2 TRIM3 ITEST DOUT VDD VSS

* clocks and bias
XCLOCK CLK p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS clockgen
XBIAS TRIM0 TRIM1 TRIM2 TRIM3 ITEST iota1 iota2 icmp vcmi VDD VSS bias

* loop
XINT1 INP INN VREFP VREFN dp dn dpb dnb v1p v1n VCM vcmi iota1 p1 p1b p1d p1db p2 p2b VDD VSS integrator1
XINT2 v1p v1n VREFP VREFN dp dn dpb dnb v2p v2n VCM vcmi iota2 p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS integrator2
* The comparator regenerates while phase 2 is low, so P2B is its latch clock.
XCOMP v2p v2n p2b y yb icmp VDD VSS comparator
XDAC y yb p2 dp dpb dn dnb VDD VSS daclogic
XOUT y CLK DOUT VDD VSS outreg

* estimated wire loads
CW1 v1p VSS 15f
CW2 v1n VSS 15f
CW3 v2p VSS 10f
CW4 v2n VSS 10f
CW5 p1 VSS 30f
CW6 p1b VSS 30f
CW7 p1d VSS 30f
CW8 p1db VSS 30f
CW9 p2 VSS 30f
CW10 p2b VSS 30f
CW11 p2d VSS 30f
CW12 p2db VSS 30f
CW13 dp VSS 20f
CW14 dpb VSS 20f
CW15 dn VSS 20f
CW16 dnb VSS 20f
CW17 y VSS 5f
CW18 yb VSS 5f
CW19 VREFP VSS 50f
CW20 VREFN VSS 50f
CW21 VCM VSS 50f
.ends
