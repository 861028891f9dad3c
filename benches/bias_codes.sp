bias: ITEST and output ratios against the trim code

.param b0=0 b1=0 b2=0 b3=1 vtest=1.0

* supply, ramped
Vsup sup 0 PWL(0 0 1u {vdd})
Rsup sup vdd 1
Vss vss 0 0

* trim pins through 1 kohm
Vt0 dt0 0 {b0*vdd}
Vt1 dt1 0 {b1*vdd}
Vt2 dt2 0 {b2*vdd}
Vt3 dt3 0 {b3*vdd}
Rt0 dt0 trim0 1k
Rt1 dt1 trim1 1k
Rt2 dt2 trim2 1k
Rt3 dt3 trim3 1k

* CASC low: the second stage's two outputs are cut, and tied to the supply here
xdut trim0 trim1 trim2 trim3 vss itest iota1 iota2 vdd icmp vdd vcmi vdd vss bias

* ITEST pin held at 1.0 V, then at the ends of its range
Vtest itest 0 {vtest}

* OTA and comparator IBIAS inputs: nMOS diodes behind ammeters
Va1 iota1 la1 0
XLA1 la1 la1 vss vss sg13_hv_nmos w=4u l=1u
Va2 iota2 la2 0
XLA2 la2 la2 vss vss sg13_hv_nmos w=1.5u l=1u
Vac icmp lac 0
XLAC lac lac vss vss sg13_hv_nmos w=4u l=1u

* wire loads on the distribution nets (estimates)
Cw1 iota1 0 30f
Cw2 iota2 0 30f
Cw3 icmp 0 30f
Cw4 itest 0 30f
Cw5 vcmi 0 50f

.control
set num_threads=1
save i(Vtest) i(Va1) i(Va2) i(Vac) i(Vsup) vcmi la1
* codes 0, 7, 8 and 15
let codes = vector(4)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let k = 0
while k < 4
  let c = codes[k]
  let c0 = c - 2*floor(c/2)
  let c1 = floor(c/2) - 2*floor(c/4)
  let c2 = floor(c/4) - 2*floor(c/8)
  let c3 = floor(c/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  tran 20n 30u
  meas tran itest_a avg i(Vtest) from=25u to=30u
  meas tran iota1_a avg i(Va1) from=25u to=30u
  meas tran iota2_a avg i(Va2) from=25u to=30u
  meas tran icmp_a avg i(Vac) from=25u to=30u
  meas tran vcmi_v avg v(vcmi) from=25u to=30u
  meas tran vota1_v avg v(la1) from=25u to=30u
  meas tran isup_a avg i(Vsup) from=25u to=30u
  let idd_ua = -isup_a*1e6
  let itest_ua = itest_a*1e6
  let r1 = iota1_a/itest_a
  let r2 = 3*iota2_a/itest_a
  let rc = icmp_a/itest_a
  echo "itest_ua_code$&c = $&itest_ua"
  echo "iota1_ratio_code$&c = $&r1"
  echo "iota2_ratio3_code$&c = $&r2"
  echo "icmp_ratio_code$&c = $&rc"
  echo "vcmi_v_code$&c = $&vcmi_v"
  echo "vota1_v_code$&c = $&vota1_v"
  echo "idd_ua_code$&c = $&idd_ua"
  destroy all
  let k = k + 1
end

* ITEST against its pin voltage, code 1000
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
foreach vt 0.5 2.0
  alterparam vtest = $vt
  reset
  tran 20n 30u
  meas tran itest_v avg i(Vtest) from=25u to=30u
  meas tran iota1_v avg i(Va1) from=25u to=30u
  let rv = itest_v/iota1_v
  echo "itest_over_iota1_at_$vt = $&rv"
  destroy all
end
.endc
.end
