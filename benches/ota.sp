OTA loop gain, the three OTAs in both phases, with the integrator networks (Tian double injection)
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

* Nine OTA copies need nine IBIAS outputs, so three bias blocks in cascade mode each feed one copy of OTA1,
* OTA2 and OTA3. VCMI comes from the first block alone, as all integrators share one divider in the IP.
XBA t0 t1 t2 t3 vdd itest ba1 ba2 ba3 bac bad vcmi vdd 0 bias
XBB t0 t1 t2 t3 vdd itest bb1 bb2 bb3 bbc bbd vcmb vdd 0 bias
XBC t0 t1 t2 t3 vdd itest bc1 bc2 bc3 bcc bcd vcmc vdd 0 bias
VM11 ba1 ib_11 0
VM21 ba2 ib_21 0
VM31 ba3 ib_31 0
VM12 bb1 ib_12 0
VM22 bb2 ib_22 0
VM32 bb3 ib_32 0
VMF1 bc1 ib_f1 0
VMF2 bc2 ib_f2 0
VMF3 bc3 ib_f3 0
VMK21 bac ik_21 0
VMK31 bad ik_31 0
VMK22 bbc ik_22 0
VMK32 bbd ik_32 0
* the third block's comparator currents into copies of the comparator's bias diode
XDCC bcc bcc 0 0 sg13_hv_nmos w=7u l=1u
XDCD bcd bcd 0 0 sg13_hv_nmos w=7u l=1u

* The kit's rppd model in the VCMI dividers went singular during the operating point search (seen at
* sf_hot_lv), and the search failed at fs_cold_hv, so the divider taps start near their solution.
.nodeset v(xba.vd1)={2*vdd/3} v(vcmi)={vdd/3} v(xbb.vd1)={2*vdd/3} v(vcmb)={vdd/3}
.nodeset v(xbc.vd1)={2*vdd/3} v(vcmc)={vdd/3}

* phase levels
VHI hi 0 {vdd}
VLO lo 0 0

* loop networks, built from circuits/integrator1.spice to integrator3.spice by benches/ota.py with
* integrator1's extracted wiring and the top's wire on each output
.include "loopnets.spice"

* state 11: OTA1 in phase 1, holding while Cs2 samples v1 (DP asserted from the last phase 2 is low now)
XL11 vcm vcm vrefp vrefn lo lo hi hi o11p o11n vcm vcmi ib_11 hi lo hi lo lo hi vdd 0 s11p s11n g11p g11n c11f c11o
+ q11op q11on q11sp q11sn loopnet1
XN11 o11p o11n vrefp vrefn lo lo hi hi vcm vcm vcm vcmi 0 hi lo hi lo lo hi lo hi vdd 0 q11op q11on cs2load
* state 12: OTA1 in phase 2, integrating with DP
XL12 vcm vcm vrefp vrefn hi lo lo hi o12p o12n vcm vcmi ib_12 lo hi lo hi hi lo vdd 0 s12p s12n g12p g12n c12f c12o
+ q12op q12on q12sp q12sn loopnet1
XN12 o12p o12n vrefp vrefn hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 q12op q12on cs2load

* state 21: OTA2 in phase 1, holding while Cs3 samples v2
XL21 vcm vcm vrefp vrefn lo lo hi hi o21p o21n vcm vcmi ib_21 hi lo hi lo lo hi lo hi vdd 0 s21p s21n g21p g21n c21f
+ c21o q21op q21on q21sp q21sn loopnet2
XN21 o21p o21n vrefp vrefn lo lo hi hi lo lo hi hi vcm vcm vcm vcmi 0 hi lo hi lo lo hi lo hi vdd 0 q21op q21on
+ cs3load
* state 22: OTA2 in phase 2 with DP
XL22 vcm vcm vrefp vrefn hi lo lo hi o22p o22n vcm vcmi ib_22 lo hi lo hi hi lo hi lo vdd 0 s22p s22n g22p g22n c22f
+ c22o q22op q22on q22sp q22sn loopnet2
XN22 o22p o22n vrefp vrefn hi lo lo hi hi lo lo hi vcm vcm vcm vcmi 0 lo hi lo hi hi lo hi lo vdd 0 q22op q22on
+ cs3load
* comparator 1 as OTA2's load, held in reset with the preamplifier running
VK21P o21p k21p 0
VK21N o21n k21n 0
XK21 k21p k21n lo y21 yb21 ik_21 vdd vdd 0 comparator
VK22P o22p k22p 0
VK22N o22n k22n 0
XK22 k22p k22n lo y22 yb22 ik_22 vdd vdd 0 comparator

* state 31: OTA3 in phase 1, holding
XL31 vcm vcm vrefp vrefn lo lo hi hi lo lo hi hi o31p o31n vcm vcmi ib_31 hi lo hi lo lo hi lo hi vdd 0 s31p s31n
+ g31p g31n c31f c31o q31op q31on q31sp q31sn loopnet3
* state 32: OTA3 in phase 2 with DP (y2) and DYP (y1)
XL32 vcm vcm vrefp vrefn hi lo lo hi hi lo lo hi o32p o32n vcm vcmi ib_32 lo hi lo hi hi lo hi lo vdd 0 s32p s32n
+ g32p g32n c32f c32o q32op q32on q32sp q32sn loopnet3
* comparator 2 as OTA3's load, RUN high as in cascade mode, held in reset
VK31P o31p k31p 0
VK31N o31n k31n 0
XK31 k31p k31n lo y31 yb31 ik_31 vdd vdd 0 comparator
VK32P o32p k32p 0
VK32N o32n k32n 0
XK32 k32p k32n lo y32 yb32 ik_32 vdd vdd 0 comparator

* The first cut of the six states found no operating point at ss_cold with code 8 (gmin and source stepping
* failed at the VCMI divider's rppd), and took 80 s for each solution with code 11. The comparators' bias and
* tail nodes kept Newton from converging on its own there, so they start near their levels too, with the
* outputs at VCM and the summing nodes at VCMI; each solution then took about 6 s.
.nodeset v(o11p)=1.5 v(o11n)=1.5 v(s11p)={vdd/3} v(s11n)={vdd/3} v(g11p)={vdd/3} v(g11n)={vdd/3}
.nodeset v(o12p)=1.5 v(o12n)=1.5 v(s12p)={vdd/3} v(s12n)={vdd/3} v(g12p)={vdd/3} v(g12n)={vdd/3}
.nodeset v(o21p)=1.5 v(o21n)=1.5 v(s21p)={vdd/3} v(s21n)={vdd/3} v(g21p)={vdd/3} v(g21n)={vdd/3}
.nodeset v(o22p)=1.5 v(o22n)=1.5 v(s22p)={vdd/3} v(s22n)={vdd/3} v(g22p)={vdd/3} v(g22n)={vdd/3}
.nodeset v(o31p)=1.5 v(o31n)=1.5 v(s31p)={vdd/3} v(s31n)={vdd/3} v(g31p)={vdd/3} v(g31n)={vdd/3}
.nodeset v(o32p)=1.5 v(o32n)=1.5 v(s32p)={vdd/3} v(s32n)={vdd/3} v(g32p)={vdd/3} v(g32n)={vdd/3}
.nodeset v(ik_21)=0.8 v(ik_22)=0.8 v(ik_31)=0.8 v(ik_32)=0.8 v(bcc)=0.8 v(bcd)=0.8
.nodeset v(xk21.tail)=0.6 v(xk22.tail)=0.6 v(xk31.tail)=0.6 v(xk32.tail)=0.6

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
VT31P g31p s31n dc 0 ac 0
VT31N g31n s31p dc 0 ac 0 180
IT31P 0 g31p dc 0 ac 0
IT31N 0 g31n dc 0 ac 0 180
VT31C c31o c31f dc 0 ac 0
IT31C 0 c31o dc 0 ac 0
VT32P g32p s32n dc 0 ac 0
VT32N g32n s32p dc 0 ac 0 180
IT32P 0 g32p dc 0 ac 0
IT32N 0 g32n dc 0 ac 0 180
VT32C c32o c32f dc 0 ac 0
IT32C 0 c32o dc 0 ac 0

* Replica drives, differential across each pair. The first AC run drives the outputs with the summing
* nodes shorted, the second the summing nodes with the outputs shorted.
VQO11 q11op q11on dc 0 ac 0
VQS11 q11sp q11sn dc 0 ac 0
VQO12 q12op q12on dc 0 ac 0
VQS12 q12sp q12sn dc 0 ac 0
VQO21 q21op q21on dc 0 ac 0
VQS21 q21sp q21sn dc 0 ac 0
VQO22 q22op q22on dc 0 ac 0
VQS22 q22sp q22sn dc 0 ac 0
VQO31 q31op q31on dc 0 ac 0
VQS31 q31sp q31sn dc 0 ac 0
VQO32 q32op q32on dc 0 ac 0
VQS32 q32sp q32sn dc 0 ac 0

* folding node test: outputs held at AC ground through 1 uF, short-circuit current through VSC*
XF1 gf1p gf1n of1p of1n cf1 cmref_f1 ib_f1 vdd 0 ota
XF2 gf2p gf2n of2p of2n cf2 cmref_f2 ib_f2 vdd 0 ota
XF3 gf3p gf3n of3p of3n cf3 cmref_f3 ib_f3 vdd 0 ota
* Gates at VCMI, servoing the differential output to zero as in the loop networks. The outputs are
* shorted at AC, so the servo adds nothing there.
.nodeset v(of1p)=1.5 v(of1n)=1.5 v(of2p)=1.5 v(of2n)=1.5 v(of3p)=1.5 v(of3n)=1.5
EF1P rf1p 0 vol='v(vcmi) - (v(of1p) - v(of1n)) / 2'
EF1N rf1n 0 vol='v(vcmi) + (v(of1p) - v(of1n)) / 2'
EF2P rf2p 0 vol='v(vcmi) - (v(of2p) - v(of2n)) / 2'
EF2N rf2n 0 vol='v(vcmi) + (v(of2p) - v(of2n)) / 2'
EF3P rf3p 0 vol='v(vcmi) - (v(of3p) - v(of3n)) / 2'
EF3N rf3n 0 vol='v(vcmi) + (v(of3p) - v(of3n)) / 2'
VF1P gf1p rf1p dc 0 ac 0.5
VF1N gf1n rf1n dc 0 ac 0.5 180
VF2P gf2p rf2p dc 0 ac 0.5
VF2N gf2n rf2n dc 0 ac 0.5 180
VF3P gf3p rf3p dc 0 ac 0.5
VF3N gf3n rf3n dc 0 ac 0.5 180
CF1P of1p sf1p 1u
CF1N of1n sf1n 1u
CF2P of2p sf2p 1u
CF2N of2n sf2n 1u
CF3P of3p sf3p 1u
CF3N of3n sf3n 1u
VSC1P sf1p vcm 0
VSC1N sf1n vcm 0
VSC2P sf2p vcm 0
VSC2N sf2n vcm 0
VSC3P sf3p vcm 0
VSC3N sf3n vcm 0
LF1 cf1 cf1x 1e12
EF1 cf1x 0 vol='v(cmref_f1) + (v(of1p) + v(of1n))/2 - v(vcm)'
LF2 cf2 cf2x 1e12
EF2 cf2x 0 vol='v(cmref_f2) + (v(of2p) + v(of2n))/2 - v(vcm)'
LF3 cf3 cf3x 1e12
EF3 cf3x 0 vol='v(cmref_f3) + (v(of3p) + v(of3n))/2 - v(vcm)'

.control
set num_threads=1
save v(s11p) v(s11n) v(g11p) v(g11n) v(c11f) v(c11o) v(o11p) v(o11n)
save i(vt11p) i(vt11n) i(vt11c) v(s12p) v(s12n) v(g12p) v(g12n) v(c12f)
save v(c12o) v(o12p) v(o12n) i(vt12p) i(vt12n) i(vt12c) v(s21p) v(s21n)
save v(g21p) v(g21n) v(c21f) v(c21o) v(o21p) v(o21n) i(vt21p) i(vt21n)
save i(vt21c) v(s22p) v(s22n) v(g22p) v(g22n) v(c22f) v(c22o) v(o22p)
save v(o22n) i(vt22p) i(vt22n) i(vt22c) v(s31p) v(s31n) v(g31p) v(g31n)
save v(c31f) v(c31o) v(o31p) v(o31n) i(vt31p) i(vt31n) i(vt31c) v(s32p)
save v(s32n) v(g32p) v(g32n) v(c32f) v(c32o) v(o32p) v(o32n) i(vt32p)
save i(vt32n) i(vt32c) i(vk21p) i(vk22p) i(vk31p) i(vk32p) i(vk21n) i(vk22n) i(vk31n) i(vk32n)
save i(vf1p) i(vf1n) i(vf2p) i(vf2n) i(vf3p) i(vf3n) v(gf1p) v(gf1n) v(gf2p) v(gf2n) v(gf3p) v(gf3n)
save i(vqo11) i(vqs11) i(vqo12) i(vqs12) i(vqo21) i(vqs21) i(vqo22) i(vqs22)
save i(vqo31) i(vqs31) i(vqo32) i(vqs32)
save i(vsc1p) i(vsc1n) i(vsc2p) i(vsc2n) i(vsc3p) i(vsc3n)
save i(vm11) i(vm12) i(vm21) i(vm22) i(vm31) i(vm32) i(vmk21) i(vmk22) i(vmk31) i(vmk32) v(vcmi)
* the AC analyses keep their operating point, which saves a solution of its own
option keepopinfo

* voltage injection, and the replicas driven at their outputs
foreach s 11 12 21 22 31 32
  alter @vt{$s}p[acmag] = 0.5
  alter @vt{$s}n[acmag] = 0.5
  alter @vt{$s}c[acmag] = 1
  alter @vqo{$s}[acmag] = 1
end
ac dec 40 10 10g

setplot op1
let ib11 = i(vm11) * 1e6
let ib12 = i(vm12) * 1e6
let ib21 = i(vm21) * 1e6
let ib22 = i(vm22) * 1e6
let ib31 = i(vm31) * 1e6
let ib32 = i(vm32) * 1e6
let vcmi_op = v(vcmi)
echo "ibias_11_ua = $&ib11"
echo "ibias_12_ua = $&ib12"
echo "ibias_21_ua = $&ib21"
echo "ibias_22_ua = $&ib22"
echo "ibias_31_ua = $&ib31"
echo "ibias_32_ua = $&ib32"
foreach s 21 22 31 32
  let ik = i(vmk$s) * 1e6
  echo "ibias_comparator_{$s}_ua = $&ik"
end
echo "vcmi_v = $&vcmi_op"
foreach s 11 12 21 22 31 32
  let outcm = (v(o{$s}p) + v(o{$s}n)) / 2
  let sumcm = (v(s{$s}p) + v(s{$s}n)) / 2
  echo "out_cm_{$s}_v = $&outcm"
  echo "sum_cm_{$s}_v = $&sumcm"
end

setplot ac1
foreach s 11 12 21 22 31 32
  let tv$s = -(v(s{$s}n) - v(s{$s}p)) / (v(g{$s}p) - v(g{$s}n))
  let tvc$s = -v(c{$s}f) / v(c{$s}o)
  let adm$s = (v(o{$s}p) - v(o{$s}n)) / (v(g{$s}p) - v(g{$s}n))
  let yout$s = mag(i(vqo$s))
  let yfb$s = mag(i(vqs$s))
  let ycomp$s = 0 * yout$s
  if $s > 20
    let ycomp$s = imag((i(vk{$s}p) - i(vk{$s}n)) / (v(o{$s}p) - v(o{$s}n)))
  end
end
foreach k 1 2 3
  let ygate$k = imag((i(vf{$k}n) - i(vf{$k}p)) / (v(gf{$k}p) - v(gf{$k}n)))
end
let gm1 = mag(i(vsc1p) - i(vsc1n))
let gm2 = mag(i(vsc2p) - i(vsc2n))
let gm3 = mag(i(vsc3p) - i(vsc3n))
let gmph1 = 180 / pi * cph(i(vsc1p) - i(vsc1n))
let gmph2 = 180 / pi * cph(i(vsc2p) - i(vsc2n))
let gmph3 = 180 / pi * cph(i(vsc3p) - i(vsc3n))
setplot ac1

* current injection, and the replicas driven at their summing nodes
foreach s 11 12 21 22 31 32
  alter @vt{$s}p[acmag] = 0
  alter @vt{$s}n[acmag] = 0
  alter @vt{$s}c[acmag] = 0
  alter @it{$s}p[acmag] = 0.5
  alter @it{$s}n[acmag] = 0.5
  alter @it{$s}c[acmag] = 1
  alter @vqo{$s}[acmag] = 0
  alter @vqs{$s}[acmag] = 1
end
ac dec 40 10 10g
foreach s 11 12 21 22 31 32
  let ia = -i(vt{$s}p) + i(vt{$s}n)
  let ti$s = -ia / (ia + 1)
  let iac = -i(vt{$s}c)
  let tic$s = -iac / (iac + 1)
  let ysum$s = mag(i(vqs$s))
end

* loop gains
let gain_db = 1e3
let pm_deg = 1e3
let cm_pm_deg = 1e3
* folding pole where the short-circuit transconductance has lost 45 degrees
let gmph1 = ac1.gmph1
let gmph2 = ac1.gmph2
let gmph3 = ac1.gmph3
meas ac fold1_ref find gmph1 at=1e6
meas ac fold2_ref find gmph2 at=1e6
meas ac fold3_ref find gmph3 at=1e6
let gmph1 = gmph1 - fold1_ref + 45
let gmph2 = gmph2 - fold2_ref + 45
let gmph3 = gmph3 - fold3_ref + 45
meas ac ffold1 when gmph1=0 cross=1
meas ac ffold2 when gmph2=0 cross=1
meas ac ffold3 when gmph3=0 cross=1
meas ac gm1_s find ac1.gm1 at=1e6
meas ac gm2_s find ac1.gm2 at=1e6
meas ac gm3_s find ac1.gm3 at=1e6
* Capacitances are read at 100 MHz, near the crossovers. Each replica drive puts half its volt on each
* side, so a side's capacitance is |i| / (pi f). The OTA's input capacitance is taken on the fixture,
* whose outputs are held, because with the loop open its output swing reaches the gates through the
* folding nodes below about 10 MHz. The comparator's is taken in the state, differentially.
let wq = pi * 100e6
let wd = 2 * pi * 100e6
foreach s 11 12 21 22 31 32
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
    let y = ac1.ygate1
  else
    if $s < 30
      let cl = gm2_s / (2 * pi * 10e6 * a10) * 1e15
      let ffold = ffold2 / 1e6
      let y = ac1.ygate2
    else
      let cl = gm3_s / (2 * pi * 10e6 * a10) * 1e15
      let ffold = ffold3 / 1e6
      let y = ac1.ygate3
    end
  end
  meas ac qgate find y at=100e6

  * Feedback factor Cf / (Cf + Csum + Cgate), and load Cout + Ccomp with Cf in series with Csum + Cgate,
  * where Cout and Csum hold everything on the output and the summing node but Cf; the OTA's own output
  * capacitance is left out, as it is in no capacitor of the network.
  let y = ac1.yout$s
  meas ac qout find y at=100e6
  let y = ac1.yfb$s
  meas ac qfb find y at=100e6
  let y = ysum$s
  meas ac qsum find y at=100e6
  let y = ac1.ycomp$s
  meas ac qcomp find y at=100e6
  let cf = qfb / wq
  let csum = qsum / wq - cf
  let cgate = qgate / wd
  let cout = qout / wq - cf
  let ccomp = qcomp / wd
  let cin = csum + cgate
  let beta_cap = cf / (cf + cin)
  let cload_cap = (cout + ccomp + cf * cin / (cf + cin)) * 1e15
  let cf_ff = cf * 1e15
  let csum_ff = csum * 1e15
  let cgate_ff = cgate * 1e15
  let cout_ff = cout * 1e15
  let ccomp_ff = ccomp * 1e15

  let fc_mhz = fc / 1e6
  let fcc_mhz = fcc / 1e6
  echo "state $s, OTA and phase"
  echo "gain_db_$s = $&a0"
  echo "pm_deg_$s = $&pm"
  echo "cm_pm_deg_$s = $&cmpm"
  echo "beta_$s = $&beta_cap"
  echo "cload_{$s}_ff = $&cload_cap"
  echo "beta_loop_$s = $&beta"
  echo "cload_ff_$s = $&cl"
  echo "cf_{$s}_ff = $&cf_ff"
  echo "csum_{$s}_ff = $&csum_ff"
  echo "cgate_{$s}_ff = $&cgate_ff"
  echo "cout_{$s}_ff = $&cout_ff"
  echo "ccomp_{$s}_ff = $&ccomp_ff"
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
