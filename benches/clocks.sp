clock generator and DAC logic timing
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 2n 0.2n 0.2n {0.5/48e6-0.2n} {1/48e6})
RCLK clks clk 50
VY ys 0 {vdd}
RY ys y 200
XY y yb vdd 0 invload
X1 clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clockgen
X2 y yb p2 dp dpb dn dnb vdd 0 daclogic
* switch gates of two integrators, about 150 fF a line
CL1 p1 0 150f
CL2 p1b 0 150f
CL3 p1d 0 150f
CL4 p1db 0 150f
CL5 p2 0 150f
CL6 p2b 0 150f
CL7 p2d 0 150f
CL8 p2db 0 150f
CL9 dp 0 100f
CL10 dpb 0 100f
CL11 dn 0 100f
CL12 dnb 0 100f
.subckt invload a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.4u
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u
.ends
.control
set num_threads=1
save clk p1 p1d p2 p2d dp dn vdd
tran 10p 100n
let half = v(vdd)[0]/2
set h = "$&half"
meas tran nov12 trig v(p1d) val=$h fall=3 targ v(p2) val=$h rise=3
meas tran nov21 trig v(p2d) val=$h fall=3 targ v(p1) val=$h rise=3
meas tran el1 trig v(p1) val=$h fall=3 targ v(p1d) val=$h fall=3
meas tran el2 trig v(p2) val=$h fall=3 targ v(p2d) val=$h fall=3
meas tran el2r trig v(p2) val=$h rise=3 targ v(p2d) val=$h rise=3
meas tran dacon trig v(p2) val=$h rise=3 targ v(dp) val=$h rise=3
meas tran dacoff trig v(p2) val=$h fall=3 targ v(dp) val=$h fall=3
meas tran window trig v(dp) val=$h rise=3 targ v(p2) val=$h fall=4
let nonoverlap_ns = 1e9*((nov12 lt nov21)*nov12 + (nov12 ge nov21)*nov21)
let early_late_ns = 1e9*((el1 lt el2)*el1 + (el1 ge el2)*el2)
let window_ns = window*1e9
print nonoverlap_ns early_late_ns window_ns
print nov12 nov21 el1 el2 el2r dacon dacoff
.endc
.end
