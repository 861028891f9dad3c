comparator resolve time, 1 mV with an opposite previous decision
.param vcm = 1.5
.param vstep = 1m
.param tper = 20.833n
.param thalf = 10.4167n
.param tedge = 0.15n
.param tstart = 0.5u

* supplies, the DUT alone through its ammeter
vsup vdd 0 pwl(0 0 100n {vdd})
vmeter vdd vdd_dut 0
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
XBIAS t0 t1 t2 t3 0 itest iota1 iota2 vdd ibias vdd vcmi vdd 0 bias
XDA1 iota1 iota1 0 0 sg13_hv_nmos w=3.33u l=1.5u
XDA2 iota2 iota2 0 0 sg13_hv_nmos w=3.33u l=1.5u

* OTA2 output: 5 kohm a side and the integrator's 0.5 pF, plain ngspice elements in the fixture
* the differential input alternates +1, -1, +1, -1 mV, stepping when LATCH falls
vinp srcp 0 pulse({vcm + vstep/2} {vcm - vstep/2} {tstart + thalf} {tedge} {tedge} {tper - tedge} {2 * tper})
vinn srcn 0 pulse({vcm - vstep/2} {vcm + vstep/2} {tstart + thalf} {tedge} {tedge} {tper - tedge} {2 * tper})
rsp srcp inp 5k
rsn srcn inn 5k
cinp inp 0 0.5p
cinn inn 0 0.5p

* clocks from the clock generator's drivers, about 200 ohm
vlat latsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {thalf - tedge} {tper})
vp2 p2src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {thalf - tedge} {tper})
rlat latsrc latch 200
rp2 p2src p2 200

xdut inp inn latch y yb ibias vdd_dut vdd_dut 0 comparator

* DAC logic as the load, gated by phase 2, the inverse of LATCH
xdac y yb p2 dp dpb dn dnb vdd 0 daclogic
cwy y 0 5f
cwyb yb 0 5f
cdp dp 0 100f
cdpb dpb 0 100f
cdn dn 0 100f
cdnb dnb 0 100f

* A 0.1 ns step limit gave the decision times of a 10 ps one (reference=1) within 2.5 ps at the four corners
* in a fifth of the time, since gear at reltol 1e-4 takes short steps through the regeneration anyway.
.param reference=0
.param tmax={reference > 0 ? 10p : 100p}
.tran 10p {tstart + 3 * tper + 6n} 0 {tmax}

* decision 2 (+1 mV, Y rises) and decision 3 (-1 mV, YB rises)
.meas tran t_up trig v(latch) val={vdd / 2} rise=3 targ v(y) val={vdd / 2} rise=1 td={tstart + 2 * tper - 1n}
.meas tran t_down trig v(latch) val={vdd / 2} rise=4 targ v(yb) val={vdd / 2} rise=1 td={tstart + 3 * tper - 1n}
.meas tran i_avg avg i(vmeter) from={tstart + tper} to={tstart + 3 * tper}
.meas tran t_resolve_ns param='max(t_up, t_down) * 1e9'
.meas tran comparator_ua param='i_avg * 1e6'

.control
set num_threads=1
save latch y yb vmeter#branch
.endc
.end
