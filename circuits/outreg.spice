* output flip-flop, falling edge of CLK
.subckt outreg Y CLK DOUT VDD VSS

* local clocks
XMPC0 ck CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNC0 ck CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPC1 ckt ck VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNC1 ckt ck VSS VSS sg13_hv_nmos w=1u l=0.45u

* master, transparent while CLK is high
XMPD0 yb Y VDD VDD sg13_hv_pmos w=2u l=0.4u
XMND0 yb Y VSS VSS sg13_hv_nmos w=1u l=0.45u
XTM1 yb m1 ckt ck VDD VSS tgate
XMPM0 m2 m1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNM0 m2 m1 VSS VSS sg13_hv_nmos w=1u l=0.45u
* weak keeper, so the data path always wins
XMPM1 m3 m2 VDD VDD sg13_hv_pmos w=0.5u l=1u
XMNM1 m3 m2 VSS VSS sg13_hv_nmos w=0.5u l=1u
XTM2 m3 m1 ck ckt VDD VSS tgate

* slave, transparent while CLK is low
XTS1 m2 s1 ck ckt VDD VSS tgate
XMPS0 s2 s1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNS0 s2 s1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPS1 s3 s2 VDD VDD sg13_hv_pmos w=0.5u l=1u
XMNS1 s3 s2 VSS VSS sg13_hv_nmos w=0.5u l=1u
XTS2 s3 s1 ckt ck VDD VSS tgate

* output driver for a pad or the chip's level shifter
XMPO0 DOUT s2b VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XMNO0 DOUT s2b VSS VSS sg13_hv_nmos w=4u l=0.45u
XMPO1 s2b s1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNO1 s2b s1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
