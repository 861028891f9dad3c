OTA loop gain, both OTAs in both phases, with the integrator networks (Tian double injection)
* Each state is its own copy of the integrator around a real ota and cmfb, with static phases.
* Probes: VT* in series with the OTA gates and CMC pin, IT* injecting into the OTA side.
* The networks' L and E fixtures set the DC of the summing nodes and CMC, which the SC network leaves
* floating; they are open at AC.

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

* Six OTA copies need six IBIAS outputs, so three bias blocks each feed one OTA1 and one OTA2 copy.
* VCMI comes from the first block alone, as both integrators share one divider in the IP.
* CASC low: the second stage's two outputs are cut, and tied to the supply here
XBA t0 t1 t2 t3 0 itest ba1 ba2 vdd bac vdd vcmi vdd 0 bias
XBB t0 t1 t2 t3 0 itest bb1 bb2 vdd bbc vdd vcmb vdd 0 bias
XBC t0 t1 t2 t3 0 itest bc1 bc2 vdd bcc vdd vcmc vdd 0 bias
VM11 ba1 ib_11 0
VM21 ba2 ib_21 0
VM12 bb1 ib_12 0
VM22 bb2 ib_22 0
VMF1 bc1 ib_f1 0
VMF2 bc2 ib_f2 0
* the third ICMP into a copy of the comparator's bias diode
XDCC bcc bcc 0 0 sg13_hv_nmos w=7u l=1u

* The kit's rppd model in the VCMI dividers went singular during the operating point search (seen at
* sf_hot_lv), and the search failed at fs_cold_hv, so the divider taps start near their solution.
.nodeset v(xba.vd1)={2*vdd/3} v(vcmi)={vdd/3} v(xbb.vd1)={2*vdd/3} v(vcmb)={vdd/3}
.nodeset v(xbc.vd1)={2*vdd/3} v(vcmc)={vdd/3}

* phase levels
VHI hi 0 {vdd}
VLO lo 0 0

* loop networks, built from circuits/integrator1.spice and circuits/integrator2.spice by benches/ota.py with
* integrator1's extracted wiring
.include "loopnets.spice"

* state 11: OTA1 in phase 1, holding while Cs2 samples v1 (DP asserted from the last phase 2 is low now)
XL11 vcm vcm vrefp vrefn lo lo hi hi o11p o11n vcm vcmi ib_11 hi lo hi lo lo hi vdd 0 s11p s11n g11p g11n c11f c11o loopnet1
XN11 o11p o11n vrefp vrefn lo lo hi hi vcm vcm vcm vcmi 0 hi lo hi lo lo hi lo hi vdd 0 cs2load
* state 12: OTA1 in phase 2, integrating with DP
XL12 vcm vcm vrefp vrefn hi lo lo hi o12p o12n vcm vcmi ib_12 lo hi lo hi hi lo vdd 0 s12p s12n g12p g12n c12f c12o loopnet1
XN12 o12p o12n vrefp vrefn hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 cs2load
* wire from integrator1 to integrator2, the top's estimate
CW11P o11p 0 15f
CW11N o11n 0 15f
CW12P o12p 0 15f
CW12N o12n 0 15f
* state 21: OTA2 in phase 1
XL21 vcm vcm vrefp vrefn lo lo hi hi o21p o21n vcm vcmi ib_21 hi lo hi lo lo hi lo hi vdd 0 s21p s21n g21p g21n c21f c21o loopnet2
* state 22: OTA2 in phase 2 with DP
XL22 vcm vcm vrefp vrefn hi lo lo hi o22p o22n vcm vcmi ib_22 lo hi lo hi hi lo hi lo vdd 0 s22p s22n g22p g22n c22f c22o loopnet2
* comparators as OTA2's load, held in reset with the preamplifier running
XK21 o21p o21n lo y21 yb21 bac vdd vdd 0 comparator
XK22 o22p o22n lo y22 yb22 bbc vdd vdd 0 comparator
CK21P o21p 0 10f
CK21N o21n 0 10f
CK22P o22p 0 10f
CK22N o22n 0 10f

* probes
VT11P g11p s11n dc 0 ac 0
VT11N g11n s11p dc 0 ac 0 180
IT11P 0 g11p dc 0 ac 0
IT11N 0 g11n dc 0 ac 0 180
VT11C c11o c11f dc 0 ac 0
IT11C 0 c11o dc 0 ac 0
VT12P g12p s12n dc 0 ac 0
VT12N g12n s12p dc 0 ac 0 180
IT12P 0 g12p dc 0 ac 0
IT12N 0 g12n dc 0 ac 0 180
VT12C c12o c12f dc 0 ac 0
IT12C 0 c12o dc 0 ac 0
VT21P g21p s21n dc 0 ac 0
VT21N g21n s21p dc 0 ac 0 180
IT21P 0 g21p dc 0 ac 0
IT21N 0 g21n dc 0 ac 0 180
VT21C c21o c21f dc 0 ac 0
IT21C 0 c21o dc 0 ac 0
VT22P g22p s22n dc 0 ac 0
VT22N g22n s22p dc 0 ac 0 180
IT22P 0 g22p dc 0 ac 0
IT22N 0 g22n dc 0 ac 0 180
VT22C c22o c22f dc 0 ac 0
IT22C 0 c22o dc 0 ac 0

* folding node test: outputs held at AC ground through 1 uF, short-circuit current through VSC*
XF1 gf1p gf1n of1p of1n cf1 cmref_f1 ib_f1 vdd 0 ota
XF2 gf2p gf2n of2p of2n cf2 cmref_f2 ib_f2 vdd 0 ota
* Gates at VCMI, servoing the differential output to zero as in the loop networks. The outputs are
* shorted at AC, so the servo adds nothing there.
EF1P rf1p 0 vol='v(vcmi) - (v(of1p) - v(of1n)) / 2'
EF1N rf1n 0 vol='v(vcmi) + (v(of1p) - v(of1n)) / 2'
EF2P rf2p 0 vol='v(vcmi) - (v(of2p) - v(of2n)) / 2'
EF2N rf2n 0 vol='v(vcmi) + (v(of2p) - v(of2n)) / 2'
VF1P gf1p rf1p dc 0 ac 0.5
VF1N gf1n rf1n dc 0 ac 0.5 180
VF2P gf2p rf2p dc 0 ac 0.5
VF2N gf2n rf2n dc 0 ac 0.5 180
CF1P of1p sf1p 1u
CF1N of1n sf1n 1u
CF2P of2p sf2p 1u
CF2N of2n sf2n 1u
VSC1P sf1p vcm 0
VSC1N sf1n vcm 0
VSC2P sf2p vcm 0
VSC2N sf2n vcm 0
LF1 cf1 cf1x 1e12
EF1 cf1x 0 vol='v(cmref_f1) + (v(of1p) + v(of1n))/2 - v(vcm)'
LF2 cf2 cf2x 1e12
EF2 cf2x 0 vol='v(cmref_f2) + (v(of2p) + v(of2n))/2 - v(vcm)'

.control
set num_threads=1
save v(s11p) v(s11n) v(g11p) v(g11n) v(c11f) v(c11o) v(o11p) v(o11n)
save i(vt11p) i(vt11n) i(vt11c) v(s12p) v(s12n) v(g12p) v(g12n) v(c12f)
save v(c12o) v(o12p) v(o12n) i(vt12p) i(vt12n) i(vt12c) v(s21p) v(s21n)
save v(g21p) v(g21n) v(c21f) v(c21o) v(o21p) v(o21n) i(vt21p) i(vt21n)
save i(vt21c) v(s22p) v(s22n) v(g22p) v(g22n) v(c22f) v(c22o) v(o22p)
save v(o22n) i(vt22p) i(vt22n) i(vt22c) i(vsc1p) i(vsc1n) i(vsc2p) i(vsc2n)
save i(vm11) i(vm12) i(vm21) i(vm22) v(vcmi)
op
let ib11 = i(vm11) * 1e6
let ib12 = i(vm12) * 1e6
let ib21 = i(vm21) * 1e6
let ib22 = i(vm22) * 1e6
let vcmi_op = v(vcmi)
echo "ibias_11_ua = $&ib11"
echo "ibias_12_ua = $&ib12"
echo "ibias_21_ua = $&ib21"
echo "ibias_22_ua = $&ib22"
echo "vcmi_v = $&vcmi_op"

* voltage injection
foreach s 11 12 21 22
  alter @vt{$s}p[acmag] = 0.5
  alter @vt{$s}n[acmag] = 0.5
  alter @vt{$s}c[acmag] = 1
end
ac dec 40 10 10g
foreach s 11 12 21 22
  let tv$s = -(v(s{$s}n) - v(s{$s}p)) / (v(g{$s}p) - v(g{$s}n))
  let tvc$s = -v(c{$s}f) / v(c{$s}o)
  let adm$s = (v(o{$s}p) - v(o{$s}n)) / (v(g{$s}p) - v(g{$s}n))
end
let gm1 = mag(i(vsc1p) - i(vsc1n))
let gm2 = mag(i(vsc2p) - i(vsc2n))
let gmph1 = 180 / pi * cph(i(vsc1p) - i(vsc1n))
let gmph2 = 180 / pi * cph(i(vsc2p) - i(vsc2n))
setplot ac1

* current injection
foreach s 11 12 21 22
  alter @vt{$s}p[acmag] = 0
  alter @vt{$s}n[acmag] = 0
  alter @vt{$s}c[acmag] = 0
  alter @it{$s}p[acmag] = 0.5
  alter @it{$s}n[acmag] = 0.5
  alter @it{$s}c[acmag] = 1
end
ac dec 40 10 10g
foreach s 11 12 21 22
  let ia = -i(vt{$s}p) + i(vt{$s}n)
  let ti$s = -ia / (ia + 1)
  let iac = -i(vt{$s}c)
  let tic$s = -iac / (iac + 1)
end

* loop gains
let gain_db = 1e3
let pm_deg = 1e3
let cm_pm_deg = 1e3
* folding pole where the short-circuit transconductance has lost 45 degrees
let gmph1 = ac1.gmph1
let gmph2 = ac1.gmph2
meas ac fold1_ref find gmph1 at=1e6
meas ac fold2_ref find gmph2 at=1e6
let gmph1 = gmph1 - fold1_ref + 45
let gmph2 = gmph2 - fold2_ref + 45
meas ac ffold1 when gmph1=0 cross=1
meas ac ffold2 when gmph2=0 cross=1
meas ac gm1_s find ac1.gm1 at=1e6
meas ac gm2_s find ac1.gm2 at=1e6
foreach s 11 12 21 22
  let tv = ac1.tv$s
  let ti = ti$s
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tdeg = 180 / pi * ph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tdeg at=$&fc
  let tmag = mag(t / ac1.adm{$s})
  meas ac beta find tmag at=1e6
  let pm = 180 + phc
  if phc > 0
    let pm = phc - 180
  end
  let tv = ac1.tvc$s
  let ti = tic$s
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tdeg = 180 / pi * ph(t)
  meas ac fcc when tdb=0 fall=1
  meas ac phcc find tdeg at=$&fcc
  let cmpm = 180 + phcc
  if phcc > 0
    let cmpm = phcc - 180
  end
  let adb = db(ac1.adm$s)
  meas ac a0 find adb at=10
  let amag = mag(ac1.adm$s)
  meas ac a10 find amag at=10e6
  if $s < 20
    let cl = gm1_s / (2 * pi * 10e6 * a10) * 1e15
    let ffold = ffold1 / 1e6
  else
    let cl = gm2_s / (2 * pi * 10e6 * a10) * 1e15
    let ffold = ffold2 / 1e6
  end
  let fc_mhz = fc / 1e6
  let fcc_mhz = fcc / 1e6
  echo "state $s, OTA and phase"
  echo "gain_db_$s = $&a0"
  echo "pm_deg_$s = $&pm"
  echo "cm_pm_deg_$s = $&cmpm"
  echo "beta_$s = $&beta"
  echo "cload_ff_$s = $&cl"
  echo "crossover_mhz_$s = $&fc_mhz"
  echo "cm_crossover_mhz_$s = $&fcc_mhz"
  echo "fold_pole_mhz_$s = $&ffold"
  if a0 < gain_db
    let gain_db = a0
  end
  if pm < pm_deg
    let pm_deg = pm
  end
  if cmpm < cm_pm_deg
    let cm_pm_deg = cmpm
  end
end
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
