comparator input offset, one mismatch sample by bisection
.param vcm = 1.5
.param tedge = 0.15n

* reference=1 gives the original settings, which the faster ones were checked against
.param reference=0
.csparam reference={reference}
* the inputs start at their operating point, so the LATCH edge need not wait
.param tlatch={reference > 0 ? 5n : 0.3n}

vsup vdd 0 {vdd}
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
* the control loop below moves the DC levels of vinp and vinn
vinp srcp 0 dc 1.5
vinn srcn 0 dc 1.5
rsp srcp inp 5k
rsn srcn inn 5k
cinp inp 0 0.5p
cinn inn 0 0.5p

* one LATCH edge from a 200 ohm driver
vlat latsrc 0 pulse(0 {vdd} {tlatch} {tedge} {tedge} 20n 40n)
vp2 p2src 0 pulse({vdd} 0 {tlatch} {tedge} {tedge} 20n 40n)
rlat latsrc latch 200
rp2 p2src p2 200

xdut inp inn latch y yb ibias vdd vdd 0 comparator

* DAC logic as the load, gated by phase 2, the inverse of LATCH
xdac y yb p2 dp dpb dn dnb vdd 0 daclogic
cwy y 0 5f
cwyb yb 0 5f
cdp dp 0 100f
cdpb dpb 0 100f
cdn dn 0 100f
cdnb dnb 0 100f

.control
set num_threads=1
save y yb

* run settings
* The step limit stays at 10 ps, because 30 or 50 ps moved the offsets of some samples by 0.06 to 0.17 mV.
* Y is read 2.1 ns after the LATCH edge, where an input 1.5 uV from the threshold had flipped it after
* 1.35 ns at tt. noopiter skips the direct Newton attempt at each operating point, which always failed
* here before gmin stepping found it.
if reference > 0
  let steps = 14
  let tstop = 10n
  let tread = 9.5n
else
  option noopiter
  let steps = 11
  let tstop = 2.5n
  let tread = 2.4n
end

* bisection over +-50 mV, 11 steps to about 50 uV (14 to about 6 uV with reference=1)
* The bounds live in the const plot, because destroy all removes every vector made in a tran plot.
let low = -50m
let high = 50m
let step = 0
while step < steps
  let vd = (low + high) / 2
  let vp = 1.5 + vd / 2
  let vn = 1.5 - vd / 2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 10p $&tstop
  meas tran yfinal find v(y) at=$&tread
  meas tran ybfinal find v(yb) at=$&tread
  if yfinal > ybfinal
    setplot const
    let high = vd
  else
    setplot const
    let low = vd
  end
  destroy all
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1e3
print offset_mv
.endc
.end
