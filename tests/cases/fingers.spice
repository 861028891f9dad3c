* test case for layout/merge.py, written for the test: two fingers of one nMOS, the second with drain and
* source swapped, a dummy with every terminal on VSS, a wiring capacitor and a device of another length
.subckt cell A B G VSS
X0 A G B VSS sg13_hv_nmos w=2u l=0.45u ad=1p as=3p pd=4u ps=6u
X1 B G A VSS sg13_hv_nmos w=2u l=0.45u ad=5p as=7p pd=8u ps=10u
X2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.45u
X3 A G B VSS sg13_hv_nmos w=2u l=1u
C0 A VSS 1.5e-15
.ends
