Output range of OTA1 and OTA2 in their integrators, integrator1 driving integrator2 on the real bias and clocks

* cycle plan
* Cycle k starts with phase 1 at tc + k*tper. The DAC is held off for 8 cycles while the bias starts and then
* runs against an equal input (x = y = -1, +1, ...) until nwarm. Two setup cycles with y = -1 (x = xs, then
* +FS) take v1 to v1hold, 1.3 V with a2 = b2 = 0.5. From k2, y = +1 with x = +FS holds v1, so v2 climbs by
* a2*v1hold - b2 = 0.15 V a cycle. From k1, y = -1 with x = -0.8 FS adds 0.1 V a cycle to v1. Each ramp ends
* near the point where the ideal output would reach the rails. We ramp in one direction only, because both
* integrators are fully differential and symmetric.
* The integrators run open loop here and add up their own offsets. With the DAC off through the warm-up,
* v2 had drifted to -0.37 V by the setup at ss_hot, and x = y keeps that drift near 0.1 V. The hold of v1
* follows integrator1's accuracy (1.27 V instead of 1.3 V at ss_hot), so the ideal v2 step uses the
* measured v1, and the v2 ramp is long enough for 0.12 V steps from 0.85 V.
* integrator2's coefficients as drawn, Cs2/Cint2 and Cd2/Cint2
.param a2c=0.5 b2c=0.5625
.param v1hold='(0.15 + b2c)/a2c' xs='2*(v1hold - 1) - 1'
.csparam a2c={a2c} b2c={b2c} v1hold={v1hold} xs={xs}
.param tc=150n tper=20.8333n nwarm=28
.param k2='nwarm + 2' n2='floor((vdd - 0.85)/0.12)' n1='floor((vdd - v1hold)/0.1 + 0.5)'
.param k1='k2 + n2' kend='k1 + n1'
* y and the DAC change 3 ns into phase 1, x halfway through the phase 2 ahead of its sample
.func ty(k) 'tc + k*tper + 3n'
.func tx(k) 'tc + k*tper - tper/4'

* supply with a 0.1 us ramp
VDD vdd 0 pwl(0 0 0.1u {vdd})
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

* master bias, trimmed by benches/trimmed.py before the run
.param trim0=0 trim1=0 trim2=0 trim3=1
VT0 ts0 0 pwl(0 0 0.1u {trim0*vdd})
RT0 ts0 t0 1k
VT1 ts1 0 pwl(0 0 0.1u {trim1*vdd})
RT1 ts1 t1 1k
VT2 ts2 0 pwl(0 0 0.1u {trim2*vdd})
RT2 ts2 t2 1k
VT3 ts3 0 pwl(0 0 0.1u {trim3*vdd})
RT3 ts3 t3 1k
VITEST itest 0 1.0
* CASC low: the second stage's two outputs are cut, and tied to the supply here
XBIAS t0 t1 t2 t3 0 itest iota1 iota2 vdd icmp vdd vcmi vdd 0 bias
VMB1 iota1 ib1 0
VMB2 iota2 ib2 0

* clock, 0.2 ns edges through 50 ohm
VCLK clks 0 pulse(0 {vdd} {tc} 0.2n 0.2n {tper/2 - 0.2n} {tper})
RCLK clks clk 50
* the second stage's lines are left open here: their drivers load the pre-driver nodes as in the IP
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db p1s p1bs p1ds p1dbs p2s p2bs p2ds p2dbs vdd 0 clockgen

* decisions in place of the comparator's SR latch, 200 ohm
VYW yws 0 pulse(0 {vdd} {ty(9)} 0.2n 0.2n {tper - 0.2n} {2*tper} {(nwarm - 8)/2})
VY ys yws pwl(0 0 {ty(k2)} 0 {ty(k2)+0.2n} {vdd} {ty(k1)} {vdd} {ty(k1)+0.2n} 0)
RY ys y 200
VYBW ybws 0 pulse(0 {-vdd} {ty(9)} 0.2n 0.2n {tper - 0.2n} {2*tper} {(nwarm - 8)/2})
VYB ybs ybws pwl(0 0 {ty(8)} 0 {ty(8)+0.2n} {vdd} {ty(k2)} {vdd} {ty(k2)+0.2n} 0 {ty(k1)} 0 {ty(k1)+0.2n} {vdd})
RYB ybs yb 200
XDAC y yb p2 dp dpb dn dnb vdd 0 daclogic

* input, 50 ohm and 0.15 ns edges
VINW inp_w 0 pulse(0 1.0 {tx(9)} 0.15n 0.15n {tper - 0.15n} {2*tper} {(nwarm - 8)/2})
VINP inp_s inp_w pwl(0 1.5 {tx(8)} 1.5 {tx(8)+0.15n} 1.0 {tx(nwarm)} 1.0 {tx(nwarm)+0.15n} {1.5 + xs/2}
+ {tx(nwarm+1)} {1.5 + xs/2} {tx(nwarm+1)+0.15n} 2.0 {tx(k1)} 2.0 {tx(k1)+0.15n} 1.1)
RINP inp_s inp 50
VINNW inn_w 0 pulse(0 -1.0 {tx(9)} 0.15n 0.15n {tper - 0.15n} {2*tper} {(nwarm - 8)/2})
VINN inn_s inn_w pwl(0 1.5 {tx(8)} 1.5 {tx(8)+0.15n} 2.0 {tx(nwarm)} 2.0 {tx(nwarm)+0.15n} {1.5 - xs/2}
+ {tx(nwarm+1)} {1.5 - xs/2} {tx(nwarm+1)+0.15n} 1.0 {tx(k1)} 1.0 {tx(k1)+0.15n} 1.9)
RINN inn_s inn 50

* the two integrators and the comparator that loads integrator2
XI1 inp inn vrefp vrefn dp dn dpb dnb o1p o1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b vdd 0 integrator1
XI2 o1p o1n vrefp vrefn dp dn dpb dnb o2p o2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
XCMP o2p o2n p2b yc ycb icmp vdd vdd 0 comparator

* estimated wire loads, the top level's figures
CW1P o1p 0 15f
CW1N o1n 0 15f
CW2P o2p 0 10f
CW2N o2n 0 10f
CWP1 p1 0 30f
CWP1B p1b 0 30f
CWP1D p1d 0 30f
CWP1DB p1db 0 30f
CWP2 p2 0 30f
CWP2B p2b 0 30f
CWP2D p2d 0 30f
CWP2DB p2db 0 30f
CWDP dp 0 20f
CWDPB dpb 0 20f
CWDN dn 0 20f
CWDNB dnb 0 20f
CWY y 0 5f
CWYB yb 0 5f
CWYC yc 0 5f
CWYCB ycb 0 5f
CWB1 iota1 0 30f
CWB2 iota2 0 30f
CWBC icmp 0 30f
CWVC vcmi 0 50f

* Trapezoidal integration at reltol 2e-3 with a 0.5 ns step limit runs in about a third of the time of gear at
* reltol 1e-3 with a 0.2 ns limit (reference=1). The knees moved by at most 3.5 mV at the four corners and the
* first steps by at most 0.5 %, with integrator2's first ramp step the least accurate. Gear at reltol 1e-3 had
* given the ramp steps of reltol 1e-4 within 0.15 mV at ss_hot.
.param reference=0
.csparam reference={reference}
* one cycle beyond the plan, so that a plan rounded the other way in the control section still fits
.csparam tstop={tc + (kend + 1)*tper}
.option klu

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(vcmi) i(vmb1) i(vmb2)
if reference > 0
  option method=gear reltol=1e-3
  tran 0.2n $&tstop
else
  option method=trap reltol=2e-3
  tran 0.5n $&tstop
end

* cycle plan, as in the .param lines
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let tc = 150e-9
let tper = 20.8333e-9
let k2 = 30
let n2 = floor((vdd_end - 0.85) / 0.12)
let n1 = floor((vdd_end - v1hold) / 0.1 + 0.5)
let k1 = k2 + n2
let kend = k1 + n1

* samples at the end of every phase 2 and phase 1
* Each is taken 0.5 ns ahead of the CLK edge, before that edge's feedthrough reaches the outputs.
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
let index = vector(length(time))
let v1e = vector(kend) * 0
let v2e = vector(kend) * 0
let cm1e = vector(kend) * 0
let cm2e = vector(kend) * 0
let vcmie = vector(kend) * 0
let v1h = vector(kend) * 0
let k = 0
while k < kend
  let t = tc + (k + 1) * tper - 0.5e-9
  let i = vecmax(index * (time le t))
  let w = (t - time[i]) / (time[i + 1] - time[i])
  let v1e[k] = v1[i] + w * (v1[i + 1] - v1[i])
  let v2e[k] = v2[i] + w * (v2[i + 1] - v2[i])
  let cm1e[k] = cm1[i] + w * (cm1[i + 1] - cm1[i])
  let cm2e[k] = cm2[i] + w * (cm2[i + 1] - cm2[i])
  let vcmie[k] = v(vcmi)[i] + w * (v(vcmi)[i + 1] - v(vcmi)[i])
  let t = tc + (k + 0.5) * tper - 0.5e-9
  let i = vecmax(index * (time le t))
  let w = (t - time[i]) / (time[i + 1] - time[i])
  let v1h[k] = v1[i] + w * (v1[i + 1] - v1[i])
  let k = k + 1
end

* steps against their ideal values, level = v/2 after the step
* The ideal v2 step takes v1 as Cs2 holds it at the end of phase 1.
let level = vector(kend) * 0
let ideal = vector(kend) * 0 + 1
let step = vector(kend) * 0
let k = k2
while k < k1
  let ideal[k] = a2c * v1h[k] - b2c
  let step[k] = v2e[k] - v2e[k - 1]
  let level[k] = v2e[k] / 2
  let k = k + 1
end
while k < kend
  let ideal[k] = 0.1
  let step[k] = v1e[k] - v1e[k - 1]
  let level[k] = v1e[k] / 2
  let k = k + 1
end
let ratio = step / ideal

echo
echo "ramp  cycle  level_v  ideal_mv  step_mv  ratio"
let k = k2
while k < kend
  let row_level = floor(level[k] * 1e4 + 0.5) / 1e4
  let row_ideal = floor(ideal[k] * 1e4 + 0.5) / 10
  let row_step = floor(step[k] * 1e4 + 0.5) / 10
  let row_ratio = floor(ratio[k] * 1e3 + 0.5) / 1e3
  if k < k1
    echo "v2     $&k     $&row_level   $&row_ideal   $&row_step   $&row_ratio"
  else
    echo "v1     $&k     $&row_level   $&row_ideal   $&row_step   $&row_ratio"
  end
  let k = k + 1
end
echo

* knee search from the second step of each ramp
* The first step still carries the rest of the large step ahead of it, so it is left out. A ramp that starts
* under the threshold or never falls under it gives -1, which fails any row on the figure.
let hold_ok = 1
let k = k2
while k < k1
  if ideal[k] < 0.05
    let hold_ok = 0
  end
  if ideal[k] > 0.25
    let hold_ok = 0
  end
  let k = k + 1
end
let result = vector(4) * 0 - 1
let hit = vector(4) * 0 - 1
let c = 0
while c < 4
  let ka = k2 + 1
  let kb = k1
  if c > 1
    let ka = k1 + 1
    let kb = kend
  end
  let threshold = 0.9
  if c = 1
    let threshold = 0.5
  end
  if c = 3
    let threshold = 0.5
  end
  let k = ka
  while k < kb
    if ratio[k] < threshold
      let hit[c] = k
      break
    end
    let k = k + 1
  end
  let h = hit[c]
  if h > ka
    let result[c] = level[h - 1] + (level[h] - level[h - 1]) * (ratio[h - 1] - threshold) / (ratio[h - 1] - ratio[h])
  end
  let c = c + 1
end
* The v2 ramp is only valid with v1 held near v1hold, where its ideal step is near 0.15 V.
if hold_ok = 0
  let result[0] = -1
  let result[1] = -1
  echo "v1 hold out of range: no OTA2 figures"
end
let range2_v = result[0]
let range2_half_v = result[1]
let range1_v = result[2]
let range1_half_v = result[3]
if range2_v < 0
  echo "OTA2: no 90 % knee inside the v2 ramp"
end
if range1_v < 0
  echo "OTA1: no 90 % knee inside the v1 ramp"
end
if range2_half_v < 0
  echo "OTA2: no 50 % point inside the v2 ramp"
end
if range1_half_v < 0
  echo "OTA1: no 50 % point inside the v1 ramp"
end

* steps on either side of each knee, or the last two of a ramp without one
let k = k1 - 1
if hit[0] > 0
  let k = hit[0]
end
let range2_below_level_v = level[k - 1]
let range2_below_ideal_mv = ideal[k - 1] * 1e3
let range2_below_step_mv = step[k - 1] * 1e3
let range2_above_level_v = level[k]
let range2_above_ideal_mv = ideal[k] * 1e3
let range2_above_step_mv = step[k] * 1e3
let knee2 = k
let k = kend - 1
if hit[2] > 0
  let k = hit[2]
end
let range1_below_level_v = level[k - 1]
let range1_below_ideal_mv = ideal[k - 1] * 1e3
let range1_below_step_mv = step[k - 1] * 1e3
let range1_above_level_v = level[k]
let range1_above_ideal_mv = ideal[k] * 1e3
let range1_above_step_mv = step[k] * 1e3
let knee1 = k
let ratio2_start = ratio[k2 + 1]
let ratio1_start = ratio[k1 + 1]
* integrator1's first setup step, x = xs against y = -1 from near zero, against a1 (xs + 1) with a1 = 0.5
let ratio1_small = (v1e[k2 - 2] - v1e[k2 - 3]) / (0.5 * (xs + 1))

* bias and common modes at the start of the v2 ramp, at each knee and at the end
let t = tc + (k2 - 1) * tper
set ta = "$&t"
let t = tc + k2 * tper
set tb = "$&t"
meas tran ib1_start avg i(vmb1) from=$ta to=$tb
meas tran ib2_start avg i(vmb2) from=$ta to=$tb
let t = tc + knee2 * tper
set ta = "$&t"
let t = tc + (knee2 + 1) * tper
set tb = "$&t"
meas tran ib2_knee avg i(vmb2) from=$ta to=$tb
let t = tc + knee1 * tper
set ta = "$&t"
let t = tc + (knee1 + 1) * tper
set tb = "$&t"
meas tran ib1_knee avg i(vmb1) from=$ta to=$tb
let t = tc + (kend - 1) * tper
set ta = "$&t"
let t = tc + kend * tper
set tb = "$&t"
meas tran ib1_end avg i(vmb1) from=$ta to=$tb
meas tran ib2_end avg i(vmb2) from=$ta to=$tb
let ibias1_start_ua = ib1_start * 1e6
let ibias1_ua = ib1_knee * 1e6
let ibias1_end_ua = ib1_end * 1e6
let ibias2_start_ua = ib2_start * 1e6
let ibias2_ua = ib2_knee * 1e6
let ibias2_end_ua = ib2_end * 1e6
let vcmi_start_v = vcmie[k2 - 1]
let vcmi2_v = vcmie[knee2]
let vcmi1_v = vcmie[knee1]
let vcmi_end_v = vcmie[kend - 1]
let cm2_start_v = cm2e[k2]
let cm2_v = cm2e[knee2]
let cm1_start_v = cm1e[k1]
let cm1_v = cm1e[knee1]
let hold1_v = v1h[k2 + 1]

echo "range1_v = $&range1_v"
echo "range1_half_v = $&range1_half_v"
echo "range2_v = $&range2_v"
echo "range2_half_v = $&range2_half_v"
echo "range1_below_level_v = $&range1_below_level_v"
echo "range1_below_ideal_mv = $&range1_below_ideal_mv"
echo "range1_below_step_mv = $&range1_below_step_mv"
echo "range1_above_level_v = $&range1_above_level_v"
echo "range1_above_ideal_mv = $&range1_above_ideal_mv"
echo "range1_above_step_mv = $&range1_above_step_mv"
echo "range2_below_level_v = $&range2_below_level_v"
echo "range2_below_ideal_mv = $&range2_below_ideal_mv"
echo "range2_below_step_mv = $&range2_below_step_mv"
echo "range2_above_level_v = $&range2_above_level_v"
echo "range2_above_ideal_mv = $&range2_above_ideal_mv"
echo "range2_above_step_mv = $&range2_above_step_mv"
echo "ratio1_start = $&ratio1_start"
echo "ratio2_start = $&ratio2_start"
echo "ratio1_small = $&ratio1_small"
echo "hold1_v = $&hold1_v"
echo "ibias1_start_ua = $&ibias1_start_ua"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias1_end_ua = $&ibias1_end_ua"
echo "ibias2_start_ua = $&ibias2_start_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "ibias2_end_ua = $&ibias2_end_ua"
echo "vcmi_start_v = $&vcmi_start_v"
echo "vcmi2_v = $&vcmi2_v"
echo "vcmi1_v = $&vcmi1_v"
echo "vcmi_end_v = $&vcmi_end_v"
echo "cm1_start_v = $&cm1_start_v"
echo "cm1_v = $&cm1_v"
echo "cm2_start_v = $&cm2_start_v"
echo "cm2_v = $&cm2_v"
.endc
.end
