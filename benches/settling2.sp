Integrator 2's settling over step size and sign, driving integrator3, comparator 1 and its CMFB in cascade mode

.param reference=0
.csparam reference={reference}
.param tw=100n nslow=5 nwarm=4 tper=20.8333n ext1=3n ext2=20n tr=0.2n
.param tfast='0.1u + nslow*tw' tstart='tfast + nwarm*tper' tcyc='tper + ext1' tblk='6*tcyc + ext2' nsize=6
.csparam tper={tper} ext1={ext1} ext2={ext2} tcyc={tcyc} tblk={tblk} tstart={tstart} nsize={nsize}
.csparam tstop={tstart + nsize*tblk + tper/2 + ext1 + 1n}
* start of cycle k of block i; every phase 1 of the blocks is stretched by ext1, the phase 2 of cycle 3 by ext2
.func tcy(i, k) 'tstart + i*tblk + k*tcyc + (k > 3.5)*ext2'

* supply with a 0.1 us ramp, each integrator behind its own ammeter
VDD vdd 0 pwl(0 0 0.1u {vdd})
VSN2 vdd vdd_i2 0
VSN3 vdd vdd_i3 0
* references, 50 ohm with a 5 pF bypass
VCMS vcms 0 1.5
RCM vcms vcm 50
CCM vcm 0 5p
VRPS vrps 0 2.0
RRP vrps vrefp 50
CRP vrefp 0 5p
VRNS vrns 0 1.0
RRN vrns vrefn 50
CRN vrefn 0 5p

* master bias, trimmed by benches/trimmed.py before the run, CASC high
.param trim0=0 trim1=0 trim2=0 trim3=1
VT0 ts0 0 pwl(0 0 0.1u {trim0*vdd})
RT0 ts0 t0 1k
VT1 ts1 0 pwl(0 0 0.1u {trim1*vdd})
RT1 ts1 t1 1k
VT2 ts2 0 pwl(0 0 0.1u {trim2*vdd})
RT2 ts2 t2 1k
VT3 ts3 0 pwl(0 0 0.1u {trim3*vdd})
RT3 ts3 t3 1k
VCASC cascs 0 pwl(0 0 0.1u {vdd})
RCASC cascs casc 1k
VITEST itest 0 1.0
* integrator1 is not here, so its output is tied to the supply
XBIAS t0 t1 t2 t3 casc itest vdd iota2 iota3 icmp icmp2 vcmi vdd 0 bias
VMB2 iota2 ib2 0
VMB3 iota3 ib3 0

* clock, 0.2 ns edges through 50 ohm
* The bias comes within 0.3 % of its final current only 0.8 us after the supply starts. A 10 MHz clock keeps
* the CMFBs working over the first 0.5 us for less than half the cost of 48 MHz; with the clock stopped, the
* outputs sat at the rail. Each block source gives one cycle of every block, and one more phase 1 ends the run.
VCLKW clkw 0 pulse(0 {vdd} 0.1u 0.2n 0.2n {tw/2 - 0.2n} {tw} {nslow})
VCLKF clkf clkw pulse(0 {vdd} {tfast} 0.2n 0.2n {tper/2 - 0.2n} {tper} {nwarm})
VCLK0 clk0 clkf pulse(0 {vdd} {tcy(0, 0)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize + 1})
VCLK1 clk1 clk0 pulse(0 {vdd} {tcy(0, 1)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize})
VCLK2 clk2 clk1 pulse(0 {vdd} {tcy(0, 2)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize})
VCLK3 clk3 clk2 pulse(0 {vdd} {tcy(0, 3)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize})
VCLK4 clk4 clk3 pulse(0 {vdd} {tcy(0, 4)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize})
VCLK5 clk5 clk4 pulse(0 {vdd} {tcy(0, 5)} 0.2n 0.2n {tper/2 + ext1 - 0.2n} {tblk} {nsize})
RCLK clk5 clk 50
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db p1s p1bs p1ds p1dbs p2s p2bs p2ds p2dbs vdd 0 clockgen

* integrator 2's steps, a side
* Block i is for the size d(i). Cycle 0 takes v2 to -m(i), cycle 1 rises by d on the real clock, cycle 2
* falls back, cycle 3 rises by d again with phase 2 stretched, cycle 4 takes v2 to +m(i) and cycle 5 falls by
* d on the real clock. m(i) is the median v2 ahead of steps of that size in the ideal loop at -2 dBFS
* (b2/(a1 a2) = 2.25). No step reaches 0.5 V there, so the largest starts at 0.02 V, where the trend ends.
* The fall from +m(i) is the mirror of the rise from -m(i), so it is held against the same settled rise. A
* settled step taken from another level differed by up to 0.2 mV, through OTA2's gain over the output range.
.param d1=0.05 d2=0.1 d3=0.2 d4=0.3 d5=0.4 d6=0.5
.param m1=0.26 m2=0.225 m3=0.11 m4=0.08 m5=0.045 m6=0.02
* v1 for a step u = a2 v1 - b2 y1 (VREFP - VREFN)/2, with y1 = -sign(u) as the loop decides it
.param a2c=0.5 b2c=0.5625
.func v1for(u) '(u - 0.5*b2c*sgn(u))/a2c'

* v1 a side, moving over 5 ns from 1.5 ns into each phase 2, as OTA1 does
* Started 0.3 ns into phase 2, the move reached Cs2 before its bottom-plate switch had opened and put 26 mV
* into the smallest step.
.func tv(i, k) 'tcy(i, k) - tper/2 - (k > 3.5)*(k < 4.5)*ext2 + 1.5n'
VV1 v1s 0 pwl(0 0
+ {tv(0,0)} 0 {tv(0,0)+5n} {v1for(-m1)} {tv(0,1)} {v1for(-m1)} {tv(0,1)+5n} {v1for(d1)}
+ {tv(0,2)} {v1for(d1)} {tv(0,2)+5n} {v1for(-d1)} {tv(0,3)} {v1for(-d1)} {tv(0,3)+5n} {v1for(d1)}
+ {tv(0,4)} {v1for(d1)} {tv(0,4)+5n} {v1for(2*m1-d1)} {tv(0,5)} {v1for(2*m1-d1)} {tv(0,5)+5n} {v1for(-d1)}
+ {tv(1,0)} {v1for(-d1)} {tv(1,0)+5n} {v1for(-m2-m1+d1)} {tv(1,1)} {v1for(-m2-m1+d1)} {tv(1,1)+5n} {v1for(d2)}
+ {tv(1,2)} {v1for(d2)} {tv(1,2)+5n} {v1for(-d2)} {tv(1,3)} {v1for(-d2)} {tv(1,3)+5n} {v1for(d2)}
+ {tv(1,4)} {v1for(d2)} {tv(1,4)+5n} {v1for(2*m2-d2)} {tv(1,5)} {v1for(2*m2-d2)} {tv(1,5)+5n} {v1for(-d2)}
+ {tv(2,0)} {v1for(-d2)} {tv(2,0)+5n} {v1for(-m3-m2+d2)} {tv(2,1)} {v1for(-m3-m2+d2)} {tv(2,1)+5n} {v1for(d3)}
+ {tv(2,2)} {v1for(d3)} {tv(2,2)+5n} {v1for(-d3)} {tv(2,3)} {v1for(-d3)} {tv(2,3)+5n} {v1for(d3)}
+ {tv(2,4)} {v1for(d3)} {tv(2,4)+5n} {v1for(2*m3-d3)} {tv(2,5)} {v1for(2*m3-d3)} {tv(2,5)+5n} {v1for(-d3)}
+ {tv(3,0)} {v1for(-d3)} {tv(3,0)+5n} {v1for(-m4-m3+d3)} {tv(3,1)} {v1for(-m4-m3+d3)} {tv(3,1)+5n} {v1for(d4)}
+ {tv(3,2)} {v1for(d4)} {tv(3,2)+5n} {v1for(-d4)} {tv(3,3)} {v1for(-d4)} {tv(3,3)+5n} {v1for(d4)}
+ {tv(3,4)} {v1for(d4)} {tv(3,4)+5n} {v1for(2*m4-d4)} {tv(3,5)} {v1for(2*m4-d4)} {tv(3,5)+5n} {v1for(-d4)}
+ {tv(4,0)} {v1for(-d4)} {tv(4,0)+5n} {v1for(-m5-m4+d4)} {tv(4,1)} {v1for(-m5-m4+d4)} {tv(4,1)+5n} {v1for(d5)}
+ {tv(4,2)} {v1for(d5)} {tv(4,2)+5n} {v1for(-d5)} {tv(4,3)} {v1for(-d5)} {tv(4,3)+5n} {v1for(d5)}
+ {tv(4,4)} {v1for(d5)} {tv(4,4)+5n} {v1for(2*m5-d5)} {tv(4,5)} {v1for(2*m5-d5)} {tv(4,5)+5n} {v1for(-d5)}
+ {tv(5,0)} {v1for(-d5)} {tv(5,0)+5n} {v1for(-m6-m5+d5)} {tv(5,1)} {v1for(-m6-m5+d5)} {tv(5,1)+5n} {v1for(d6)}
+ {tv(5,2)} {v1for(d6)} {tv(5,2)+5n} {v1for(-d6)} {tv(5,3)} {v1for(-d6)} {tv(5,3)+5n} {v1for(d6)}
+ {tv(5,4)} {v1for(d6)} {tv(5,4)+5n} {v1for(2*m6-d6)} {tv(5,5)} {v1for(2*m6-d6)} {tv(5,5)+5n} {v1for(-d6)})
RV1 v1s 0 1meg
EINP inp_s vcms v1s 0 1
RINP inp_s inp 50
EINN inn_s vcms 0 v1s 1
RINN inn_s inn 50

* y1 and its complement 1.5 ns into phase 1, where comparator 1 sets them, 200 ohm
* The DAC stays off until block 0. y1 is -1 in cycles 1 and 3 and +1 in cycles 2 and 5; the setup steps of
* cycles 0 and 4 fall and rise in blocks 0 to 2 and rise and fall in blocks 3 to 5.
.func ty(i, k) 'tcy(i, k) + 1.5n'
VY2 ys0 0 pulse(0 {vdd} {ty(0, 2)} {tr} {tr} {tcyc - tr} {tblk} {nsize})
VY5 ys1 ys0 pulse(0 {vdd} {ty(0, 5)} {tr} {tr} {tcyc - tr} {tblk} {nsize})
VY0 ys2 ys1 pwl(0 0 {ty(0, 0)} 0 {ty(0, 0) + tr} {vdd} {ty(0, 1)} {vdd} {ty(0, 1) + tr} 0
+ {ty(1, 0)} 0 {ty(1, 0) + tr} {vdd} {ty(1, 1)} {vdd} {ty(1, 1) + tr} 0
+ {ty(2, 0)} 0 {ty(2, 0) + tr} {vdd} {ty(2, 1)} {vdd} {ty(2, 1) + tr} 0)
VY4 ys ys2 pwl(0 0 {ty(3, 4)} 0 {ty(3, 4) + tr} {vdd} {ty(3, 5)} {vdd} {ty(3, 5) + tr} 0
+ {ty(4, 4)} 0 {ty(4, 4) + tr} {vdd} {ty(4, 5)} {vdd} {ty(4, 5) + tr} 0
+ {ty(5, 4)} 0 {ty(5, 4) + tr} {vdd} {ty(5, 5)} {vdd} {ty(5, 5) + tr} 0)
RY ys y 200
VYB1 ybs0 0 pulse(0 {vdd} {ty(0, 1)} {tr} {tr} {tcyc - tr} {tblk} {nsize})
VYB3 ybs1 ybs0 pulse(0 {vdd} {ty(0, 3)} {tr} {tr} {tcyc + ext2 - tr} {tblk} {nsize})
VYB0 ybs2 ybs1 pwl(0 0 {ty(3, 0)} 0 {ty(3, 0) + tr} {vdd} {ty(3, 1)} {vdd} {ty(3, 1) + tr} 0
+ {ty(4, 0)} 0 {ty(4, 0) + tr} {vdd} {ty(4, 1)} {vdd} {ty(4, 1) + tr} 0
+ {ty(5, 0)} 0 {ty(5, 0) + tr} {vdd} {ty(5, 1)} {vdd} {ty(5, 1) + tr} 0)
VYB4 ybs ybs2 pwl(0 0 {ty(0, 4)} 0 {ty(0, 4) + tr} {vdd} {ty(0, 5)} {vdd} {ty(0, 5) + tr} 0
+ {ty(1, 4)} 0 {ty(1, 4) + tr} {vdd} {ty(1, 5)} {vdd} {ty(1, 5) + tr} 0
+ {ty(2, 4)} 0 {ty(2, 4) + tr} {vdd} {ty(2, 5)} {vdd} {ty(2, 5) + tr} 0)
RYB ybs yb 200
XDAC y yb p2 dp dpb dn dnb vdd 0 daclogic
XDACY y yb p2s dpy dpby dny dnby vdd 0 daclogic

* y2 from comparator 2, so that stage 2 runs its own loop and v3 stays in range
* y2 is forced to -1 in both rises of block 1. With v2 at -m2 = -0.225 V a side and y1 = -1, v3 then steps by
* 0.25 (-0.225) + 0.03125 + 0.125 = +0.1 V a side for integrator3's own figure.
VEN ens 0 pwl(0 0 {ty(0, 0)} 0 {ty(0, 0) + tr} 1)
REN ens 0 1meg
VF fs 0 pwl(0 0 {ty(1,1)} 0 {ty(1,1) + tr} 1 {ty(1,2)} 1 {ty(1,2) + tr} 0
+ {ty(1,3)} 0 {ty(1,3) + tr} 1 {ty(1,4)} 1 {ty(1,4) + tr} 0)
RF fs 0 1meg
BY2 y2s 0 V = v(ens)*(1 - v(fs))*v(y2c)
RY2 y2s y2 200
BYB2 yb2s 0 V = v(ens)*((1 - v(fs))*v(yb2c) + v(fs)*v(vdd))
RYB2 yb2s yb2 200
XDAC2 y2 yb2 p2s dp2 dpb2 dn2 dnb2 vdd 0 daclogic

* integrator 2 with its loads, integrator3 on the stage 2 lines, and the two comparators
XI2 inp inn vrefp vrefn dp dn dpb dnb o2p o2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db vdd_i2 0 integrator2
XCMP o2p o2n p2b yc ycb icmp vdd vdd 0 comparator
XI3 o2p o2n vrefp vrefn dp2 dn2 dpb2 dnb2 dpy dny dpby dnby o3p o3n vcm vcmi ib3 p1s p1bs p1ds p1dbs
+ p2s p2bs p2ds p2dbs vdd_i3 0 integrator3
XCMP2 o3p o3n p2bs y2c yb2c icmp2 casc vdd 0 comparator

* estimated wire loads, the top level's figures
CWV1P inp 0 15f
CWV1N inn 0 15f
CW2P o2p 0 20f
CW2N o2n 0 20f
CW3P o3p 0 5f
CW3N o3n 0 5f
CWP1 p1 0 30f
CWP1B p1b 0 30f
CWP1D p1d 0 30f
CWP1DB p1db 0 30f
CWP2 p2 0 30f
CWP2B p2b 0 30f
CWP2D p2d 0 30f
CWP2DB p2db 0 30f
CWP1S p1s 0 15f
CWP1BS p1bs 0 15f
CWP1DS p1ds 0 15f
CWP1DBS p1dbs 0 15f
CWP2S p2s 0 20f
CWP2BS p2bs 0 20f
CWP2DS p2ds 0 15f
CWP2DBS p2dbs 0 15f
CWDP dp 0 20f
CWDPB dpb 0 20f
CWDN dn 0 20f
CWDNB dnb 0 20f
CWDP2 dp2 0 10f
CWDPB2 dpb2 0 10f
CWDN2 dn2 0 10f
CWDNB2 dnb2 0 10f
CWDPY dpy 0 10f
CWDPBY dpby 0 10f
CWDNY dny 0 10f
CWDNBY dnby 0 10f
CWY y 0 10f
CWYB yb 0 10f
CWYC yc 0 5f
CWYCB ycb 0 5f
CWY2 y2c 0 5f
CWYB2 yb2c 0 5f
CWB2 iota2 0 30f
CWB3 iota3 0 30f
CWBC icmp 0 30f
CWBC2 icmp2 0 30f
CWVC vcmi 0 50f
CWCASC casc 0 20f

.control
set num_threads=1
save v(o2p) v(o2n) v(o3p) v(o3n) v(vdd) v(p2) v(vcmi) i(vsn2) i(vsn3) i(vmb2) i(vmb3)

* run settings
* reference=1 is gear at reltol 1e-4 with a 50 ps step limit. Against it at tt, trapezoidal integration at
* reltol 2e-3 with a 0.5 ns limit reads the figures of 0.2 V and more 1 to 5 % low and the smaller ones
* within 0.04 mV, in a ninth of the time. Reltol 1e-3 cost 30 % more and moved no figure by more than 0.04 mV;
* a 1 ns limit read the largest steps 5 % lower still and a 2 ns limit 20 % lower. pivtol is as in
* settling.sp, where the default made Sparse reorder into four times the fill-in at ss_cold.
if reference > 0
  option method=gear reltol=1e-4
  tran 50p $&tstop
else
  option method=trap reltol=2e-3 pivtol=1e-15
  tran 0.5n $&tstop
end

let last = length(time) - 1
let half = v(vdd)[last] / 2
set h = "$&half"
let v2 = v(o2p) - v(o2n)
let v3 = v(o3p) - v(o3n)
let cm2 = (v(o2p) + v(o2n)) / 2
let cm3 = (v(o3p) + v(o3n)) / 2
let index = vector(length(time))

* samples in every phase 1 of the blocks: early, 0.5 ns ahead of where the real clock would end it, and late,
* at the end of the stretch
* A step runs from the late sample of its cycle to the early one of the next, which is where Cs3 samples v2.
* It takes in the phase 1 after the step, where OTA2 holding v2 makes up part of what the output still
* lacked when phase 2 ended, while the charge that never left Cs2 and Cd2 stays missing. The stretch leaves
* OTA2 settled ahead of every step. The CLK edge that ends phase 1 moves v2 by 0.7 % within 0.3 ns, and the
* early sample stays clear of it.
let count = 6 * nsize + 1
let e2 = vector(count) * 0
let l2 = vector(count) * 0
let e3 = vector(count) * 0
let l3 = vector(count) * 0
let hold = 0
let j = 0
while j < count
  let t = tstart + j * tcyc + floor((j + 2) / 6) * ext2 + tper / 2 - 0.5e-9
  let n = vecmax(index * (time le t))
  let w = (t - time[n]) / (time[n + 1] - time[n])
  let e2[j] = v2[n] + w * (v2[n + 1] - v2[n])
  let e3[j] = v3[n] + w * (v3[n + 1] - v3[n])
  let t = t + ext1
  let n = vecmax(index * (time le t))
  let w = (t - time[n]) / (time[n + 1] - time[n])
  let l2[j] = v2[n] + w * (v2[n + 1] - v2[n])
  let l3[j] = v3[n] + w * (v3[n + 1] - v3[n])
  if abs(l2[j] - e2[j]) > hold
    let hold = abs(l2[j] - e2[j])
  end
  let j = j + 1
end
let hold = hold * 1e3

* figures along each step, positive for a step that fell short of the settled one
* edge is the stretched rise at the output when phase 2 would have ended, against its end.
compose sizes values 0.05 0.1 0.2 0.3 0.4 0.5
let settle = vector(2 * nsize) * 0
let edge = vector(nsize) * 0
let drift = 0
echo
echo "size_v  settled_mv  edge_mv  rise_from_v  rise_mv  settle_p_mv  fall_from_v  fall_mv  settle_m_mv  vcmi_v  ibias2_ua"
let b = 0
while b < nsize
  let j = 6 * b
  let rise = e2[j + 2] - l2[j + 1]
  let settled = e2[j + 4] - l2[j + 3]
  let fall = e2[j + 6] - l2[j + 5]
  let settle[2 * b] = (settled - rise) * 1e3
  let settle[2 * b + 1] = (settled + fall) * 1e3
  let t = tstart + b * tblk + 3 * tcyc + tper / 2 + ext1 + 1e-9
  set tm = "$&t"
  meas tran t2end when v(p2)=$h fall=1 td=$tm
  let t = t2end - ext2
  set tm = "$&t"
  meas tran vedge find v2 at=$tm
  let t = tstart + b * tblk + 4 * tcyc + ext2 - 0.5e-9
  set tm = "$&t"
  meas tran vfinal find v2 at=$tm
  let t = t - 5e-9
  set tm = "$&t"
  meas tran vlate find v2 at=$tm
  let edge[b] = (vfinal - vedge) * 1e3
  if abs(vfinal - vlate) * 1e3 > drift
    let drift = abs(vfinal - vlate) * 1e3
  end
  let t = tstart + b * tblk
  set ta = "$&t"
  let t = t + tblk
  set tb = "$&t"
  meas tran ib2_block avg i(vmb2) from=$ta to=$tb
  meas tran vcmi_block avg v(vcmi) from=$ta to=$tb
  let row_size = sizes[b]
  let row_settled = floor(settled * 1e5 + 0.5) / 100
  let row_edge = floor(edge[b] * 1e3 + 0.5) / 1e3
  let row_rise_from = floor(l2[j + 1] / 2 * 1e4 + 0.5) / 1e4
  let row_rise = floor(rise * 1e5 + 0.5) / 100
  let row_p = floor(settle[2 * b] * 1e3 + 0.5) / 1e3
  let row_fall_from = floor(l2[j + 5] / 2 * 1e4 + 0.5) / 1e4
  let row_fall = floor(fall * 1e5 + 0.5) / 100
  let row_m = floor(settle[2 * b + 1] * 1e3 + 0.5) / 1e3
  let row_vcmi = floor(vcmi_block * 1e4 + 0.5) / 1e4
  let row_ib = floor(ib2_block * 1e9 + 0.5) / 1e3
  echo "$&row_size  $&row_settled  $&row_edge  $&row_rise_from  $&row_rise  $&row_p  $&row_fall_from  $&row_fall  $&row_m  $&row_vcmi  $&row_ib"
  let b = b + 1
end
echo

* integrator3 in the two rises of block 1
* The setups leave the two rises a few mV apart in v2, so the real-clock rise of v3 is first corrected by
* Cs3/Cint3 = 0.25 of that difference.
let step3 = e3[10] - l3[9]
let rise3 = e3[8] - l3[7] + 0.25 * (l2[9] - l2[7])
let settle3 = (step3 - rise3) / step3 * 100
let start3 = l3[9] / 2

* bias currents and common modes over the first block and over the last
let t = tstart
set ta = "$&t"
let t = tstart + tblk
set tb = "$&t"
meas tran ib2_test avg i(vmb2) from=$ta to=$tb
meas tran ib3_test avg i(vmb3) from=$ta to=$tb
meas tran io2_test avg i(vsn2) from=$ta to=$tb
meas tran io3_test avg i(vsn3) from=$ta to=$tb
meas tran cm2_test avg cm2 from=$ta to=$tb
meas tran cm3_test avg cm3 from=$ta to=$tb
meas tran vcmi_test avg v(vcmi) from=$ta to=$tb
let t = tstart + (nsize - 1) * tblk
set ta = "$&t"
let t = tstart + nsize * tblk
set tb = "$&t"
meas tran ib2_end avg i(vmb2) from=$ta to=$tb
meas tran ib3_end avg i(vmb3) from=$ta to=$tb
meas tran io2_end avg i(vsn2) from=$ta to=$tb
meas tran io3_end avg i(vsn3) from=$ta to=$tb
meas tran cm2_end avg cm2 from=$ta to=$tb
meas tran cm3_end avg cm3 from=$ta to=$tb
meas tran vcmi_end avg v(vcmi) from=$ta to=$tb
set ta = "$&tstart"
set tb = "$&tstop"
meas tran v3_min min v3 from=$ta to=$tb
meas tran v3_max max v3 from=$ta to=$tb

let i = 0
foreach name p050 m050 p100 m100 p200 m200 p300 m300 p400 m400 p500 m500
  let x = settle[i]
  echo "settle2_{$name}_mv = $&x"
  let i = i + 1
end
let i = 0
foreach name 050 100 200 300 400 500
  let x = edge[i]
  echo "edge2_{$name}_mv = $&x"
  let i = i + 1
end
echo "settle3_pct = $&settle3"
let x = step3 / 2
echo "step3_v = $&x"
echo "start3_v = $&start3"
echo "hold_mv = $&hold"
echo "drift_mv = $&drift"
let x = ib2_test * 1e6
echo "ibias2_ua = $&x"
let x = ib2_end * 1e6
echo "ibias2_end_ua = $&x"
let x = ib3_test * 1e6
echo "ibias3_ua = $&x"
let x = ib3_end * 1e6
echo "ibias3_end_ua = $&x"
let x = io2_test * 1e6
echo "i_int2_ua = $&x"
let x = io2_end * 1e6
echo "i_int2_end_ua = $&x"
let x = io3_test * 1e6
echo "i_int3_ua = $&x"
let x = io3_end * 1e6
echo "i_int3_end_ua = $&x"
echo "v2_cm_v = $&cm2_test"
echo "v2_cm_end_v = $&cm2_end"
echo "v3_cm_v = $&cm3_test"
echo "v3_cm_end_v = $&cm3_end"
echo "vcmi_v = $&vcmi_test"
echo "vcmi_end_v = $&vcmi_end"
let x = v3_min / 2
echo "v3_min_v = $&x"
let x = v3_max / 2
echo "v3_max_v = $&x"
rusage totiter tranpoints time
.endc
.end
