Integrator noise in phase 2 and the loop's capacitors, for the model's noise and coefficients
* OTA1 and OTA2 each integrate in their own copy of the integrator network with static phase 2 levels, as
* in the OTA bench. The output noise integrated from 100 Hz to 10 GHz is the noise that each phase 2 leaves
* on its integrator's output. This is an estimate: ngspice has no periodic noise analysis.

* supplies and references, 50 ohm with a 5 pF bypass
VDD vdd 0 {vdd}
VCMS vcms 0 1.5
RCM vcms vcm 50
CCM vcm 0 5p
VRPS vrps 0 2.0
RRP vrps vrefp 50
CRP vrefp 0 5p
VRNS vrns 0 1.0
RRN vrns vrefn 50
CRN vrefn 0 5p

* master bias, trimmed before the run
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
XBA t0 t1 t2 t3 0 itest ba1 ba2 vdd bac vdd vcmi vdd 0 bias
VM12 ba1 ib_12 0
VM22 ba2 ib_22 0

* phase levels
VHI hi 0 {vdd}
VLO lo 0 0

* loop networks from the integrators' netlists, integrator1's wiring from its extraction
.include "loopnets.spice"

* OTA1 integrating with DP, integrator2's sampling network and the top's wire as its load
XL12 vcm vcm vrefp vrefn hi lo lo hi o12p o12n vcm vcmi ib_12 lo hi lo hi hi lo vdd 0 s12p s12n g12p g12n c12f c12o loopnet1
XN12 o12p o12n vrefp vrefn hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 cs2load
CW12P o12p 0 15f
CW12N o12n 0 15f
VT12P g12p s12n dc 0 ac 1
VT12N g12n s12p 0
VT12C c12o c12f 0

* OTA2 integrating with DP, the comparator held in reset as its load
XL22 vcm vcm vrefp vrefn hi lo lo hi o22p o22n vcm vcmi ib_22 lo hi lo hi hi lo hi lo vdd 0 s22p s22n g22p g22n c22f c22o loopnet2
XK22 o22p o22n lo y22 yb22 bac vdd vdd 0 comparator
CK22P o22p 0 10f
CK22N o22n 0 10f
VT22P g22p s22n dc 0 ac 1
VT22N g22n s22p 0
VT22C c22o c22f 0

* the loop's capacitors, each role's units from the netlists on its own 1 V AC source
.include "capacitors.spice"

* The noise analysis solves its own operating point, which took more than the default iterations at ss_hot.
.option itl1=500

.control
set num_threads=1
op
let ota1_ua = i(vm12) * 1e6
let ota2_ua = i(vm22) * 1e6
let cm1 = (v(o12p) + v(o12n)) / 2
let cm2 = (v(o22p) + v(o22n)) / 2
echo "ibias_ota1_ua = $&ota1_ua"
echo "ibias_ota2_ua = $&ota2_ua"
echo "v1_cm_v = $&cm1"
echo "v2_cm_v = $&cm2"

noise v(o12p, o12n) vt12p dec 20 100 10g
setplot noise2
let onoise1_uv = onoise_total * 1e6
echo "onoise1_uv = $&onoise1_uv"
noise v(o22p, o22n) vt22p dec 20 100 10g
setplot noise4
let onoise2_uv = onoise_total * 1e6
echo "onoise2_uv = $&onoise2_uv"

ac lin 1 1meg 1meg
foreach role cs1 cint1 cs2 cd2 cint2
  let farads = mag(vc_{$role}#branch) / (2 * pi * 1e6)
  let femto = farads * 1e15
  echo "cap_{$role}_ff = $&femto"
end
.endc
.end
