* transmission gate for the CMFB's 20 fF capacitors
.subckt cmswitch A B EN ENB VDD VSS
* near-minimum devices: a few kohm still settles 60 fF in 0.2 ns, and the small channel charge keeps the
* CMFB's offset down (the integrators' gate put the output common mode 0.25 V high at tt)
XMN A EN B VSS sg13_hv_nmos w=0.6u l=0.45u
XMP A ENB B VDD sg13_hv_pmos w=1.2u l=0.4u
.ends
