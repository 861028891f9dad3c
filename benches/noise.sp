Integrator noise in phase 2 and the loop's capacitors, for the model's noise and coefficients
* OTA1, OTA2 and OTA3 each integrate in their own copy of the integrator network with static phase 2 levels,
* as in the OTA bench. The output noise integrated from 100 Hz to 10 GHz is the noise that each phase 2 leaves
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
* cascade mode, so that OTA3 and comparator 2 have their currents
XBA t0 t1 t2 t3 vdd itest ba1 ba2 ba3 bac bad vcmi vdd 0 bias
VM12 ba1 ib_12 0
VM22 ba2 ib_22 0
VM32 ba3 ib_32 0
* A first version of this deck with OTA3 and comparator 2 found no operating point at tt with code 7, the kit's
* rppd model in the VCMI divider warning of vmax as in the OTA bench, so the divider taps start near their solution.
.nodeset v(xba.vd1)={2*vdd/3} v(vcmi)={vdd/3}

* phase levels
VHI hi 0 {vdd}
VLO lo 0 0

* loop networks from the integrators' netlists, integrator1's wiring from its extraction and the top's wire
* on each output; the networks' capacitor replicas are left out and their ports grounded
.include "loopnets.spice"

* OTA1 integrating with DP, integrator2's sampling network as its load
XL12 vcm vcm vrefp vrefn hi lo lo hi o12p o12n vcm vcmi ib_12 lo hi lo hi hi lo vdd 0 s12p s12n g12p g12n c12f c12o
+ 0 0 0 0 loopnet1 replica=0
XN12 o12p o12n vrefp vrefn hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 0 0 cs2load replica=0
VT12P g12p s12n dc 0 ac 1
VT12N g12n s12p 0
VT12C c12o c12f 0

* OTA2 integrating with DP, comparator 1 held in reset and integrator3's sampling network as its load
XL22 vcm vcm vrefp vrefn hi lo lo hi o22p o22n vcm vcmi ib_22 lo hi lo hi hi lo hi lo vdd 0 s22p s22n g22p g22n c22f
+ c22o 0 0 0 0 loopnet2 replica=0
XN22 o22p o22n vrefp vrefn hi lo lo hi hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 0 0 cs3load
+ replica=0
XK22 o22p o22n lo y22 yb22 bac vdd vdd 0 comparator
VT22P g22p s22n dc 0 ac 1
VT22N g22n s22p 0
VT22C c22o c22f 0

* OTA3 integrating with DP (y2) and DYP (y1), comparator 2 held in reset as its load
XL32 vcm vcm vrefp vrefn hi lo lo hi hi lo lo hi o32p o32n vcm vcmi ib_32 lo hi lo hi hi lo hi lo vdd 0 s32p s32n
+ g32p g32n c32f c32o 0 0 0 0 loopnet3 replica=0
XK32 o32p o32n lo y32 yb32 bad vdd vdd 0 comparator
VT32P g32p s32n dc 0 ac 1
VT32N g32n s32p 0
VT32C c32o c32f 0

* the loop's capacitors, each role's units from the netlists on its own 1 V AC source
.include "capacitors.spice"

* The noise analysis solves its own operating point, which took more than the default iterations at ss_hot.
.option itl1=500
* Newton found no operating point on its own with the comparators' bias and tail nodes starting at zero (seen
* in the OTA bench at ss_cold), so they, the outputs and the summing nodes start near their levels.
.nodeset v(o12p)=1.5 v(o12n)=1.5 v(o22p)=1.5 v(o22n)=1.5 v(o32p)=1.5 v(o32n)=1.5
.nodeset v(s12p)={vdd/3} v(s12n)={vdd/3} v(s22p)={vdd/3} v(s22n)={vdd/3} v(s32p)={vdd/3} v(s32n)={vdd/3}
.nodeset v(bac)=0.8 v(bad)=0.8 v(xk22.tail)=0.6 v(xk32.tail)=0.6

.control
set num_threads=1
* the capacitors' AC analysis keeps its operating point, which saves a solution of its own
option keepopinfo
ac lin 1 1meg 1meg
foreach role cs1 cint1 cs2 cd2 cint2 cs3 cy3 cd3 cint3
  let farads = mag(vc_{$role}#branch) / (2 * pi * 1e6)
  let femto = farads * 1e15
  echo "cap_{$role}_ff = $&femto"
end

setplot op1
let ota1_ua = i(vm12) * 1e6
let ota2_ua = i(vm22) * 1e6
let ota3_ua = i(vm32) * 1e6
let cm1 = (v(o12p) + v(o12n)) / 2
let cm2 = (v(o22p) + v(o22n)) / 2
let cm3 = (v(o32p) + v(o32n)) / 2
echo "ibias_ota1_ua = $&ota1_ua"
echo "ibias_ota2_ua = $&ota2_ua"
echo "ibias_ota3_ua = $&ota3_ua"
echo "v1_cm_v = $&cm1"
echo "v2_cm_v = $&cm2"
echo "v3_cm_v = $&cm3"

* each noise analysis leaves its integrated noise as the current plot
noise v(o12p, o12n) vt12p dec 20 100 10g
let onoise1_uv = onoise_total * 1e6
echo "onoise1_uv = $&onoise1_uv"
noise v(o22p, o22n) vt22p dec 20 100 10g
let onoise2_uv = onoise_total * 1e6
echo "onoise2_uv = $&onoise2_uv"
noise v(o32p, o32n) vt32p dec 20 100 10g
let onoise3_uv = onoise_total * 1e6
echo "onoise3_uv = $&onoise3_uv"
.endc
.end
