comparator 2 held by CASC low, +-5 mV forced at the StrongARM inputs in both orders, 64 cycles
.param tper = 20.833n
.param thalf = 10.4167n
.param tedge = 0.15n
.param tstart = 0.5u
.param cycles = 64
* the StrongARM inputs' level when the preamplifier runs, 0.36 V under the supply
.param vlatch = {vdd - 0.36}
.param vforce = 5m
.csparam tstart={tstart}
.csparam tper={tper}
.csparam cycles={cycles}
.csparam vdd={vdd}

vsup vdd 0 pwl(0 0 100n {vdd})
* CASC low, ramped with the supply as the chip's pin would stay
vcasc casc 0 0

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
XBIAS t0 t1 t2 t3 casc itest iota1 iota2 vdd icmp icmp2 vcmi vdd 0 bias
XDA1 iota1 iota1 0 0 sg13_hv_nmos w=3.33u l=1.5u
XDA2 iota2 iota2 0 0 sg13_hv_nmos w=3.33u l=1.5u
XDC1 icmp icmp 0 0 sg13_hv_nmos w=7u l=1u
* ICMP2 reaches the three copies through one meter
vmeter icmp2 icmp2_load 0

* clocks, about 200 ohm: LATCH as P2B, P2 its inverse, CLK rising with LATCH as in the IP
vlat latsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {thalf - tedge} {tper})
vp2 p2src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {thalf - tedge} {tper})
rlat latsrc latch 200
rp2 p2src p2 200
vclk clk 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {thalf - tedge} {tper})

* inputs: INP and INN at VCM, which the unbiased preamplifier ignores
vin inp 0 1.5

* The StrongARM inputs are forced through the preamplifier's 36 kohm, so they carry +-5 mV whatever the
* unbiased preamplifier does. The sign alternates each cycle while LATCH is low; copy A starts positive and
* copy B negative. Copy C has RUN high: its output must follow the forced sign, which shows that the hold,
* not the latch, keeps A and B low.
vfp forcep 0 pulse({vlatch + vforce / 2} {vlatch - vforce / 2} {tstart + thalf + 1n} {tedge} {tedge} {tper - tedge} {2 * tper})
vfn forcen 0 pulse({vlatch - vforce / 2} {vlatch + vforce / 2} {tstart + thalf + 1n} {tedge} {tedge} {tper - tedge} {2 * tper})
rap forcep xa.pp 36k
ran forcen xa.pn 36k
rbp forcen xb.pp 36k
rbn forcep xb.pn 36k
rcp forcep xc.pp 36k
rcn forcen xc.pn 36k

XA inp inp latch ya yba icmp2_load casc vdd 0 comparator
XDACA ya yba p2 dpa dpba dna dnba vdd 0 daclogic
XOUTA ya clk douta vdd 0 outreg
XB inp inp latch yb ybb icmp2_load casc vdd 0 comparator
XDACB yb ybb p2 dpb dpbb dnb dnbb vdd 0 daclogic
XOUTB yb clk doutb vdd 0 outreg
XC inp inp latch yc ybc icmp2_load vdd vdd 0 comparator
XDACC yc ybc p2 dpc dpbc dnc dnbc vdd 0 daclogic
XOUTC yc clk doutc vdd 0 outreg
cwa douta 0 100f
cwb doutb 0 100f
cwc doutc 0 100f

* The figures are counts of held bits, so trapezoidal steps at reltol 1e-3 serve; reference=1 keeps the
* configuration's gear at reltol 1e-4 and a 20 ps step limit.
.param reference=0
.param tmax={reference > 0 ? 20p : 200p}
.if (reference == 0)
.option method=trap reltol=1e-3
.endif
.tran 10p {tstart + (cycles + 1) * tper} 0 {tmax}

.control
set num_threads=1
save latch clk douta doutb doutc ya yb yc dpa dna dpb dnb vmeter#branch xa.pp xa.pn
run

* one sample a cycle, 1 ns after CLK's rising edge
let highs_a = 0
let highs_b = 0
let highs_c = 0
let dac_a = 0
let dac_b = 0
let n = 1
while n <= cycles
  let at = tstart + n * tper + 1n
  meas tran sample_a find v(douta) at=$&at
  meas tran sample_b find v(doutb) at=$&at
  meas tran sample_c find v(doutc) at=$&at
  if sample_a > vdd / 2
    let highs_a = highs_a + 1
  end
  if sample_b > vdd / 2
    let highs_b = highs_b + 1
  end
  if sample_c > vdd / 2
    let highs_c = highs_c + 1
  end
  let n = n + 1
end
let window_start = tstart + tper
let window_end = tstart + (cycles + 1) * tper
meas tran dp_a_max max v(dpa) from=$&window_start to=$&window_end
meas tran dn_a_max max v(dna) from=$&window_start to=$&window_end
meas tran dp_b_max max v(dpb) from=$&window_start to=$&window_end
meas tran dn_b_max max v(dnb) from=$&window_start to=$&window_end
let test_end = tstart + 2 * tper
let final_start = tstart + (cycles - 1) * tper
meas tran icmp2_test avg i(vmeter) from=$&window_start to=$&test_end
meas tran icmp2_final avg i(vmeter) from=$&final_start to=$&window_end
meas tran latch_cm_test find v(xa.pp) at=$&window_start
meas tran latch_cm_final find v(xa.pp) at=$&window_end
let dac_max = max(max(dp_a_max, dn_a_max), max(dp_b_max, dn_b_max))
let icmp2_test_ua = icmp2_test * 1e6
let icmp2_final_ua = icmp2_final * 1e6
let held = max(highs_a, highs_b)
echo "held_high_cycles = $&held"
echo "held_a_high_cycles = $&highs_a"
echo "held_b_high_cycles = $&highs_b"
echo "free_c_high_cycles = $&highs_c"
echo "held_dac_max_v = $&dac_max"
echo "icmp2_test_ua = $&icmp2_test_ua"
echo "icmp2_final_ua = $&icmp2_final_ua"
echo "latch_input_test_v = $&latch_cm_test"
echo "latch_input_final_v = $&latch_cm_final"
.endc
.end
