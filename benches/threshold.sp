Comparator threshold and hysteresis, a slow differential ramp up and then down through the latch
* One decision a cycle on the rising edge of LATCH. The input steps by 0.1 mV a cycle from -1.5 mV to +1.5 mV
* and back, each step when LATCH falls, so each threshold is known to 0.1 mV.
.param vcm = 1.5
.param vstep = 0.1m
.param vspan = 1.5m
.param nramp = 30
.param tper = 20.833n
.param thalf = 10.4167n
.param tedge = 0.15n
.param tstart = 0.5u

* reference=1 gives the original settings, which the faster ones were checked against
.param reference=0
.csparam reference={reference}

* supplies through the DUT's ammeter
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

* ramp through OTA2's output impedance and the integrator's 0.5 pF
* level k from the k-th falling edge of LATCH, up for nramp steps and then down
bramp rampv 0 v='(time < tstart + thalf ? 0 : floor((time - tstart - thalf) / tper) + 1) <= nramp ? -vspan + vstep * (time < tstart + thalf ? 0 : floor((time - tstart - thalf) / tper) + 1) : vspan - vstep * (floor((time - tstart - thalf) / tper) + 1 - nramp)'
bsp srcp 0 v='vcm + v(rampv) / 2'
bsn srcn 0 v='vcm - v(rampv) / 2'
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

* DAC logic as the load
xdac y yb p2 dp dpb dn dnb vdd 0 daclogic
cwy y 0 5f
cwyb yb 0 5f
cdp dp 0 100f
cdpb dpb 0 100f
cdn dn 0 100f
cdnb dnb 0 100f

.control
set num_threads=1
save latch y yb rampv inp inn vdd vmeter#branch

* run settings
* Trapezoidal integration at reltol 1e-3 with a 1 ns step limit gave the reference's thresholds at all
* four corners in a quarter of the time. Gear at the same settings moved both ff_cold thresholds by a step,
* and trap at reltol 5e-4 moved the falling one, as they lie close to ramp levels there.
if reference > 0
  tran 0.1n 1.8u
else
  option method=trap reltol=1e-3
  tran 0.1n 1.8u 0 1n
end

meas tran vsupply find v(vdd) at=1u
* decision n is taken at LATCH's rising edge n and held by the SR latch until the next one
let n = 1
let up_mv = 1e3
let down_mv = -1e3
let last = 0
while n < 60
  let tdec = 0.5e-6 + (n + 1) * 20.833e-9 - 0.5e-9
  let tin = 0.5e-6 + n * 20.833e-9 - 0.2e-9
  set td = "$&tdec"
  set ti = "$&tin"
  meas tran yd find v(y) at=$td
  meas tran xin find v(rampv) at=$ti
  let bit = yd gt vsupply / 2
  if n > 1
    if bit > last
      if up_mv > 1e2
        let up_mv = xin * 1e3
      end
    end
    if bit < last
      if n > 30
        if down_mv < -1e2
          let down_mv = xin * 1e3
        end
      end
    end
  end
  let last = bit
  let n = n + 1
end
* the up ramp crosses between its level and one step below, the down ramp between its level and one step above
let offset_mv = -(up_mv + down_mv) / 2
let hysteresis_mv = up_mv - down_mv - 0.1
meas tran i_avg avg i(vmeter) from=0.6u to=1.75u
meas tran vcm_in avg v(inp) from=0.6u to=1.75u
let comparator_ua = i_avg * 1e6
echo "threshold_up_mv = $&up_mv"
echo "threshold_down_mv = $&down_mv"
echo "comparator_offset_mv = $&offset_mv"
echo "comparator_hysteresis_mv = $&hysteresis_mv"
echo "comparator_ua = $&comparator_ua"
echo "comparator_cm_v = $&vcm_in"
.endc
.end
