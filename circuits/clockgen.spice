* two-phase non-overlapping clock generator with late phases and switch drivers
.subckt clockgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* input buffer
XMPI0 clkb CLK VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNI0 clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPI1 clkt clkb VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNI1 clkt clkb VSS VSS sg13_hv_nmos w=1u l=0.45u

* phase 1 NOR: high while CLK is high and phase 2's late copy is low
* Wide NOR devices keep the non-overlap near 0.5 ns at ss_cold, so the integration window stays above 9.2 ns.
XMPA1 na1 clkb VDD VDD sg13_hv_pmos w=8u l=0.4u
XMPA2 n1 P2D na1 VDD sg13_hv_pmos w=8u l=0.4u
XMNA1 n1 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u
XMNA2 n1 P2D VSS VSS sg13_hv_nmos w=2u l=0.45u

* phase 2 NOR: high while CLK is low and phase 1's late copy is low
XMPB1 nb1 clkt VDD VDD sg13_hv_pmos w=8u l=0.4u
XMPB2 n2 P1D nb1 VDD sg13_hv_pmos w=8u l=0.4u
XMNB1 n2 clkt VSS VSS sg13_hv_nmos w=2u l=0.45u
XMNB2 n2 P1D VSS VSS sg13_hv_nmos w=2u l=0.45u

* phase 1 chain
* The NOR output is weak, so a taper of 1x and 3x ahead of each driver keeps edges near 0.2 ns on about 150 fF of switch gates.
XMP10 p1x n1 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN10 p1x n1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP11 p1y p1x VDD VDD sg13_hv_pmos w=6u l=0.4u
XMN11 p1y p1x VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP12 P1B p1y VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN12 P1B p1y VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP13 P1 p1x VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN13 P1 p1x VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* phase 1 late copies, two gate delays behind
XMP14 p1z p1y VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN14 p1z p1y VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP15 p1w p1z VDD VDD sg13_hv_pmos w=6u l=0.4u
XMN15 p1w p1z VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP16 P1D p1z VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN16 P1D p1z VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP17 P1DB p1w VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN17 P1DB p1w VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* phase 2 chain
XMP20 p2x n2 VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN20 p2x n2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP21 p2y p2x VDD VDD sg13_hv_pmos w=6u l=0.4u
XMN21 p2y p2x VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP22 P2B p2y VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN22 P2B p2y VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP23 P2 p2x VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN23 P2 p2x VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2

* phase 2 late copies
XMP24 p2z p2y VDD VDD sg13_hv_pmos w=2u l=0.4u
XMN24 p2z p2y VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP25 p2w p2z VDD VDD sg13_hv_pmos w=6u l=0.4u
XMN25 p2w p2z VSS VSS sg13_hv_nmos w=3u l=0.45u
XMP26 P2D p2z VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN26 P2D p2z VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMP27 P2DB p2w VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMN27 P2DB p2w VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
.ends
