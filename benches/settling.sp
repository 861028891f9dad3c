Integrator settling, integrator1 driving integrator2 at 48 MS/s on the real bias and clocks

.param reference=0
.csparam reference={reference}
.param tc=150n tper=20.8333n ntest=28 ext=40n
.param tk='tc + ntest*tper'

* supply with a 0.1 us ramp, integrator1 behind its own ammeter
VDD vdd 0 pwl(0 0 0.1u {vdd})
VSN1 vdd vdd_i1 0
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
VT0 ts0 0 {trim0*vdd}
RT0 ts0 t0 1k
VT1 ts1 0 {trim1*vdd}
RT1 ts1 t1 1k
VT2 ts2 0 {trim2*vdd}
RT2 ts2 t2 1k
VT3 ts3 0 {trim3*vdd}
RT3 ts3 t3 1k
VITEST itest 0 1.0
* CASC low: the second stage's two outputs are cut, and tied to the supply here
XBIAS t0 t1 t2 t3 0 itest iota1 iota2 vdd icmp vdd vcmi vdd 0 bias
VMB1 iota1 ib1 0
VMB2 iota2 ib2 0

* clock, 0.2 ns edges through 50 ohm
* The pulse gives the 28 warm-up cycles and stops, and the PWL in series gives test cycles 28 to 30. Phase 2 of
* cycle 28 and phase 1 of cycle 30 are stretched by ext, so each test phase runs on the real clock for its own
* window and then shows its settled value.
VCLKA clka 0 pulse(0 {vdd} {tc} 0.2n 0.2n {tper/2 - 0.2n} {tper} {ntest})
VCLKB clks clka pwl(
+ 0 0 {tk} 0 {tk + 0.2n} {vdd} {tk + tper/2} {vdd} {tk + tper/2 + 0.2n} 0
+ {tk + tper + ext} 0 {tk + tper + ext + 0.2n} {vdd} {tk + 1.5*tper + ext} {vdd} {tk + 1.5*tper + ext + 0.2n} 0
+ {tk + 2*tper + ext} 0 {tk + 2*tper + ext + 0.2n} {vdd} {tk + 2.5*tper + 2*ext} {vdd} {tk + 2.5*tper + 2*ext + 0.2n} 0
+ )
RCLK clks clk 50
* the second stage's lines are left open here: their drivers load the pre-driver nodes as in the IP
XCLK clk p1 p1b p1d p1db p2 p2b p2d p2db p1s p1bs p1ds p1dbs p2s p2bs p2ds p2dbs vdd 0 clockgen

* decision stimulus in place of the comparator's SR latch, 3 ns into phase 1, 200 ohm
* Y and YB stay low until cycle 16, so the DAC is off while the bias starts. With the DAC running on unbiased OTAs,
* ss_hot stored +0.25 V on v1 and drove v2 into the rail ahead of the test.
* From cycle 16, y = -1, +1, +1, -1, which keeps v1 and v2 near zero, then y = -1 from cycle 27 on.
* Cycle 28 integrates x = +FS against y = -1 (v1 up 1.0 V), cycle 29 adds 0.8 V, and in phase 1 of cycle 30
* Cs2 takes v1 = +1.8 V, the phase-1 kick.
VY ys 0 pulse(0 {vdd} {tc + 17*tper + 3n} 0.2n 0.2n {2*tper - 0.2n} {4*tper} 3)
RY ys y 200
VYBA yba 0 pwl(0 0 {tc + 16*tper + 3n} 0 {tc + 16*tper + 3.2n} {vdd})
VYBB ybs yba pulse(0 {-vdd} {tc + 17*tper + 3n} 0.2n 0.2n {2*tper - 0.2n} {4*tper} 3)
RYB ybs yb 200
XDAC y yb p2 dp dpb dn dnb vdd 0 daclogic

* input, 50 ohm and 0.15 ns edges
* +FS in phase 1 of cycle 28 and +0.6 FS in phase 1 of cycle 29, so v1 reaches 1.8 V, 0.9 V a side,
* the most that the loop drives it to (at a DC input of 0.8 FS), before Cs2 takes it in cycle 30
.param tx1='tk - tper/4' tx2='tk + 0.75*tper' tx3='tk + 1.75*tper + ext'
VINP inp_s 0 pwl(0 1.5 {tx1} 1.5 {tx1 + 0.15n} 2.0 {tx2} 2.0 {tx2 + 0.15n} 1.8 {tx3} 1.8 {tx3 + 0.15n} 1.5)
RINP inp_s inp 50
VINN inn_s 0 pwl(0 1.5 {tx1} 1.5 {tx1 + 0.15n} 1.0 {tx2} 1.0 {tx2 + 0.15n} 1.2 {tx3} 1.2 {tx3 + 0.15n} 1.5)
RINN inn_s inn 50

* the two integrators and the comparator that loads integrator2
XI1 inp inn vrefp vrefn dp dn dpb dnb o1p o1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b vdd_i1 0 integrator1
XI2 o1p o1n vrefp vrefn dp dn dpb dnb o2p o2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
XCMP o2p o2n p2b yc ycb icmp vdd vdd 0 comparator

* estimated wire loads, the top level's figures (plain capacitors)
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

* time-point grid for reference=0, on a node of its own
* ngspice stops at every PWL corner and restarts at a tenth of the gap to the next one, doubling from there, so
* corners 0.18 ns apart hold every step at or under 0.1 ns. A 0.1 ns grid took four steps a gap and cost about
* as much as it saved.
.if (reference == 0)
VGRID grid 0 pwl(0 0 0.18n 1 0.36n 0 r=0 td={tk - 2n})
RGRID grid 0 1k
.endif

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vdd) v(p1) v(p1d) v(p2) v(dn) v(vcmi) i(vsn1) i(vmb1) v(xi1.cmc) v(xi1.cmref)

* run settings
* reference=1 is gear at reltol 1e-4 with a 50 ps step limit, which gave the settling times of a 20 ps limit
* within 0.01 ns at tt. reference=0 is trapezoidal at reltol 1e-3 with a 0.5 ns limit, and the grid holds its
* steps at or under 0.1 ns from 2 ns ahead of the test to the end of the run. It gave the settling times of
* reference=1 within 0.008 ns at all four corners (ff_cold, phase 1) with 17 % fewer Newton iterations than a
* 0.1 ns limit over the whole run, which had been within 0.015 ns. A 0.5 ns limit throughout read the settling
* times 0.11 ns short at tt.
* At ss_cold a pivot under the default pivtol made Sparse reorder into four times the fill-in and the run took
* 1.7 times as long, so pivtol is lowered. KLU moved v2 ahead of the kick by 85 mV there and is left off.
* Steps of a few ns in the warm-up ended in 'timestep too small', and 0.5 ns runs clean at all four corners.
* Both settings keep the 28 warm-up cycles, because starting the clock 12 cycles later moved vcmi at the test
* by 20 mV and v2 ahead of the kick by 0.4 V at tt.
if reference > 0
  tran 50p 867.5n
else
  option method=trap reltol=1e-3 pivtol=1e-15
  tran 0.5n 867.5n
end

* times of the test cycles, as in the .param lines
let tper = 20.8333e-9
let ext = 40e-9
let tk = 150e-9 + 28 * tper
* 1 mV is 0.1% of full scale
let tol = 1e-3
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
meas tran vdd_end find v(vdd) at=0.7u
let half = vdd_end / 2
set h = "$&half"

* phase 2 of cycle 28: DAC switch on to virtual-ground switch off
let t = tk + tper / 4
set tm = "$&t"
meas tran t2on when v(dn)=$h rise=1 td=$tm
set tm = "$&t2on"
meas tran t2end when v(p2)=$h fall=1 td=$tm
let t2off = t2end - ext
* The settled value is taken 0.5 ns ahead of the CLK edge that ends the stretch. At ss_hot that edge comes 1.3 ns
* ahead of the switch and its feedthrough moved v1 by 2 mV, which read as a 40 ns settling time.
let tf2 = tk + tper + ext - 0.5e-9
set tm = "$&tf2"
meas tran vf2 find v1 at=$tm
set tm = "$&t2off"
meas tran va_edge2 find v1 at=$tm
set tm = "$&t2on"
meas tran va_start2 find v1 at=$tm
let t = tf2 - 10e-9
set tn = "$&t"
meas tran vlate2 find v1 at=$tn

* last exit from the band, interpolated
* A meas with cross=last fails when the band is left only at the last few samples, so the vectors are used.
let err = abs(v1 - vf2)
let inside = (time ge t2on) * (time le tf2)
let k = vector(length(time))
let last = vecmax(k * inside * (err gt tol))
set i = "$&last"
let j = last + 1
set ip = "$&j"
let ts2 = time[$i] + (time[$ip] - time[$i]) * (err[$i] - tol) / (err[$i] - err[$ip])
* the same at 10 mV, for the small-signal time constant of the tail
let last = vecmax(k * inside * (err gt 10 * tol))
set i = "$&last"
let j = last + 1
set ip = "$&j"
let ts2w = time[$i] + (time[$ip] - time[$i]) * (err[$i] - 10 * tol) / (err[$i] - err[$ip])

* phase 1 of cycle 30: Cs2 on v1 to Cs2 sampled
let t = tk + 2 * tper + ext - 2e-9
set tm = "$&t"
meas tran t1on when v(p1d)=$h rise=1 td=$tm
set tm = "$&t1on"
meas tran t1end when v(p1)=$h fall=1 td=$tm
let t1off = t1end - ext
let tf1 = tk + 2.5 * tper + 2 * ext - 0.5e-9
set tm = "$&tf1"
meas tran vf1 find v1 at=$tm
set tm = "$&t1off"
meas tran va_edge1 find v1 at=$tm
let t = tf1 - 10e-9
set tn = "$&t"
meas tran vlate1 find v1 at=$tn
let err = abs(v1 - vf1)
let inside = (time ge t1on) * (time le tf1)
let last = vecmax(k * inside * (err gt tol))
set i = "$&last"
let j = last + 1
set ip = "$&j"
let ts1 = time[$i] + (time[$ip] - time[$i]) * (err[$i] - tol) / (err[$i] - err[$ip])
let last = vecmax(k * inside * (err gt 10 * tol))
set i = "$&last"
let j = last + 1
set ip = "$&j"
let ts1w = time[$i] + (time[$ip] - time[$i]) * (err[$i] - 10 * tol) / (err[$i] - err[$ip])

* supply, bias and common modes over the four cycles ahead of the test, and over the last 5 ns of the
* stretched phase 1, which stand for their final values
let t = tk - 4 * tper
set tm = "$&t"
set tn = "$&tk"
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
let cmcoff = v(xi1.cmc) - v(xi1.cmref)
meas tran iota1 avg i(vsn1) from=$tm to=$tn
meas tran ibias1 avg i(vmb1) from=$tm to=$tn
meas tran vcmi_test avg v(vcmi) from=$tm to=$tn
meas tran cm1_test avg cm1 from=$tm to=$tn
meas tran cm2_test avg cm2 from=$tm to=$tn
let t = tf1 - 5e-9
set tm = "$&t"
set tn = "$&tf1"
meas tran iota1_end avg i(vsn1) from=$tm to=$tn
meas tran ibias1_end avg i(vmb1) from=$tm to=$tn
meas tran vcmi_end avg v(vcmi) from=$tm to=$tn
meas tran cm1_end avg cm1 from=$tm to=$tn
meas tran cm2_end avg cm2 from=$tm to=$tn
meas tran cmc_offset_end avg cmcoff from=$tm to=$tn
let t = t1on - 0.5e-9
set tm = "$&t"
meas tran v2_end find v2 at=$tm

let t_settle_p2_ns = (ts2 - t2on) * 1e9
let t_settle_p1_ns = (ts1 - t1on) * 1e9
let t_settle_ns = t_settle_p2_ns
if t_settle_p1_ns > t_settle_ns
  let t_settle_ns = t_settle_p1_ns
end
let tau_p2_ns = (ts2 - ts2w) * 1e9 / ln(10)
let tau_p1_ns = (ts1 - ts1w) * 1e9 / ln(10)
let window_p2_ns = (t2off - t2on) * 1e9
let window_p1_ns = (t1off - t1on) * 1e9
* longest step from 2 ns ahead of the test on
let t = tk - 2e-9
let count = length(time) - 1
set count = "$&count"
let before = count - 1
set before = "$&before"
let steps = time[1,$count] - time[0,$before]
let step_max_ns = vecmax(steps * (time[0,$before] ge t)) * 1e9
* residuals where the real clock would open the switch
let residual_p2_mv = (va_edge2 - vf2) * 1e3
let residual_p1_mv = (va_edge1 - vf1) * 1e3
let step_p2_v = vf2 - va_start2
* movement over the last 10 ns of each stretched phase, which should be well under the band
let drift_p2_mv = (vf2 - vlate2) * 1e3
let drift_p1_mv = (vf1 - vlate1) * 1e3
let i_ota1_ua = iota1 * 1e6
let ibias1_ua = ibias1 * 1e6
let i_ota1_end_ua = iota1_end * 1e6
let ibias1_end_ua = ibias1_end * 1e6
let cmc_offset_mv = cmc_offset_end * 1e3
echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_p2_ns = $&t_settle_p2_ns"
echo "t_settle_p1_ns = $&t_settle_p1_ns"
echo "tau_p2_ns = $&tau_p2_ns"
echo "tau_p1_ns = $&tau_p1_ns"
echo "window_p2_ns = $&window_p2_ns"
echo "window_p1_ns = $&window_p1_ns"
echo "step_max_ns = $&step_max_ns"
echo "residual_p2_mv = $&residual_p2_mv"
echo "residual_p1_mv = $&residual_p1_mv"
echo "drift_p2_mv = $&drift_p2_mv"
echo "drift_p1_mv = $&drift_p1_mv"
echo "step_p2_v = $&step_p2_v"
echo "v1_kick_v = $&vf1"
echo "v2_end_v = $&v2_end"
echo "i_ota1_ua = $&i_ota1_ua"
echo "i_ota1_end_ua = $&i_ota1_end_ua"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias1_end_ua = $&ibias1_end_ua"
echo "vcmi_v = $&vcmi_test"
echo "vcmi_end_v = $&vcmi_end"
echo "v1_cm_v = $&cm1_test"
echo "v1_cm_end_v = $&cm1_end"
echo "v2_cm_v = $&cm2_test"
echo "v2_cm_end_v = $&cm2_end"
echo "cmc_offset_mv = $&cmc_offset_mv"
.endc
.end
