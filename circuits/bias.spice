* master bias: constant-gm core, start-up, 4-bit trim, distribution and VCMI divider
* CASC high turns on the cascade's second stage, whose OTA3 and comparator-2 currents leave through series
* switches; CASC low leaves them with leakage alone.
.subckt bias TRIM0 TRIM1 TRIM2 TRIM3 CASC ITEST IOTA1 IOTA2 IOTA3 ICMP ICMP2 VCMI VDD VSS

* core pMOS mirror
* 20u/4u at 5.2 uA: gm/ID near 7 and 80 um^2 each, so the mirror adds little to the pair's mismatch
XP1 vn vp VDD VDD sg13_hv_pmos w=20u l=4u ng=2
XP2 vp vp VDD VDD sg13_hv_pmos w=20u l=4u ng=2

* core nMOS pair, K = 4
* 20u/5u at 5 uA: gm/ID near 10, so I*R is near 0.1 V; 100 um^2 each for the 3 sigma budget
XN1 vn vn VSS VSS sg13_hv_nmos w=20u l=5u ng=2
XN2A vp vn nr VSS sg13_hv_nmos w=20u l=5u ng=2
XN2B vp vn nr VSS sg13_hv_nmos w=20u l=5u ng=2
XN2C vp vn nr VSS sg13_hv_nmos w=20u l=5u ng=2
XN2D vp vn nr VSS sg13_hv_nmos w=20u l=5u ng=2

* core resistor
* about 17 kohm (I*R near 87 mV at 5.2 uA); length set so the tt master sits 2% above target
XR1 nr VSS VSS rppd w=2u l=126u

* start-up
* PW is a weak always-on pull-up (about 1.4 uA at tt). Once vn is live, NI holds su within
* 15 mV of VSS and NS is off, so the start-up takes no current from the core.
XPW su VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
XNI su vn VSS VSS sg13_hv_nmos w=10u l=1u
XNS vp su VSS VSS sg13_hv_nmos w=1u l=1u

* trim pin inverters
* small, the pins are static
XPI0 trim0b TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.4u
XNI0 trim0b TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI1 trim1b TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XNI1 trim1b TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI2 trim2b TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.4u
XNI2 trim2b TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XPI3 trim3b TRIM3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XNI3 trim3b TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u

* trim array
* Same L and current density as N1, one unit = 20u/30. Fixed part is 45 units, the bits 2, 4, 8 and 16.
* Everything but one odd unit is drawn from the same 1.333u finger, so the narrow-width loss
* (about 8% at this width) scales the whole range instead of shrinking it.
XNF1 pd vn VSS VSS sg13_hv_nmos w=29.333u l=5u ng=22
XNF2 pd vn VSS VSS sg13_hv_nmos w=0.667u l=5u ng=1
XNT0 t0 vn VSS VSS sg13_hv_nmos w=1.333u l=5u ng=1
XNT1 t1 vn VSS VSS sg13_hv_nmos w=2.667u l=5u ng=2
XNT2 t2 vn VSS VSS sg13_hv_nmos w=5.333u l=5u ng=4
XNT3 t3 vn VSS VSS sg13_hv_nmos w=10.667u l=5u ng=8

* trim switches
* The unit drains sit near 2 V, where the tgate pMOS does the work at a few uA.
XS0 t0 pd TRIM0 trim0b VDD VSS tgate
XS1 t1 pd TRIM1 trim1b VDD VSS tgate
XS2 t2 pd TRIM2 trim2b VDD VSS tgate
XS3 t3 pd TRIM3 trim3b VDD VSS tgate

* distribution diode
* three 8u/4u units at 3.3 uA each: gm/ID near 5, and long so the pins 0.5 to 2.0 V barely move the copies
XPD1 pd pd VDD VDD sg13_hv_pmos w=8u l=4u
XPD2 pd pd VDD VDD sg13_hv_pmos w=8u l=4u
XPD3 pd pd VDD VDD sg13_hv_pmos w=8u l=4u

* outputs
* one unit each, drawn separately so every output averages its own draws
XPT1 ITEST pd VDD VDD sg13_hv_pmos w=8u l=4u
XPT2 ITEST pd VDD VDD sg13_hv_pmos w=8u l=4u
XPT3 ITEST pd VDD VDD sg13_hv_pmos w=8u l=4u
XPA1 IOTA1 pd VDD VDD sg13_hv_pmos w=8u l=4u
XPA2 IOTA1 pd VDD VDD sg13_hv_pmos w=8u l=4u
XPA3 IOTA1 pd VDD VDD sg13_hv_pmos w=8u l=4u
XPB1 IOTA2 pd VDD VDD sg13_hv_pmos w=8u l=4u
XPC1 ICMP pd VDD VDD sg13_hv_pmos w=8u l=4u
XPC2 ICMP pd VDD VDD sg13_hv_pmos w=8u l=4u
XPC3 ICMP pd VDD VDD sg13_hv_pmos w=8u l=4u

* stage 2 outputs, OTA3 at OTA2's current and comparator 2 at comparator 1's
XPE1 iota3_on pd VDD VDD sg13_hv_pmos w=8u l=4u
XPF1 icmp2_on pd VDD VDD sg13_hv_pmos w=8u l=4u
XPF2 icmp2_on pd VDD VDD sg13_hv_pmos w=8u l=4u
XPF3 icmp2_on pd VDD VDD sg13_hv_pmos w=8u l=4u

* mode pin inverter and the series switches
* The switches conduct 3.3 and 10 uA with their gates at VSS, and drop a few mV, well inside the copies'
* headroom; off, they leave the outputs to the loads' diodes, which pull them to VSS.
XPM casc_b CASC VDD VDD sg13_hv_pmos w=2u l=0.4u
XNM casc_b CASC VSS VSS sg13_hv_nmos w=1u l=0.45u
XPS1 IOTA3 casc_b iota3_on VDD sg13_hv_pmos w=4u l=0.4u
XPS2 ICMP2 casc_b icmp2_on VDD sg13_hv_pmos w=4u l=0.4u

* VCMI divider
* three equal 12 kohm segments, 92 uA at 3.3 V; 8 kohm source resistance into the decoupling gives
* an 80 ns time constant, so VCMI is steady about 0.5 us after the supply
XRD1 VDD vd1 VSS rppd w=1u l=46u
XRD2 vd1 VCMI VSS rppd w=1u l=46u
XRD3 VCMI VSS VSS rppd w=1u l=46u
* 10 pF, so a few pF of switched load moves VCMI by a small fraction of each kick
XCD VCMI VSS cap_cmim w=81.6u l=81.6u
.ends
