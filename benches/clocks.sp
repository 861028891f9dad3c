clock generator and DAC logic timing on the whole modulator
.include circuits/ocadelta.spice

.param tper=20.8333n tclk=0.2u

* supply, references, input and trim pins through their source impedances, all ramped together from zero
VVDD vdds 0 pwl(0 0 0.1u {vdd})
RVDD vdds vdd 0.2
VVREFP vrefps 0 pwl(0 0 0.1u 2.0)
RVREFP vrefps vrefp 20
CVREFP vrefp 0 100p
VVREFN vrefns 0 pwl(0 0 0.1u 1.0)
RVREFN vrefns vrefn 20
CVREFN vrefn 0 100p
VVCM vcms 0 pwl(0 0 0.1u 1.5)
RVCM vcms vcm 20
CVCM vcm 0 100p
VINP inps 0 pwl(0 0 0.1u 1.5)
RINP inps inp 100
VINN inns 0 pwl(0 0 0.1u 1.5)
RINN inns inn 100

* clock, 48 MHz, 0.2 ns edges through 50 ohm
VCLK clks 0 pulse(0 {vdd} {tclk} 0.2n 0.2n {tper/2 - 0.2n} {tper})
RCLK clks clk 50

* trim pins, set by benches/trimmed.py, and the ITEST pin
.param trim0=0 trim1=0 trim2=0 trim3=1
VT0 ts0 0 pwl(0 0 0.1u {trim0*vdd})
RT0 ts0 t0 1k
VT1 ts1 0 pwl(0 0 0.1u {trim1*vdd})
RT1 ts1 t1 1k
VT2 ts2 0 pwl(0 0 0.1u {trim2*vdd})
RT2 ts2 t2 1k
VT3 ts3 0 pwl(0 0 0.1u {trim3*vdd})
RT3 ts3 t3 1k
VITEST itest 0 pwl(0 0 0.1u 1.0)

XDUT inp inn vrefp vrefn vcm clk casc t0 t1 t2 t3 itest dout dout2 vdd 0 ocadelta
CDOUT2 dout2 0 100f
* cascade mode, CASC ramped with the supply
VCASC casc 0 pwl(0 0 0.1u {vdd})
CDOUT dout 0 100f

* The edges need trapezoidal integration with trtol=1: at the default of 7 the window read 25 ps short at
* tt. Against gear at reltol 1e-4 with a 0.1 ns step limit over 1.3 us (reference=1), every figure agreed
* within 1 ps at tt in a third of the time. With trtol=1 the start from rest stopped on 'timestep too small'
* at ff_cold and ss_cold while the references stood at their levels at t = 0, so every source ramps.
.param reference=0
.csparam reference={reference}
.option klu

.control
set num_threads=1
save vdd xdut.p1 xdut.p1b xdut.p1d xdut.p1db xdut.p2 xdut.p2b xdut.p2d xdut.p2db
+ xdut.dp xdut.dpb xdut.dn xdut.dnb xdut.y xdut.yb
+ xdut.vcmi xdut.iota1 xdut.v1p xdut.v1n xdut.v2p xdut.v2n
* The run starts from rest with uic. At ss_cold the operating point at zero supply with the references
* already up stopped on 'timestep too small'.
if reference > 0
  option method=gear reltol=1e-4 trtol=7
  tran 0.1n 1.3u uic
else
  option method=trap reltol=2e-3 trtol=1
  tran 0.5n 0.8u uic
end

define max2(a, b) (a gt b) * a + (a le b) * b
define min2(a, b) (a lt b) * a + (a ge b) * b

* The measured cycles start 0.53 us into the run (0.99 us at reference=1, where the loop has settled).
* VCMI is still 0.6 to 1.2 % under its final value at 0.53 us, and no edge moved by more than 1 ps against
* reference=1 at any corner, because the clock generator and the DAC logic run from VDD alone. VCMI, IOTA1
* and the common modes are printed at the test beside their values over the run's last cycle.
let tper = 20.8333e-9
let tclk = 0.2e-6
let first = 16
if reference > 0
  let first = 38
end
let cycles = 10
let t = tclk + first * tper
set tm = "$&t"
meas tran vdd_v find v(vdd) at=$tm
meas tran vcmi_v find v(xdut.vcmi) at=$tm
meas tran viota1_v find v(xdut.iota1) at=$tm
let half = vdd_v / 2
set h = "$&half"
let low = 0.1 * vdd_v
set vlo = "$&low"
let high = 0.9 * vdd_v
set vhi = "$&high"

* Every edge is taken at mid-supply. A switch counts as on from the first of its two gates crossing for
* the non-overlap, and from the second for the windows, so a skew between P1 and P1B, say, costs both.
* The largest gap and early-to-late delay over the cycles are printed too, for the slow corners.
let nonoverlap12 = 1
let nonoverlap21 = 1
let nonoverlap_top = 0
let early_late_top = 0
let early_late1 = 1
let early_late2 = 1
let early_late_dac = 1
let window_dp = 1
let window_dn = 1
let window1 = 1
let idle = 0
let decision_margin = 1
let count_dp = 0
let count_dn = 0
let dpb_drop = v(vdd) - v(xdut.dpb)
let dnb_drop = v(vdd) - v(xdut.dnb)
let k = first
while k < first + cycles
  * phase 1 to phase 2, at the falling CLK edge
  let ta = tclk + k * tper + tper / 2 - 1e-9
  set td = "$&ta"
  meas tran p1_off when v(xdut.p1)=$h fall=1 td=$td
  meas tran p1b_off when v(xdut.p1b)=$h rise=1 td=$td
  meas tran p1d_off when v(xdut.p1d)=$h fall=1 td=$td
  meas tran p1db_off when v(xdut.p1db)=$h rise=1 td=$td
  meas tran p2_on when v(xdut.p2)=$h rise=1 td=$td
  meas tran p2b_on when v(xdut.p2b)=$h fall=1 td=$td
  meas tran p2d_on when v(xdut.p2d)=$h rise=1 td=$td
  meas tran p2db_on when v(xdut.p2db)=$h fall=1 td=$td
  let tb = ta + tper / 2
  set te = "$&tb"
  meas tran dp_max max v(xdut.dp) from=$td to=$te
  if dp_max > half
    meas tran dac_on when v(xdut.dp)=$h rise=1 td=$td
    meas tran dacb_on when v(xdut.dpb)=$h fall=1 td=$td
    meas tran dac_off when v(xdut.dp)=$h fall=1 td=$te
    meas tran dacb_off when v(xdut.dpb)=$h rise=1 td=$te
    let count_dp = count_dp + 1
  else
    meas tran dac_on when v(xdut.dn)=$h rise=1 td=$td
    meas tran dacb_on when v(xdut.dnb)=$h fall=1 td=$td
    meas tran dac_off when v(xdut.dn)=$h fall=1 td=$te
    meas tran dacb_off when v(xdut.dnb)=$h rise=1 td=$te
    let count_dn = count_dn + 1
  end
  let off_last = max2(max2(p1_off, p1b_off), max2(p1d_off, p1db_off))
  let on_first = min2(min2(min2(p2_on, p2b_on), min2(p2d_on, p2db_on)), min2(dac_on, dacb_on))
  let nonoverlap12 = min2(nonoverlap12, on_first - off_last)
  let nonoverlap_top = max2(nonoverlap_top, on_first - off_last)
  let early_late1 = min2(early_late1, min2(p1d_off, p1db_off) - max2(p1_off, p1b_off))
  let early_late_top = max2(early_late_top, min2(p1d_off, p1db_off) - max2(p1_off, p1b_off))
  let dac_start = max2(dac_on, dacb_on)

  * phase 2 to phase 1, at the rising CLK edge
  meas tran p2_off when v(xdut.p2)=$h fall=1 td=$te
  meas tran p2b_off when v(xdut.p2b)=$h rise=1 td=$te
  meas tran p2d_off when v(xdut.p2d)=$h fall=1 td=$te
  meas tran p2db_off when v(xdut.p2db)=$h rise=1 td=$te
  meas tran p1_on when v(xdut.p1)=$h rise=1 td=$te
  meas tran p1b_on when v(xdut.p1b)=$h fall=1 td=$te
  meas tran p1d_on when v(xdut.p1d)=$h rise=1 td=$te
  meas tran p1db_on when v(xdut.p1db)=$h fall=1 td=$te
  let off_last = max2(max2(max2(p2_off, p2b_off), max2(p2d_off, p2db_off)), max2(dac_off, dacb_off))
  let on_first = min2(min2(p1_on, p1b_on), min2(p1d_on, p1db_on))
  let nonoverlap21 = min2(nonoverlap21, on_first - off_last)
  let nonoverlap_top = max2(nonoverlap_top, on_first - off_last)
  let p2_end = min2(p2_off, p2b_off)
  let p2_last = max2(p2_off, p2b_off)
  let early_late2 = min2(early_late2, min2(p2d_off, p2db_off) - p2_last)
  let early_late_dac = min2(early_late_dac, min2(dac_off, dacb_off) - p2_last)
  let early_late_top = max2(early_late_top, min2(p2d_off, p2db_off) - p2_last)
  let early_late_top = max2(early_late_top, min2(dac_off, dacb_off) - p2_last)
  if dp_max > half
    let window_dp = min2(window_dp, p2_end - dac_start)
  else
    let window_dn = min2(window_dn, p2_end - dac_start)
  end

  * The DAC switches stay on past P2, so the comparator's next decision must come after they open, or it
  * would reach the switches. The idle switch must stay off for the whole cycle and the active one from
  * 0.5 ns after it opens, and the decision must change y only after the active switch has opened.
  let t = ta + tper
  set tf = "$&t"
  let t = max2(dac_off, dacb_off) + 0.5e-9
  set tg = "$&t"
  if dp_max > half
    meas tran idle_gate max v(xdut.dn) from=$td to=$tf
    meas tran idle_gateb max dnb_drop from=$td to=$tf
    meas tran open_gate max v(xdut.dp) from=$tg to=$tf
    meas tran open_gateb max dpb_drop from=$tg to=$tf
  else
    meas tran idle_gate max v(xdut.dp) from=$td to=$tf
    meas tran idle_gateb max dpb_drop from=$td to=$tf
    meas tran open_gate max v(xdut.dn) from=$tg to=$tf
    meas tran open_gateb max dnb_drop from=$tg to=$tf
  end
  let idle = max2(idle, max2(max2(idle_gate, idle_gateb), max2(open_gate, open_gateb)))
  let t = tb + tper / 2
  set tg = "$&t"
  meas tran y_high max v(xdut.y) from=$te to=$tg
  meas tran y_low min v(xdut.y) from=$te to=$tg
  if y_high - y_low > half
    meas tran y_change when v(xdut.y)=$h cross=1 td=$te
    let decision_margin = min2(decision_margin, y_change - max2(dac_off, dacb_off))
  end

  * phase 1 of the next cycle ends at its falling CLK edge
  let t = ta + tper
  set td = "$&t"
  meas tran p1_next_off when v(xdut.p1)=$h fall=1 td=$td
  meas tran p1b_next_off when v(xdut.p1b)=$h rise=1 td=$td
  let p1_end = min2(p1_next_off, p1b_next_off)
  let window1 = min2(window1, p1_end - max2(p1d_on, p1db_on))
  let k = k + 1
end

* 10 to 90 % edges in the last cycle
let t = tclk + (first + cycles - 1) * tper
set td = "$&t"
let edge = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
  meas tran rise_time trig v(xdut.$node) val=$vlo rise=1 td=$td targ v(xdut.$node) val=$vhi rise=1 td=$td
  meas tran fall_time trig v(xdut.$node) val=$vhi fall=1 td=$td targ v(xdut.$node) val=$vlo fall=1 td=$td
  let edge = max2(edge, max2(rise_time, fall_time))
end

* common mode of both integrators over the measured cycles
let t = tclk + first * tper
set tm = "$&t"
let t = tclk + (first + cycles) * tper
set te = "$&t"
let v1_sum = v(xdut.v1p) + v(xdut.v1n)
let v2_sum = v(xdut.v2p) + v(xdut.v2n)
meas tran v1_sum_avg avg v1_sum from=$tm to=$te
meas tran v2_sum_avg avg v2_sum from=$tm to=$te
let tlast = time[length(time) - 1] - 1e-9
let t = tlast - tper
set ta = "$&t"
set tb = "$&tlast"
meas tran v1_sum_end avg v1_sum from=$ta to=$tb
meas tran v2_sum_end avg v2_sum from=$ta to=$tb
meas tran vcmi_final_v find v(xdut.vcmi) at=$tb
meas tran viota1_final_v find v(xdut.iota1) at=$tb

let window_p1_ns = window1 * 1e9
let window_p2_dp_ns = window_dp * 1e9
let window_p2_dn_ns = window_dn * 1e9
let window_p2_ns = min2(window_dp, window_dn) * 1e9
let window_ns = min2(window_p1_ns, window_p2_ns)
let nonoverlap_12_ns = nonoverlap12 * 1e9
let nonoverlap_21_ns = nonoverlap21 * 1e9
let nonoverlap_ns = min2(nonoverlap12, nonoverlap21) * 1e9
let early_late_p1_ns = early_late1 * 1e9
let early_late_p2_ns = early_late2 * 1e9
let early_late_dac_ns = early_late_dac * 1e9
let early_late_ns = min2(min2(early_late1, early_late2), early_late_dac) * 1e9
let nonoverlap_max_ns = nonoverlap_top * 1e9
let early_late_max_ns = early_late_top * 1e9
let edge_ns = edge * 1e9
let vcm1_v = v1_sum_avg / 2
let vcm2_v = v2_sum_avg / 2
let vcm1_final_v = v1_sum_end / 2
let vcm2_final_v = v2_sum_end / 2
echo "window_ns = $&window_ns"
echo "window_p1_ns = $&window_p1_ns"
echo "window_p2_ns = $&window_p2_ns"
echo "window_p2_dp_ns = $&window_p2_dp_ns"
echo "window_p2_dn_ns = $&window_p2_dn_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_late_ns = $&early_late_ns"
echo "early_late_p1_ns = $&early_late_p1_ns"
echo "early_late_p2_ns = $&early_late_p2_ns"
echo "early_late_dac_ns = $&early_late_dac_ns"
echo "early_late_max_ns = $&early_late_max_ns"
echo "dac_idle_v = $&idle"
let decision_margin_ns = decision_margin * 1e9
echo "decision_margin_ns = $&decision_margin_ns"
echo "edge_ns = $&edge_ns"
echo "dp_cycles = $&count_dp"
echo "dn_cycles = $&count_dn"
echo "vdd_v = $&vdd_v"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_final_v = $&vcmi_final_v"
echo "viota1_v = $&viota1_v"
echo "viota1_final_v = $&viota1_final_v"
echo "vcm1_v = $&vcm1_v"
echo "vcm1_final_v = $&vcm1_final_v"
echo "vcm2_v = $&vcm2_v"
echo "vcm2_final_v = $&vcm2_final_v"
.endc
.end
