* two-phase non-overlapping clock generator with late phases and switch drivers
* P1S to P2DBS are the cascade's second stage's lines. Each has a driver of its own behind two inverters on the
* first stage's pre-driver node, so the first stage's lines, their pre-driver nodes and the feedback keep
* their load (design review, R21). The two inverters delay stage 2 by as much as dacbuffer delays Cy3's copy
* of the DAC controls, so stage 2's lines and that copy keep the first stage's relative timing.
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB P1S P1BS P1DS P1DBS P2S P2BS P2DS P2DBS VDD VSS

* clock pairs
* clk1b is one inverter from CLK and clk1 two, so clk1b is drawn weaker to cross with clk1.
XMPI0 clk_inv CLK VDD VDD sg13_hv_pmos w=4u l=0.4u
XMNI0 clk_inv CLK VSS VSS sg13_hv_nmos w=2u l=0.45u
XMPI1 clk1 clk_inv VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMNI1 clk1 clk_inv VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMPI2 clk1b CLK VDD VDD sg13_hv_pmos w=10u l=0.4u
XMNI2 clk1b CLK VSS VSS sg13_hv_nmos w=5u l=0.45u
* Phase 2 ends on clk2 and clk2b, one small inverter after the phase-1 pair. That lengthens phase 2 by about
* half the DAC logic's turn-on delay, which only the phase-2 window loses, and evens the windows at ss_hot.
XMPI3 clk2 clk1b VDD VDD sg13_hv_pmos w=9u l=0.4u ng=2
XMNI3 clk2 clk1b VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=2
XMPI4 clk2b clk1 VDD VDD sg13_hv_pmos w=9u l=0.4u ng=2
XMNI4 clk2b clk1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=2

* feedback from the other phase's late lines
* The resistor sets about a quarter of the non-overlap. rppd moves far less over corners than a gate delay,
* so the 0.3 ns floor at ff_cold costs less at ss_hot. The complement inverters carry twice the gate load,
* so they are twice as wide behind half the resistor.
XRF1 P2D p2d_rc VSS rppd w=1u l=12u
XMPF1 p2d_inv p2d_rc VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMNF1 p2d_inv p2d_rc VSS VSS sg13_hv_nmos w=6u l=0.45u
XRF2 P2DB p2db_rc VSS rppd w=1u l=6u
XMPF2 p2db_inv p2db_rc VDD VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMNF2 p2db_inv p2db_rc VSS VSS sg13_hv_nmos w=12u l=0.45u
XRF3 P1D p1d_rc VSS rppd w=1u l=12u
XMPF3 p1d_inv p1d_rc VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMNF3 p1d_inv p1d_rc VSS VSS sg13_hv_nmos w=6u l=0.45u
XRF4 P1DB p1db_rc VSS rppd w=1u l=6u
XMPF4 p1db_inv p1db_rc VDD VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMNF4 p1db_inv p1db_rc VSS VSS sg13_hv_nmos w=12u l=0.45u

* hold copies of each phase for its late lines
* The RC, the inverter and the late gate set the early-to-late delay, 0.21 ns at ff_cold. Phase 2 has the
* longer resistor because P2 also drives the DAC logic and is the last early line to fall.
XRH1 p1_pre p1_hold_rc VSS rppd w=1u l=17u
XMPH1 p1_hold p1_hold_rc VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNH1 p1_hold p1_hold_rc VSS VSS sg13_hv_nmos w=3u l=0.45u
XRH2 p1b_pre p1b_hold_rc VSS rppd w=1u l=17u
XMPH2 p1b_hold p1b_hold_rc VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNH2 p1b_hold p1b_hold_rc VSS VSS sg13_hv_nmos w=3u l=0.45u
XRH3 p2_pre p2_hold_rc VSS rppd w=1u l=27u
XMPH3 p2_hold p2_hold_rc VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNH3 p2_hold p2_hold_rc VSS VSS sg13_hv_nmos w=3u l=0.45u
XRH4 p2b_pre p2b_hold_rc VSS rppd w=1u l=27u
XMPH4 p2b_hold p2b_hold_rc VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNH4 p2b_hold p2b_hold_rc VSS VSS sg13_hv_nmos w=3u l=0.45u

* phase 1 gates: P1 = clk1 and not P2D, P1D = that or p1_hold
* Each gate is sized to its driver, so all four lines turn on within 40 ps at ss_hot.
* NAND, 10u series nMOS and 8u pMOS for the 43u P1 driver
XMPA1 p1_pre clk1 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMPA2 p1_pre p2d_inv VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMNA1 p1_pre clk1 p1_mid VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMNA2 p1_mid p2d_inv VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* NOR, 30u series pMOS so P1B turns on with P1, 6.5u nMOS so it turns off with P1
XMPB1 p1b_mid clk1b VDD VDD sg13_hv_pmos w=30u l=0.4u ng=6
XMPB2 p1b_pre p2db_inv p1b_mid VDD sg13_hv_pmos w=30u l=0.4u ng=6
XMNB1 p1b_pre clk1b VSS VSS sg13_hv_nmos w=6.5u l=0.45u
XMNB2 p1b_pre p2db_inv VSS VSS sg13_hv_nmos w=6.5u l=0.45u
* AOI for P1D, the hold nMOS only keeps the node low
XMPL1 p1d_up clk1 VDD VDD sg13_hv_pmos w=14u l=0.4u ng=2
XMPL2 p1d_up p2d_inv VDD VDD sg13_hv_pmos w=14u l=0.4u ng=2
XMPL3 p1d_pre p1_hold p1d_up VDD sg13_hv_pmos w=14u l=0.4u ng=2
XMNL1 p1d_pre clk1 p1d_dn VSS sg13_hv_nmos w=10u l=0.45u
XMNL2 p1d_dn p2d_inv VSS VSS sg13_hv_nmos w=10u l=0.45u
XMNL3 p1d_pre p1_hold VSS VSS sg13_hv_nmos w=2u l=0.45u
* OAI for P1DB, the hold pMOS only keeps the node high
XMPK1 p1db_up clk1b VDD VDD sg13_hv_pmos w=18u l=0.4u ng=2
XMPK2 p1db_pre p2db_inv p1db_up VDD sg13_hv_pmos w=18u l=0.4u ng=2
XMPK3 p1db_pre p1b_hold VDD VDD sg13_hv_pmos w=4u l=0.4u
XMNK1 p1db_pre clk1b p1db_dn VSS sg13_hv_nmos w=7u l=0.45u
XMNK2 p1db_pre p2db_inv p1db_dn VSS sg13_hv_nmos w=7u l=0.45u
XMNK3 p1db_dn p1b_hold VSS VSS sg13_hv_nmos w=7u l=0.45u

* phase 2 gates: P2 = not clk2 and not P1D, P2D = that or p2_hold
* NAND, 24u series nMOS for the 76u P2 driver
XMPA3 p2_pre clk2b VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMPA4 p2_pre p1d_inv VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNA3 p2_pre clk2b p2_mid VSS sg13_hv_nmos w=24u l=0.45u ng=2
XMNA4 p2_mid p1d_inv VSS VSS sg13_hv_nmos w=24u l=0.45u ng=2
* NOR, 11u nMOS so P2B turns off with the slower P2
XMPB3 p2b_mid clk2 VDD VDD sg13_hv_pmos w=30u l=0.4u ng=6
XMPB4 p2b_pre p1db_inv p2b_mid VDD sg13_hv_pmos w=30u l=0.4u ng=6
XMNB3 p2b_pre clk2 VSS VSS sg13_hv_nmos w=11u l=0.45u
XMNB4 p2b_pre p1db_inv VSS VSS sg13_hv_nmos w=11u l=0.45u
* AOI for P2D and OAI for P2DB, smaller than phase 1's for the lighter lines
XMPL4 p2d_up clk2b VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMPL5 p2d_up p1d_inv VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMPL6 p2d_pre p2_hold p2d_up VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMNL4 p2d_pre clk2b p2d_dn VSS sg13_hv_nmos w=6u l=0.45u
XMNL5 p2d_dn p1d_inv VSS VSS sg13_hv_nmos w=6u l=0.45u
XMNL6 p2d_pre p2_hold VSS VSS sg13_hv_nmos w=2u l=0.45u
XMPK4 p2db_up clk2 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMPK5 p2db_pre p1db_inv p2db_up VDD sg13_hv_pmos w=12u l=0.4u ng=2
XMPK6 p2db_pre p2b_hold VDD VDD sg13_hv_pmos w=4u l=0.4u
XMNK4 p2db_pre clk2 p2db_dn VSS sg13_hv_nmos w=7u l=0.45u
XMNK5 p2db_pre p1db_inv p2db_dn VSS sg13_hv_nmos w=7u l=0.45u
XMNK6 p2db_dn p2b_hold VSS VSS sg13_hv_nmos w=7u l=0.45u

* cross-coupled pairs
* A NAND and a NOR never switch together over corners. Without these the complement lines lagged their
* true lines by up to 0.1 ns at ss_hot, and each lag came straight off a window. About a third of the
* gate strength pulls each pair to within 40 ps; the late pairs need less.
XMQ1 clk1b clk1 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ2 clk1b clk1 VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ3 clk1 clk1b VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ4 clk1 clk1b VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ5 clk2b clk2 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ6 clk2b clk2 VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ7 clk2 clk2b VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ8 clk2 clk2b VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ9 p2db_inv p2d_inv VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ10 p2db_inv p2d_inv VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ11 p2d_inv p2db_inv VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ12 p2d_inv p2db_inv VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ13 p1db_inv p1d_inv VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ14 p1db_inv p1d_inv VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ15 p1d_inv p1db_inv VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ16 p1d_inv p1db_inv VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ17 p1b_pre p1_pre VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ18 p1b_pre p1_pre VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ19 p1_pre p1b_pre VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ20 p1_pre p1b_pre VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ21 p2b_pre p2_pre VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ22 p2b_pre p2_pre VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ23 p2_pre p2b_pre VDD VDD sg13_hv_pmos w=6u l=0.4u
XMQ24 p2_pre p2b_pre VSS VSS sg13_hv_nmos w=3u l=0.45u
XMQ25 p1db_pre p1d_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XMQ26 p1db_pre p1d_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQ27 p1d_pre p1db_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XMQ28 p1d_pre p1db_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQ29 p2db_pre p2d_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XMQ30 p2db_pre p2d_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQ31 p2d_pre p2db_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XMQ32 p2d_pre p2db_pre VSS VSS sg13_hv_nmos w=1u l=0.45u

* drivers, 10 to 90 % edges within 0.2 ns at tt and 0.3 ns at ss_hot
* P1 and P1B: 22 switch gates and the wire, 150 to 200 fF each. Most of these switches sit near VCMI,
* about 1 V, where the nMOS gate takes more charge than the pMOS gate, so the true driver is the wider.
XMP1 P1 p1_pre VDD VDD sg13_hv_pmos w=28u l=0.4u ng=4
XMN1 P1 p1_pre VSS VSS sg13_hv_nmos w=15u l=0.45u ng=2
XMP2 P1B p1b_pre VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
XMN2 P1B p1b_pre VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* P1D and P1DB: 8 switch gates, the wire and the feedback RC
XMP3 P1D p1d_pre VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
XMN3 P1D p1d_pre VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMP4 P1DB p1db_pre VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
XMN4 P1DB p1db_pre VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* P2 also carries the DAC logic, about 300 fF in all
XMP5 P2 p2_pre VDD VDD sg13_hv_pmos w=52u l=0.4u ng=4
XMN5 P2 p2_pre VSS VSS sg13_hv_nmos w=24u l=0.45u ng=2
XMP6 P2B p2b_pre VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
XMN6 P2B p2b_pre VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* P2D and P2DB: 2 switch gates, but the wide feedback inverters load them through their resistors
XMP7 P2D p2d_pre VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN7 P2D p2d_pre VSS VSS sg13_hv_nmos w=8u l=0.45u
XMP8 P2DB p2db_pre VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMN8 P2DB p2db_pre VSS VSS sg13_hv_nmos w=8u l=0.45u

* stage 2 delay pairs, a small first inverter on each pre-driver node
XMA1 p1_d1 p1_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA1 p1_d1 p1_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB1 p1_d2 p1_d1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XNB1 p1_d2 p1_d1 VSS VSS sg13_hv_nmos w=2u l=0.45u
XMA2 p1b_d1 p1b_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA2 p1b_d1 p1b_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB2 p1b_d2 p1b_d1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XNB2 p1b_d2 p1b_d1 VSS VSS sg13_hv_nmos w=2u l=0.45u
XMA3 p1d_d1 p1d_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA3 p1d_d1 p1d_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB3 p1d_d2 p1d_d1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XNB3 p1d_d2 p1d_d1 VSS VSS sg13_hv_nmos w=2u l=0.45u
XMA4 p1db_d1 p1db_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA4 p1db_d1 p1db_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB4 p1db_d2 p1db_d1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XNB4 p1db_d2 p1db_d1 VSS VSS sg13_hv_nmos w=2u l=0.45u
* P2S's driver is the largest, so its pair steps up by three. It is strong on the edge that opens P2S, because
* P2S's heavy line otherwise opens late against P2DS and stage 2's phase 1 at ff_cold.
XMA5 p2_d1 p2_pre VDD VDD sg13_hv_pmos w=3u l=0.4u
XNA5 p2_d1 p2_pre VSS VSS sg13_hv_nmos w=2u l=0.45u
XMB5 p2_d2 p2_d1 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XNB5 p2_d2 p2_d1 VSS VSS sg13_hv_nmos w=6u l=0.45u
XMA6 p2b_d1 p2b_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA6 p2b_d1 p2b_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB6 p2b_d2 p2b_d1 VDD VDD sg13_hv_pmos w=4u l=0.4u
XNB6 p2b_d2 p2b_d1 VSS VSS sg13_hv_nmos w=2u l=0.45u
XMA7 p2d_d1 p2d_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA7 p2d_d1 p2d_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB7 p2d_d2 p2d_d1 VDD VDD sg13_hv_pmos w=3u l=0.4u
XNB7 p2d_d2 p2d_d1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMA8 p2db_d1 p2db_pre VDD VDD sg13_hv_pmos w=2u l=0.4u
XNA8 p2db_d1 p2db_pre VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB8 p2db_d2 p2db_d1 VDD VDD sg13_hv_pmos w=3u l=0.4u
XNB8 p2db_d2 p2db_d1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u

* stage 2 drivers, sized to their lines as the first stage's are
* P1S and P1BS: integrator3's right plates and its CMFB, half of P1's gates
XMS1 P1S p1_d2 VDD VDD sg13_hv_pmos w=14u l=0.4u ng=2
XNS1 P1S p1_d2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMS2 P1BS p1b_d2 VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2
XNS2 P1BS p1b_d2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
* P1DS and P1DBS: integrator3's six left-plate gates, no feedback RC
XMS3 P1DS p1d_d2 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XNS3 P1DS p1d_d2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMS4 P1DBS p1db_d2 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XNS4 P1DBS p1db_d2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
* P2S: integrator3's summing switches, its CMFB and stage 2's DAC logic, half of P2's load
XMS5 P2S p2_d2 VDD VDD sg13_hv_pmos w=28u l=0.4u ng=4
XNS5 P2S p2_d2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* P2BS: the switches and comparator 2's latch clock
XMS6 P2BS p2b_d2 VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2
XNS6 P2BS p2b_d2 VSS VSS sg13_hv_nmos w=7u l=0.45u ng=2
* P2DS and P2DBS: Cs3's two rest switches
XMS7 P2DS p2d_d2 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XNS7 P2DS p2d_d2 VSS VSS sg13_hv_nmos w=4u l=0.45u
XMS8 P2DBS p2db_d2 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XNS8 P2DBS p2db_d2 VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends
