* ocadelta modulator top
* CASC high runs the cascade's first-order second stage, whose stream DOUT2 the decimator combines with DOUT;
* CASC low is the specified second-order loop, with stage 2's bias cut and DOUT2 held low (plan, Cascade mode).
.subckt ocadelta INP INN VREFP VREFN VCM CLK CASC TRIM0 TRIM1 TRIM2 TRIM3 ITEST DOUT DOUT2 VDD VSS

* clocks and bias
XCLOCK CLK p1 p1b p1d p1db p2 p2b p2d p2db p1s p1bs p1ds p1dbs p2s p2bs p2ds p2dbs VDD VSS clockgen
XBIAS TRIM0 TRIM1 TRIM2 TRIM3 CASC ITEST iota1 iota2 iota3 icmp icmp2 vcmi VDD VSS bias

* first stage, the specified loop
XINT1 INP INN VREFP VREFN dp dn dpb dnb v1p v1n VCM vcmi iota1 p1 p1b p1d p1db p2 p2b VDD VSS integrator1
XINT2 v1p v1n VREFP VREFN dp dn dpb dnb v2p v2n VCM vcmi iota2 p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS integrator2
* The comparator regenerates while phase 2 is low, so P2B is its latch clock.
XCOMP v2p v2n p2b y yb icmp VDD VDD VSS comparator
XDAC y yb p2 dp dpb dn dnb VDD VSS daclogic
XOUT y CLK DOUT VDD VSS outreg

* second stage on its own phase lines; its y1 DAC takes a buffered copy of the first stage's controls
XINT3 v2p v2n VREFP VREFN dp2 dn2 dpb2 dnb2 dpy dny dpby dnby v3p v3n VCM vcmi iota3 p1s p1bs p1ds p1dbs p2s p2bs
+ p2ds p2dbs VDD VSS integrator3
XCOMP2 v3p v3n p2bs y2 yb2 icmp2 CASC VDD VSS comparator
XDAC2 y2 yb2 p2s dp2 dpb2 dn2 dnb2 VDD VSS daclogic
XDACY dp dpb dn dnb dpy dpby dny dnby VDD VSS dacbuffer
XOUT2 y2 CLK DOUT2 VDD VSS outreg

* estimated wire loads
CW1 v1p VSS 15f
CW2 v1n VSS 15f
* v2 now also runs to integrator3
CW3 v2p VSS 20f
CW4 v2n VSS 20f
CW5 p1 VSS 30f
CW6 p1b VSS 30f
CW7 p1d VSS 30f
CW8 p1db VSS 30f
CW9 p2 VSS 30f
CW10 p2b VSS 30f
CW11 p2d VSS 30f
CW12 p2db VSS 30f
* the DAC controls also run to stage 2's copy
CW13 dp VSS 25f
CW14 dpb VSS 25f
CW15 dn VSS 25f
CW16 dnb VSS 25f
CW17 y VSS 5f
CW18 yb VSS 5f
CW19 VREFP VSS 50f
CW20 VREFN VSS 50f
CW21 VCM VSS 50f
* second stage: its lines run over one integrator, about half of the first stage's
CW22 p1s VSS 15f
CW23 p1bs VSS 15f
CW24 p1ds VSS 15f
CW25 p1dbs VSS 15f
CW26 p2s VSS 20f
CW27 p2bs VSS 20f
CW28 p2ds VSS 15f
CW29 p2dbs VSS 15f
CW30 dp2 VSS 10f
CW31 dpb2 VSS 10f
CW32 dn2 VSS 10f
CW33 dnb2 VSS 10f
CW34 dpy VSS 10f
CW35 dpby VSS 10f
CW36 dny VSS 10f
CW37 dnby VSS 10f
CW38 v3p VSS 5f
CW39 v3n VSS 5f
CW40 y2 VSS 5f
CW41 yb2 VSS 5f
* CASC is a static pin, routed across the block to the bias and comparator 2
CW42 CASC VSS 20f
.ends
