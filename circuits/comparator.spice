* quantizer: resistor-loaded preamplifier, StrongARM latch, NOR SR latch
* The preamplifier runs all the time and gives a gain of about 5 ahead of the StrongARM,
* which also keeps the latch kickback off the second integrator. While LATCH is low the
* StrongARM nodes are pulled to VDD and the SR latch holds Y and YB. When LATCH rises the
* StrongARM regenerates, one of XA or XB falls and the SR latch takes the new decision.
* RUN low holds the SR latch with Y and YB both low, which keeps the output flip-flop low and leaves both DAC
* switches of the DAC logic open, whatever the StrongARM decides with its bias cut (design review, R20).
* The first stage's comparator has RUN tied high.
.subckt comparator INP INN LATCH Y YB IBIAS RUN VDD VSS

* bias
* gm/ID near 10 at L = 1u and 10 uA, saturated with the tail node down to 0.25 V
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=7u l=1u ng=1
* two copies of the diode give the 20 uA tail
XMT1 TAIL IBIAS VSS VSS sg13_hv_nmos w=7u l=1u ng=1
XMT2 TAIL IBIAS VSS VSS sg13_hv_nmos w=7u l=1u ng=1

* preamplifier
* 16u x 1u for matching, gm/ID about 14 at 10 uA a side, gm near 140 uS
XMP1 PN INP TAIL VSS sg13_hv_nmos w=16u l=1u ng=4
XMP2 PP INN TAIL VSS sg13_hv_nmos w=16u l=1u ng=4
* 36 kohm (138 squares of 260 ohm) sets the gain to 5 and drops 0.36 V at 10 uA.
* They are 1u wide because the kit's 10 nm width mismatch is 2% on a 0.5u resistor.
XRL1 VDD PN VSS rppd w=1u l=138u
XRL2 VDD PP VSS rppd w=1u l=138u

* StrongARM input pair and clocked tail
* While the tail is on, the input channel ties PP to DA and STAIL, and the reset lifts both
* by about VDD. Small input devices and 50 fF on PP and PN keep PP below VDD, where 4u
* devices alone lifted it 1.4 V above, at the cost of a 2.5 ns preamplifier time constant.
XML1 DA PP STAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1
XML2 DB PN STAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCK1 PP VSS cap_cmim w=5.8u l=5.8u
XCK2 PN VSS cap_cmim w=5.8u l=5.8u
XMLT STAIL LATCH VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled pairs
* the nMOS pair refers a quarter of its mismatch to the input, so it is 0.9u long
* the pMOS carries about a fifth of the nMOS current density, so it is wider
XMN1 XA XB DA VSS sg13_hv_nmos w=3u l=0.9u ng=1
XMN2 XB XA DB VSS sg13_hv_nmos w=3u l=0.9u ng=1
XMQ1 XA XB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2
XMQ2 XB XA VDD VDD sg13_hv_pmos w=4u l=0.4u ng=2

* reset to VDD while LATCH is low
* small switches, the reset has a whole half period
XMR1 XA LATCH VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR2 XB LATCH VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR3 DA LATCH VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR4 DB LATCH VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* buffers between the StrongARM and the SR latch
* The SR latch loads its inputs differently in its two states, which would give the
* StrongARM a memory of the last decision, so equal inverters take XA and XB first.
XMIA1 XAI XA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIA2 XAI XA VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMIB1 XBI XB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIB2 XBI XB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* SR latch, Y = NOR(XBI, YB, HOLD), YB = NOR(XAI, Y, HOLD), HOLD = not RUN
* a positive input drops XA first, which raises XAI and pulls YB low
* series pMOS 8u each, three in a stack, drive the cross input, two DAC-logic inverters and 5 fF as the
* two 6u of a plain NOR did
XMSP1 Y XBI SA VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSP2 SA YB SC VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSP5 SC hold VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSN1 Y XBI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSN2 Y YB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSN5 Y hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSP3 YB XAI SB VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSP4 SB Y SD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSP6 SD hold VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMSN3 YB XAI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSN4 YB Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSN6 YB hold VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* RUN inverter, static
XMHP hold RUN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMHN hold RUN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
