Integrator settling, integrator1 driving integrator2 at 48 MS/s
* Cycles 0 to 11 warm up with x = 0. Cycle 12 samples x = +1.0 V and integrates against y = -1 (the phase-2 step),
* cycle 13 adds another 0.5 V, and in phase 1 of cycle 14 Cs2 samples v1 = +1.5 V (the phase-1 kick).
* The deck runs twice: with ext = 40 ns the two test phases are stretched to find the settled values,
* then with ext = 0 at the real clock. Tolerance is 1 mV, 0.1% of the 1.0 V full scale.

.param ext=0
.param ib1=10u ib2=3.333u
.param tper=20.8333n

* supplies and references, 50 ohm with a 5 pF bypass
VDD vdd 0 {vdd}
VSN1 vdd vdd_i1 0
VCMS vcms 0 1.5
RCM vcms vcm 50
CCM vcm 0 5p
VRPS vrps 0 2.0
RRP vrps vrefp 50
CRP vrefp 0 5p
VRNS vrns 0 1.0
RRN vrns vrefn 50
CRN vrefn 0 5p
* stand-in for the bias block's rppd divider and MIM decoupling
RV1 vdd vcmi 20k
RV2 vcmi 0 10k
CV vcmi 0 10p
* stand-in for the bias block: IBIAS sources
IB1 vdd ib1 {ib1}
IB2 vdd ib2 {ib2}

* phases and input, 50 ohm source impedance, 0.15 ns edges
VP1 p1_s 0 PWL(
+ 0 {vdd} {9.7250n} {vdd} {9.8750n} 0 {20.7583n} 0 {20.9083n} {vdd} {30.5583n} {vdd}
+ {30.7083n} 0 {41.5916n} 0 {41.7416n} {vdd} {51.3916n} {vdd} {51.5416n} 0 {62.4249n} 0
+ {62.5749n} {vdd} {72.2249n} {vdd} {72.3749n} 0 {83.2582n} 0 {83.4082n} {vdd} {93.0582n} {vdd}
+ {93.2082n} 0 {104.0915n} 0 {104.2415n} {vdd} {113.8915n} {vdd} {114.0415n} 0 {124.9248n} 0
+ {125.0748n} {vdd} {134.7248n} {vdd} {134.8748n} 0 {145.7581n} 0 {145.9081n} {vdd} {155.5581n} {vdd}
+ {155.7081n} 0 {166.5914n} 0 {166.7414n} {vdd} {176.3914n} {vdd} {176.5414n} 0 {187.4247n} 0
+ {187.5747n} {vdd} {197.2247n} {vdd} {197.3747n} 0 {208.2580n} 0 {208.4080n} {vdd} {218.0580n} {vdd}
+ {218.2080n} 0 {229.0913n} 0 {229.2413n} {vdd} {238.8913n} {vdd} {239.0413n} 0 {249.9246n} 0
+ {250.0746n} {vdd} {259.7246n} {vdd} {259.8746n} 0 {270.7579n+ext} 0 {270.9079n+ext} {vdd} {280.5579n+ext} {vdd}
+ {280.7079n+ext} 0 {291.5912n+ext} 0 {291.7412n+ext} {vdd}
+ )
RP1 p1_s p1 50
VP1B p1b_s 0 PWL(
+ 0 0 {9.7250n} 0 {9.8750n} {vdd} {20.7583n} {vdd} {20.9083n} 0 {30.5583n} 0
+ {30.7083n} {vdd} {41.5916n} {vdd} {41.7416n} 0 {51.3916n} 0 {51.5416n} {vdd} {62.4249n} {vdd}
+ {62.5749n} 0 {72.2249n} 0 {72.3749n} {vdd} {83.2582n} {vdd} {83.4082n} 0 {93.0582n} 0
+ {93.2082n} {vdd} {104.0915n} {vdd} {104.2415n} 0 {113.8915n} 0 {114.0415n} {vdd} {124.9248n} {vdd}
+ {125.0748n} 0 {134.7248n} 0 {134.8748n} {vdd} {145.7581n} {vdd} {145.9081n} 0 {155.5581n} 0
+ {155.7081n} {vdd} {166.5914n} {vdd} {166.7414n} 0 {176.3914n} 0 {176.5414n} {vdd} {187.4247n} {vdd}
+ {187.5747n} 0 {197.2247n} 0 {197.3747n} {vdd} {208.2580n} {vdd} {208.4080n} 0 {218.0580n} 0
+ {218.2080n} {vdd} {229.0913n} {vdd} {229.2413n} 0 {238.8913n} 0 {239.0413n} {vdd} {249.9246n} {vdd}
+ {250.0746n} 0 {259.7246n} 0 {259.8746n} {vdd} {270.7579n+ext} {vdd} {270.9079n+ext} 0 {280.5579n+ext} 0
+ {280.7079n+ext} {vdd} {291.5912n+ext} {vdd} {291.7412n+ext} 0
+ )
RP1B p1b_s p1b 50
VP1D p1d_s 0 PWL(
+ 0 {vdd} {10.0250n} {vdd} {10.1750n} 0 {21.0583n} 0 {21.2083n} {vdd} {30.8583n} {vdd}
+ {31.0083n} 0 {41.8916n} 0 {42.0416n} {vdd} {51.6916n} {vdd} {51.8416n} 0 {62.7249n} 0
+ {62.8749n} {vdd} {72.5249n} {vdd} {72.6749n} 0 {83.5582n} 0 {83.7082n} {vdd} {93.3582n} {vdd}
+ {93.5082n} 0 {104.3915n} 0 {104.5415n} {vdd} {114.1915n} {vdd} {114.3415n} 0 {125.2248n} 0
+ {125.3748n} {vdd} {135.0248n} {vdd} {135.1748n} 0 {146.0581n} 0 {146.2081n} {vdd} {155.8581n} {vdd}
+ {156.0081n} 0 {166.8914n} 0 {167.0414n} {vdd} {176.6914n} {vdd} {176.8414n} 0 {187.7247n} 0
+ {187.8747n} {vdd} {197.5247n} {vdd} {197.6747n} 0 {208.5580n} 0 {208.7080n} {vdd} {218.3580n} {vdd}
+ {218.5080n} 0 {229.3913n} 0 {229.5413n} {vdd} {239.1913n} {vdd} {239.3413n} 0 {250.2246n} 0
+ {250.3746n} {vdd} {260.0246n} {vdd} {260.1746n} 0 {271.0579n+ext} 0 {271.2079n+ext} {vdd} {280.8579n+ext} {vdd}
+ {281.0079n+ext} 0 {291.8912n+ext} 0 {292.0412n+ext} {vdd}
+ )
RP1D p1d_s p1d 50
VP1DB p1db_s 0 PWL(
+ 0 0 {10.0250n} 0 {10.1750n} {vdd} {21.0583n} {vdd} {21.2083n} 0 {30.8583n} 0
+ {31.0083n} {vdd} {41.8916n} {vdd} {42.0416n} 0 {51.6916n} 0 {51.8416n} {vdd} {62.7249n} {vdd}
+ {62.8749n} 0 {72.5249n} 0 {72.6749n} {vdd} {83.5582n} {vdd} {83.7082n} 0 {93.3582n} 0
+ {93.5082n} {vdd} {104.3915n} {vdd} {104.5415n} 0 {114.1915n} 0 {114.3415n} {vdd} {125.2248n} {vdd}
+ {125.3748n} 0 {135.0248n} 0 {135.1748n} {vdd} {146.0581n} {vdd} {146.2081n} 0 {155.8581n} 0
+ {156.0081n} {vdd} {166.8914n} {vdd} {167.0414n} 0 {176.6914n} 0 {176.8414n} {vdd} {187.7247n} {vdd}
+ {187.8747n} 0 {197.5247n} 0 {197.6747n} {vdd} {208.5580n} {vdd} {208.7080n} 0 {218.3580n} 0
+ {218.5080n} {vdd} {229.3913n} {vdd} {229.5413n} 0 {239.1913n} 0 {239.3413n} {vdd} {250.2246n} {vdd}
+ {250.3746n} 0 {260.0246n} 0 {260.1746n} {vdd} {271.0579n+ext} {vdd} {271.2079n+ext} 0 {280.8579n+ext} 0
+ {281.0079n+ext} {vdd} {291.8912n+ext} {vdd} {292.0412n+ext} 0
+ )
RP1DB p1db_s p1db 50
VP2 p2_s 0 PWL(
+ 0 0 {10.3450n} 0 {10.4950n} {vdd} {20.1450n} {vdd} {20.2950n} 0 {31.1783n} 0
+ {31.3283n} {vdd} {40.9783n} {vdd} {41.1283n} 0 {52.0116n} 0 {52.1616n} {vdd} {61.8116n} {vdd}
+ {61.9616n} 0 {72.8449n} 0 {72.9949n} {vdd} {82.6449n} {vdd} {82.7949n} 0 {93.6782n} 0
+ {93.8282n} {vdd} {103.4782n} {vdd} {103.6282n} 0 {114.5115n} 0 {114.6615n} {vdd} {124.3115n} {vdd}
+ {124.4615n} 0 {135.3448n} 0 {135.4948n} {vdd} {145.1448n} {vdd} {145.2948n} 0 {156.1781n} 0
+ {156.3281n} {vdd} {165.9781n} {vdd} {166.1281n} 0 {177.0114n} 0 {177.1614n} {vdd} {186.8114n} {vdd}
+ {186.9614n} 0 {197.8447n} 0 {197.9947n} {vdd} {207.6447n} {vdd} {207.7947n} 0 {218.6780n} 0
+ {218.8280n} {vdd} {228.4780n} {vdd} {228.6280n} 0 {239.5113n} 0 {239.6613n} {vdd} {249.3113n} {vdd}
+ {249.4613n} 0 {260.3446n} 0 {260.4946n} {vdd} {270.1446n+ext} {vdd} {270.2946n+ext} 0 {281.1779n+ext} 0
+ {281.3279n+ext} {vdd} {290.9779n+ext} {vdd} {291.1279n+ext} 0
+ )
RP2 p2_s p2 50
VP2B p2b_s 0 PWL(
+ 0 {vdd} {10.3450n} {vdd} {10.4950n} 0 {20.1450n} 0 {20.2950n} {vdd} {31.1783n} {vdd}
+ {31.3283n} 0 {40.9783n} 0 {41.1283n} {vdd} {52.0116n} {vdd} {52.1616n} 0 {61.8116n} 0
+ {61.9616n} {vdd} {72.8449n} {vdd} {72.9949n} 0 {82.6449n} 0 {82.7949n} {vdd} {93.6782n} {vdd}
+ {93.8282n} 0 {103.4782n} 0 {103.6282n} {vdd} {114.5115n} {vdd} {114.6615n} 0 {124.3115n} 0
+ {124.4615n} {vdd} {135.3448n} {vdd} {135.4948n} 0 {145.1448n} 0 {145.2948n} {vdd} {156.1781n} {vdd}
+ {156.3281n} 0 {165.9781n} 0 {166.1281n} {vdd} {177.0114n} {vdd} {177.1614n} 0 {186.8114n} 0
+ {186.9614n} {vdd} {197.8447n} {vdd} {197.9947n} 0 {207.6447n} 0 {207.7947n} {vdd} {218.6780n} {vdd}
+ {218.8280n} 0 {228.4780n} 0 {228.6280n} {vdd} {239.5113n} {vdd} {239.6613n} 0 {249.3113n} 0
+ {249.4613n} {vdd} {260.3446n} {vdd} {260.4946n} 0 {270.1446n+ext} 0 {270.2946n+ext} {vdd} {281.1779n+ext} {vdd}
+ {281.3279n+ext} 0 {290.9779n+ext} 0 {291.1279n+ext} {vdd}
+ )
RP2B p2b_s p2b 50
VP2D p2d_s 0 PWL(
+ 0 0 {10.6450n} 0 {10.7950n} {vdd} {20.4450n} {vdd} {20.5950n} 0 {31.4783n} 0
+ {31.6283n} {vdd} {41.2783n} {vdd} {41.4283n} 0 {52.3116n} 0 {52.4616n} {vdd} {62.1116n} {vdd}
+ {62.2616n} 0 {73.1449n} 0 {73.2949n} {vdd} {82.9449n} {vdd} {83.0949n} 0 {93.9782n} 0
+ {94.1282n} {vdd} {103.7782n} {vdd} {103.9282n} 0 {114.8115n} 0 {114.9615n} {vdd} {124.6115n} {vdd}
+ {124.7615n} 0 {135.6448n} 0 {135.7948n} {vdd} {145.4448n} {vdd} {145.5948n} 0 {156.4781n} 0
+ {156.6281n} {vdd} {166.2781n} {vdd} {166.4281n} 0 {177.3114n} 0 {177.4614n} {vdd} {187.1114n} {vdd}
+ {187.2614n} 0 {198.1447n} 0 {198.2947n} {vdd} {207.9447n} {vdd} {208.0947n} 0 {218.9780n} 0
+ {219.1280n} {vdd} {228.7780n} {vdd} {228.9280n} 0 {239.8113n} 0 {239.9613n} {vdd} {249.6113n} {vdd}
+ {249.7613n} 0 {260.6446n} 0 {260.7946n} {vdd} {270.4446n+ext} {vdd} {270.5946n+ext} 0 {281.4779n+ext} 0
+ {281.6279n+ext} {vdd} {291.2779n+ext} {vdd} {291.4279n+ext} 0
+ )
RP2D p2d_s p2d 50
VP2DB p2db_s 0 PWL(
+ 0 {vdd} {10.6450n} {vdd} {10.7950n} 0 {20.4450n} 0 {20.5950n} {vdd} {31.4783n} {vdd}
+ {31.6283n} 0 {41.2783n} 0 {41.4283n} {vdd} {52.3116n} {vdd} {52.4616n} 0 {62.1116n} 0
+ {62.2616n} {vdd} {73.1449n} {vdd} {73.2949n} 0 {82.9449n} 0 {83.0949n} {vdd} {93.9782n} {vdd}
+ {94.1282n} 0 {103.7782n} 0 {103.9282n} {vdd} {114.8115n} {vdd} {114.9615n} 0 {124.6115n} 0
+ {124.7615n} {vdd} {135.6448n} {vdd} {135.7948n} 0 {145.4448n} 0 {145.5948n} {vdd} {156.4781n} {vdd}
+ {156.6281n} 0 {166.2781n} 0 {166.4281n} {vdd} {177.3114n} {vdd} {177.4614n} 0 {187.1114n} 0
+ {187.2614n} {vdd} {198.1447n} {vdd} {198.2947n} 0 {207.9447n} 0 {208.0947n} {vdd} {218.9780n} {vdd}
+ {219.1280n} 0 {228.7780n} 0 {228.9280n} {vdd} {239.8113n} {vdd} {239.9613n} 0 {249.6113n} 0
+ {249.7613n} {vdd} {260.6446n} {vdd} {260.7946n} 0 {270.4446n+ext} 0 {270.5946n+ext} {vdd} {281.4779n+ext} {vdd}
+ {281.6279n+ext} 0 {291.2779n+ext} 0 {291.4279n+ext} {vdd}
+ )
RP2DB p2db_s p2db 50
VDP dp_s 0 PWL(
+ 0 0 {31.4783n} 0 {31.6283n} {vdd} {41.2783n} {vdd} {41.4283n} 0 {52.3116n} 0
+ {52.4616n} {vdd} {62.1116n} {vdd} {62.2616n} 0 {114.8115n} 0 {114.9615n} {vdd} {124.6115n} {vdd}
+ {124.7615n} 0 {135.6448n} 0 {135.7948n} {vdd} {145.4448n} {vdd} {145.5948n} 0 {198.1447n} 0
+ {198.2947n} {vdd} {207.9447n} {vdd} {208.0947n} 0 {218.9780n} 0 {219.1280n} {vdd} {228.7780n} {vdd}
+ {228.9280n} 0
+ )
RDP dp_s dp 50
VDPB dpb_s 0 PWL(
+ 0 {vdd} {31.4783n} {vdd} {31.6283n} 0 {41.2783n} 0 {41.4283n} {vdd} {52.3116n} {vdd}
+ {52.4616n} 0 {62.1116n} 0 {62.2616n} {vdd} {114.8115n} {vdd} {114.9615n} 0 {124.6115n} 0
+ {124.7615n} {vdd} {135.6448n} {vdd} {135.7948n} 0 {145.4448n} 0 {145.5948n} {vdd} {198.1447n} {vdd}
+ {198.2947n} 0 {207.9447n} 0 {208.0947n} {vdd} {218.9780n} {vdd} {219.1280n} 0 {228.7780n} 0
+ {228.9280n} {vdd}
+ )
RDPB dpb_s dpb 50
VDN dn_s 0 PWL(
+ 0 0 {10.6450n} 0 {10.7950n} {vdd} {20.4450n} {vdd} {20.5950n} 0 {73.1449n} 0
+ {73.2949n} {vdd} {82.9449n} {vdd} {83.0949n} 0 {93.9782n} 0 {94.1282n} {vdd} {103.7782n} {vdd}
+ {103.9282n} 0 {156.4781n} 0 {156.6281n} {vdd} {166.2781n} {vdd} {166.4281n} 0 {177.3114n} 0
+ {177.4614n} {vdd} {187.1114n} {vdd} {187.2614n} 0 {239.8113n} 0 {239.9613n} {vdd} {249.6113n} {vdd}
+ {249.7613n} 0 {260.6446n} 0 {260.7946n} {vdd} {270.4446n+ext} {vdd} {270.5946n+ext} 0 {281.4779n+ext} 0
+ {281.6279n+ext} {vdd} {291.2779n+ext} {vdd} {291.4279n+ext} 0
+ )
RDN dn_s dn 50
VDNB dnb_s 0 PWL(
+ 0 {vdd} {10.6450n} {vdd} {10.7950n} 0 {20.4450n} 0 {20.5950n} {vdd} {73.1449n} {vdd}
+ {73.2949n} 0 {82.9449n} 0 {83.0949n} {vdd} {93.9782n} {vdd} {94.1282n} 0 {103.7782n} 0
+ {103.9282n} {vdd} {156.4781n} {vdd} {156.6281n} 0 {166.2781n} 0 {166.4281n} {vdd} {177.3114n} {vdd}
+ {177.4614n} 0 {187.1114n} 0 {187.2614n} {vdd} {239.8113n} {vdd} {239.9613n} 0 {249.6113n} 0
+ {249.7613n} {vdd} {260.6446n} {vdd} {260.7946n} 0 {270.4446n+ext} 0 {270.5946n+ext} {vdd} {281.4779n+ext} {vdd}
+ {281.6279n+ext} 0 {291.2779n+ext} 0 {291.4279n+ext} {vdd}
+ )
RDNB dnb_s dnb 50
VINP inp_s 0 PWL(
+ 0 1.5 {244.9246n} 1.5 {245.0746n} 2 {265.7579n+ext} 2 {265.9079n+ext} 1.5
+ )
RINP inp_s inp 50
VINN inn_s 0 PWL(
+ 0 1.5 {244.9246n} 1.5 {245.0746n} 1 {265.7579n+ext} 1 {265.9079n+ext} 1.5
+ )
RINN inn_s inn 50

* the two integrators
XI1 inp inn vrefp vrefn dp dn dpb dnb o1p o1n vcm vcmi ib1 p1 p1b p1d p1db p2 p2b p2d p2db vdd_i1 0 integrator1
XI2 o1p o1n vrefp vrefn dp dn dpb dnb o2p o2n vcm vcmi ib2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
* wire from integrator1 to integrator2, estimated
CW1P o1p 0 10f
CW1N o1n 0 10f
* comparator input, estimated until the comparator lands
CK2P o2p 0 30f
CK2N o2n 0 30f

* summing nodes and CMC have no DC path; start them near rest
.ic v(xi1.sump)=1.1 v(xi1.sumn)=1.1 v(xi2.sump)=1.1 v(xi2.sumn)=1.1
.ic v(xi1.cmc)=0.95 v(xi2.cmc)=0.85

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) i(vsn1)
let tol = 1e-3

* stretched run for the settled values
alterparam ext=40n
reset
tran 20p 391.4n
let v1 = v(o1p) - v(o1n)
meas tran vb_end2 find v1 at=310.1n
meas tran vb_pre find v1 at=331.57n
meas tran vb_end1 find v1 at=381.2n
set vb_end2 = "$&vb_end2"
set vb_pre = "$&vb_pre"
set vb_end1 = "$&vb_end1"

* real clock
alterparam ext=0
reset
tran 20p 301.3n
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
meas tran va_start2 find v1 at=260.3n
meas tran va_late2 find v1 at=266.1n
meas tran va_end2 find v1 at=270.1n
meas tran va_pre find v1 at=291.57n
meas tran va_end1 find v1 at=301.2n
meas tran v2_end find v2 at=291.57n
let vf2 = $vb_end2
let vf1 = $vb_end1 + va_pre - $vb_pre
let err2 = abs(v1 - vf2)
let err1 = abs(v1 - vf1)
meas tran iota1 avg i(vsn1) from=250.0n to=291.67n

* a phase that ends outside the band is reported as the whole window, 9.68 ns
let t_settle_p2_ns = 9.68
let t_settle_p1_ns = 9.53
if abs(va_end2 - vf2) < tol
  meas tran ts2 when err2=tol cross=last from=260.42n to=270.1n
  let t_settle_p2_ns = (ts2 - 260.42n) * 1e9
end
if abs(va_end1 - vf1) < tol
  meas tran ts1 when err1=tol cross=last from=291.67n to=301.2n
  let t_settle_p1_ns = (ts1 - 291.67n) * 1e9
end
let t_settle_ns = t_settle_p2_ns
if t_settle_p1_ns > t_settle_ns
  let t_settle_ns = t_settle_p1_ns
end
let residual_p2_mv = (va_end2 - vf2) * 1e3
let residual_p1_mv = (va_end1 - vf1) * 1e3
let step_p2_v = vf2 - va_start2
let i_ota1_ua = iota1 * 1e6
echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_p2_ns = $&t_settle_p2_ns"
echo "t_settle_p1_ns = $&t_settle_p1_ns"
echo "residual_p2_mv = $&residual_p2_mv"
echo "residual_p1_mv = $&residual_p1_mv"
let late_p2_mv = (va_late2 - vf2) * 1e3
echo "late_p2_mv = $&late_p2_mv"
echo "step_p2_v = $&step_p2_v"
echo "v1_kick_v = $&vf1"
echo "v2_end_v = $&v2_end"
echo "i_ota1_ua = $&i_ota1_ua"
.endc
.end
