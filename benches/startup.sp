bias: start-up after a supply ramp of {tramp}, against the live operating point

* The reference run starts at full supply (up = 1) with vn forced live, then the start-up run
* ramps from zero (up = 0). tramp is set by the sign-off row.
.param up=0 vnic=0

* supply through a small source resistance
Vsup sup 0 PWL(0 {up*vdd} {tramp} {vdd})
Rsup sup vdd 1
Vss vss 0 0
Vtr tr 0 {tramp}

* code 1000: TRIM3 tied high, the rest low
Rt0 trim0 0 1k
Rt1 trim1 0 1k
Rt2 trim2 0 1k
Rt3 sup trim3 1k

* CASC low: the second stage's two outputs are cut, and tied to the supply here
xdut trim0 trim1 trim2 trim3 vss itest iota1 iota2 vdd icmp vdd vcmi vdd vss bias

* ITEST pin held at 1.0 V
Vtest itest 0 1.0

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

.ic v(xdut.vn)={vnic}
.tran 20n {tramp+40u} 0 50n

.control
set num_threads=1
save i(Vtest) i(Va1) i(Va2) i(Vac) tr

* reference: full supply from the start, core forced live, then released
alterparam up = 1
alterparam vnic = 0.9
reset
tran 20n 30u 0 50n
meas tran f_test avg i(Vtest) from=25u to=30u
meas tran f_a1 avg i(Va1) from=25u to=30u
meas tran f_a2 avg i(Va2) from=25u to=30u
meas tran f_ac avg i(Vac) from=25u to=30u
set ft = $&f_test
set fa1 = $&f_a1
set fa2 = $&f_a2
set fac = $&f_ac

* ramp from zero
alterparam up = 0
alterparam vnic = 0
reset
run
let ramp = tr[0]
let e_test = abs(i(Vtest)/$ft - 1)
let e_a1 = abs(i(Va1)/$fa1 - 1)
let e_a2 = abs(i(Va2)/$fa2 - 1)
let e_ac = abs(i(Vac)/$fac - 1)
let e_all = e_test
let e_all = e_all + (e_a1 - e_all)*(e_a1 gt e_all)
let e_all = e_all + (e_a2 - e_all)*(e_a2 gt e_all)
let e_all = e_all + (e_ac - e_all)*(e_ac gt e_all)
let t_last = vecmax(time*(e_all gt 0.01))
let settle = (t_last - ramp)*1e6
let settle = abs(settle*(settle gt 0))
let n = length(time) - 1
let e_end = e_all[n]
let f_test_ua = $ft*1e6
let itest_end_ua = i(Vtest)[n]*1e6
* a dead core, or one that ends away from the live point, must not pass
if e_end > 0.01
  let settle = 1000
end
if f_test_ua < 5
  let settle = 1000
end
echo "itest_final_ua = $&f_test_ua"
echo "itest_end_ua = $&itest_end_ua"
echo "end_error = $&e_end"
echo "settle_us = $&settle"
.endc
.end
