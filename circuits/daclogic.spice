* DAC switch controls: comparator decision gated by phase 2
.subckt daclogic Y YB P2 DP DPB DN DNB VDD VSS

* input buffers, the comparator's only load
XMPY ybuf Y VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNY ybuf Y VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPZ yt ybuf VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNZ yt ybuf VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPW ybt YB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNW ybt YB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPV ybb ybt VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNV ybb ybt VSS VSS sg13_hv_nmos w=1u l=0.45u

* NAND with phase 2, in place of the first stage of the late-phase delay line
XMPP1 dpx yt VDD VDD sg13_hv_pmos w=3u l=0.4u
XMPP2 dpx P2 VDD VDD sg13_hv_pmos w=3u l=0.4u
XMNP1 dpx yt np VSS sg13_hv_nmos w=3u l=0.45u
XMNP2 np P2 VSS VSS sg13_hv_nmos w=3u l=0.45u
XMPN1 dnx ybb VDD VDD sg13_hv_pmos w=3u l=0.4u
XMPN2 dnx P2 VDD VDD sg13_hv_pmos w=3u l=0.4u
XMNN1 dnx ybb nn VSS sg13_hv_nmos w=3u l=0.45u
XMNN2 nn P2 VSS VSS sg13_hv_nmos w=3u l=0.45u

* drivers, sized as the clock generator's for two integrators' reference switches
XMPP3 dpy dpx VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNP3 dpy dpx VSS VSS sg13_hv_nmos w=3u l=0.45u
XMPP4 DP dpx VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMNP4 DP dpx VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMPP5 DPB dpy VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMNP5 DPB dpy VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMPN3 dny dnx VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNN3 dny dnx VSS VSS sg13_hv_nmos w=3u l=0.45u
XMPN4 DN dnx VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMNN4 DN dnx VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMPN5 DNB dny VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMNN5 DNB dny VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
.ends
