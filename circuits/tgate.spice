* transmission gate, no clock boosting
.subckt tgate A B EN ENB VDD VSS
* about 400 ohm at mid-rail, 3.0 V, ss; keeps the 0.25 pF sampling time constant near 0.1 ns
XMN A EN B VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMP A ENB B VDD sg13_hv_pmos w=8u l=0.4u ng=2
.ends
