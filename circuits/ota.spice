* ota: pMOS-input folded cascode, fully differential
* The input pair folds into nMOS sinks whose upper half is steered by CMC from the SC CMFB, and CMREF
* brings out the sink mirror's gate, which is where CMC rests when the output common mode sits at VCM.
* Every current is a multiple of IBIAS (10 uA for OTA1, 3.33 uA for OTA2), so the same cell serves both.
.subckt ota INP INN OUTP OUTN CMC CMREF IBIAS VDD VSS

* reference diode
* 3.33u/1.5u at 10 uA sets 3 uA/um, the sinks' density; L = 1.5 um for output resistance and matching
XMREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=3.33u l=1.5u

* pMOS bias branch
XMNPB PB IBIAS VSS VSS sg13_hv_nmos w=3.33u l=1.5u
* 4u/0.5u at 10 uA: 2.5 uA/um, gm/ID near 6.5, leaves a 0.3 V drop for the sources
XMPB PB PB VDD VDD sg13_hv_pmos w=4u l=0.5u

* cascode gate biases
* pMOS diode at 6.7 uA/um puts PC about 1.3 V below VDD, 0.4 V of drop across the top sources
XMNPC PC IBIAS VSS VSS sg13_hv_nmos w=3.33u l=1.5u
XMPC PC PC VDD VDD sg13_hv_pmos w=1u l=1u
* nMOS diode at 10 uA/um and L = 2 um puts NC about 1.25 V, 0.4 V across the sinks
XMPNC NC PB VDD VDD sg13_hv_pmos w=4u l=0.5u
XMNC NC NC VSS VSS sg13_hv_nmos w=0.8u l=2u

* CMREF replica diode
* A copy of the reference diode on its own branch, so that the CMFB's switch charge lands here and not on IBIAS.
XMPCM CMREF PB VDD VDD sg13_hv_pmos w=4u l=0.5u
XMCM CMREF CMREF VSS VSS sg13_hv_nmos w=3.33u l=1.5u

* tail, 30 x PB: 300 uA at 10 uA IBIAS
XMTAIL TAIL PB VDD VDD sg13_hv_pmos w=120u l=0.5u ng=10

* input pair, body tied to the tail
* 96u/0.5u: gm/ID about 9 at 100 uA (ss, -40 C), gm near 0.9 mS; L kept short for low Cgs
XMINP FOLDN INP TAIL TAIL sg13_hv_pmos w=96u l=0.5u ng=8
XMINN FOLDP INN TAIL TAIL sg13_hv_pmos w=96u l=0.5u ng=8

* sinks, 36 x the reference, half fixed and half on CMC
* 60u/1.5u each, 3 uA/um; L = 1.5 um because the sinks' output resistance limits the gain
* the CMC half alone sets the common-mode loop gain
XMSFP FOLDP IBIAS VSS VSS sg13_hv_nmos w=60u l=1.5u ng=6
XMSCP FOLDP CMC VSS VSS sg13_hv_nmos w=60u l=1.5u ng=6
XMSFN FOLDN IBIAS VSS VSS sg13_hv_nmos w=60u l=1.5u ng=6
XMSCN FOLDN CMC VSS VSS sg13_hv_nmos w=60u l=1.5u ng=6

* nMOS cascodes
* 60u/0.7u at 210 uA: gm/ID near 10, about 2 mS; L = 0.7 um doubles gm/gds over 0.5 um
XMNCP OUTP NC FOLDP VSS sg13_hv_nmos w=60u l=0.7u ng=4
XMNCN OUTN NC FOLDN VSS sg13_hv_nmos w=60u l=0.7u ng=4

* pMOS current sources, 21 x PB: 210 uA each
XMPSP SRCP PB VDD VDD sg13_hv_pmos w=84u l=0.5u ng=7
XMPSN SRCN PB VDD VDD sg13_hv_pmos w=84u l=0.5u ng=7

* pMOS cascodes
* same density as the sources, 2.5 uA/um
XMPCP OUTP PC SRCP VDD sg13_hv_pmos w=84u l=0.5u ng=7
XMPCN OUTN PC SRCN VDD sg13_hv_pmos w=84u l=0.5u ng=7
.ends
