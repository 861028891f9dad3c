* DAC switch controls: comparator decision gated by phase 2
.subckt daclogic Y YB P2 DP DPB DN DNB VDD VSS

* input buffers, the comparator's only load
XMPY ybuf Y VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNY ybuf Y VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPZ yt ybuf VDD VDD sg13_hv_pmos w=4u l=0.4u
XMNZ yt ybuf VSS VSS sg13_hv_nmos w=2u l=0.45u
XMPW ybt YB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNW ybt YB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPV ybb ybt VDD VDD sg13_hv_pmos w=4u l=0.4u
XMNV ybb ybt VSS VSS sg13_hv_nmos w=2u l=0.45u

* phase 2 with a held fall, in both polarities
* The switches must open 0.2 ns after P2 and, at ff_cold, no later than P2D, since the clock generator
* starts phase 1 from P2D alone. P2D's hold is timed by a resistor, and short rppd resistors here keep
* this hold closer to it over corners than transistors alone. At ss_hot the DAC still opens about 40 ps
* after P2D, which only shortens a non-overlap that has room there. The hold also races the comparator,
* whose next decision must not reach Y before the switches have opened.
* 10u nMOS, so p2_inv falls fast and DP and DN turn on soon after P2
XRS1 VDD p2_inv_src VSS rppd w=1u l=2u
XMPS1 p2_inv P2 p2_inv_src VDD sg13_hv_pmos w=16u l=0.4u
XMNS1 p2_inv P2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMPS2 p2_fast P2 VDD VDD sg13_hv_pmos w=6u l=0.4u
XMNS2 p2_fast P2 VSS VSS sg13_hv_nmos w=3u l=0.45u
XRS3 p2_hold_src VSS VSS rppd w=1u l=1u
XMPS3 p2_hold p2_fast VDD VDD sg13_hv_pmos w=8u l=0.4u
XMNS3 p2_hold p2_fast p2_hold_src VSS sg13_hv_nmos w=10u l=0.45u

* DP and DN, NOR of the inverted decision and p2_inv
* 20u series pMOS for 6 switch gates and the wire, about 60 fF
XMPP1 dp_up ybuf VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMPP2 DP p2_inv dp_up VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNP1 DP ybuf VSS VSS sg13_hv_nmos w=4u l=0.45u
XMNP2 DP p2_inv VSS VSS sg13_hv_nmos w=4u l=0.45u
XMPN1 dn_up ybt VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMPN2 DN p2_inv dn_up VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNN1 DN ybt VSS VSS sg13_hv_nmos w=4u l=0.45u
XMNN2 DN p2_inv VSS VSS sg13_hv_nmos w=4u l=0.45u

* DPB and DNB, one gate from P2 and held by p2_hold
* The 10u series pull-down lets DPB fall with DP, which is two gates from P2. The decision nMOS sits next
* to the output, so the stack node can share charge with DPB only when the decision changes in phase 1,
* never with the idle switch's gate as P2 rises.
XMPQ1 DPB yt VDD VDD sg13_hv_pmos w=4u l=0.4u
XMPQ2 dpb_up P2 VDD VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMPQ3 DPB p2_hold dpb_up VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMNQ1 DPB yt dpb_dn VSS sg13_hv_nmos w=10u l=0.45u
XMNQ2 dpb_dn P2 VSS VSS sg13_hv_nmos w=10u l=0.45u
XMNQ3 dpb_dn p2_hold VSS VSS sg13_hv_nmos w=4u l=0.45u
XMPR1 DNB ybb VDD VDD sg13_hv_pmos w=4u l=0.4u
XMPR2 dnb_up P2 VDD VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMPR3 DNB p2_hold dnb_up VDD sg13_hv_pmos w=24u l=0.4u ng=2
XMNR1 DNB ybb dnb_dn VSS sg13_hv_nmos w=10u l=0.45u
XMNR2 dnb_dn P2 VSS VSS sg13_hv_nmos w=10u l=0.45u
XMNR3 dnb_dn p2_hold VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends
