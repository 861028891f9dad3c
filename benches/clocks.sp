clock generator and DAC logic timing on the whole modulator in both modes
.include circuits/ocadelta.spice

* Cascade mode is measured over cycles 10 to 19. CASC falls 3 ns after the falling CLK edge of cycle 20,
* and second-order mode is measured over cycles 21 to 30. From cycle 8 on, every edge figure read within 1 ps
* of its value over cycles 16 to 25 at ss_hot and ff_cold, and stage 2's did so from the first cycle after
* CASC fell. reference=1 starts at cycle 38, where the loop has settled, and waits ten more cycles after
* CASC falls.
.param tper=20.8333n tclk=0.2u cycles=10
.param reference=0
.param first_high={reference > 0 ? 38 : 10}
.param wind={reference > 0 ? 10 : 0}
.param tcasc={tclk + (first_high + cycles + 0.5) * tper + 3n}
.param first_low={first_high + cycles + 1 + wind}
.param tstop={tclk + (first_low + cycles + 0.5) * tper + 3n}
.csparam reference={reference}
.csparam tper={tper}
.csparam tclk={tclk}
.csparam cycles={cycles}
.csparam first_high={first_high}
.csparam first_low={first_low}
.csparam tcasc={tcasc}
.csparam tstop={tstop}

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

* CASC rises with the supply and falls in 2 ns
VCASC cascs 0 pwl(0 0 0.1u {vdd} {tcasc} {vdd} {tcasc + 2n} 0)
RCASC cascs casc 1k

XDUT inp inn vrefp vrefn vcm clk casc t0 t1 t2 t3 itest dout dout2 vdd 0 ocadelta
CDOUT dout 0 100f
CDOUT2 dout2 0 100f

* The edges need trapezoidal integration with trtol=1: at the default of 7 the window read 25 ps short at
* tt. Against gear at reltol 1e-4 with a 0.1 ns step limit (reference=1), every edge figure of both stages
* and modes agreed within 1.3 ps at ss_hot and ff_cold, in a quarter of the CPU time. The decision margins
* depend on the loop's state at each decision and moved by up to 33 ps (stage 2 in cascade mode, ss_hot).
* With trtol=1 the start from rest stopped on 'timestep too small' at ff_cold and ss_cold while the
* references stood at their levels at t = 0, so every source ramps.
.option klu

.control
set num_threads=1
save vdd xdut.p1 xdut.p1b xdut.p1d xdut.p1db xdut.p2 xdut.p2b xdut.p2d xdut.p2db
+ xdut.dp xdut.dpb xdut.dn xdut.dnb xdut.y
+ xdut.p1s xdut.p1bs xdut.p1ds xdut.p1dbs xdut.p2s xdut.p2bs xdut.p2ds xdut.p2dbs
+ xdut.dp2 xdut.dpb2 xdut.dn2 xdut.dnb2 xdut.dpy xdut.dpby xdut.dny xdut.dnby xdut.y2
+ xdut.vcmi xdut.iota1 xdut.iota3 xdut.v1p xdut.v1n xdut.v2p xdut.v2n xdut.v3p xdut.v3n
* The run starts from rest with uic. At ss_cold the operating point at zero supply with the references
* already up stopped on 'timestep too small'.
if reference > 0
  option method=gear reltol=1e-4 trtol=7
  tran 0.1n $&tstop uic
else
  option method=trap reltol=2e-3 trtol=1
  tran 0.5n $&tstop uic
end

define max2(a, b) (a gt b) * a + (a le b) * b
define min2(a, b) (a lt b) * a + (a ge b) * b

let vdd_v = v(vdd)[length(time) - 1]
let half = vdd_v / 2
set h = "$&half"
let low = 0.1 * vdd_v
set vlo = "$&low"
let high = 0.9 * vdd_v
set vhi = "$&high"
let v1_sum = v(xdut.v1p) + v(xdut.v1n)
let v2_sum = v(xdut.v2p) + v(xdut.v2n)
let v3_sum = v(xdut.v3p) + v(xdut.v3n)

* worst over both stages and both modes
let window_all = 1
let nonoverlap_all = 1
let nonoverlap_top_all = 0
let early_late_all = 1
let early_late_top_all = 0
let idle_all = 0
let decision_margin_all = 1
let edge_all = 0

foreach mode 1 0
  if $mode > 0
    set casc = high
    let first = first_high
    let span_end = tcasc
  else
    set casc = low
    let first = first_low
    let span_end = tstop
  end

  * operating point at the test and over the mode's last cycle before CASC falls or the run ends
  * At cycle 10, VCMI is within 2.2 % of its final value and IOTA1 within 3 %, which moves no edge figure
  * by more than a picosecond, because the clock generator and the DAC logic run from VDD alone. After CASC
  * falls, IOTA3 and v3's common mode drift for microseconds while stage 2's edges stay put.
  let t = tclk + first * tper
  set tm = "$&t"
  let t = tclk + (first + cycles) * tper
  set tn = "$&t"
  let t = span_end - 1e-9
  set tz = "$&t"
  let t = span_end - tper - 1e-9
  set ty = "$&t"
  meas tran vdd_test find v(vdd) at=$tm
  meas tran vcmi_test find v(xdut.vcmi) at=$tm
  meas tran vcmi_end find v(xdut.vcmi) at=$tz
  meas tran iota1_test find v(xdut.iota1) at=$tm
  meas tran iota1_end find v(xdut.iota1) at=$tz
  meas tran iota3_test find v(xdut.iota3) at=$tm
  meas tran iota3_end find v(xdut.iota3) at=$tz
  meas tran v1_test avg v1_sum from=$tm to=$tn
  meas tran v1_end avg v1_sum from=$ty to=$tz
  meas tran v2_test avg v2_sum from=$tm to=$tn
  meas tran v2_end avg v2_sum from=$ty to=$tz
  meas tran v3_test avg v3_sum from=$tm to=$tn
  meas tran v3_end avg v3_sum from=$ty to=$tz
  let vcm1_test = v1_test / 2
  let vcm1_end = v1_end / 2
  let vcm2_test = v2_test / 2
  let vcm2_end = v2_end / 2
  let vcm3_test = v3_test / 2
  let vcm3_end = v3_end / 2
  echo "vdd_casc_{$casc}_v = $&vdd_test"
  echo "vcmi_casc_{$casc}_v = $&vcmi_test"
  echo "vcmi_casc_{$casc}_end_v = $&vcmi_end"
  echo "viota1_casc_{$casc}_v = $&iota1_test"
  echo "viota1_casc_{$casc}_end_v = $&iota1_end"
  echo "viota3_casc_{$casc}_v = $&iota3_test"
  echo "viota3_casc_{$casc}_end_v = $&iota3_end"
  echo "vcm1_casc_{$casc}_v = $&vcm1_test"
  echo "vcm1_casc_{$casc}_end_v = $&vcm1_end"
  echo "vcm2_casc_{$casc}_v = $&vcm2_test"
  echo "vcm2_casc_{$casc}_end_v = $&vcm2_end"
  echo "vcm3_casc_{$casc}_v = $&vcm3_test"
  echo "vcm3_casc_{$casc}_end_v = $&vcm3_end"

  foreach stage 1 2
    * each stage's phase lines, and its DAC logic blocks with the decision that each takes
    if $stage = 1
      set e1 = xdut.p1 e1b = xdut.p1b l1 = xdut.p1d l1b = xdut.p1db
      set e2 = xdut.p2 e2b = xdut.p2b l2 = xdut.p2d l2b = xdut.p2db
      set dacs = ( 1 )
    else
      set e1 = xdut.p1s e1b = xdut.p1bs l1 = xdut.p1ds l1b = xdut.p1dbs
      set e2 = xdut.p2s e2b = xdut.p2bs l2 = xdut.p2ds l2b = xdut.p2dbs
      set dacs = ( 2 3 )
    end
    set tag = "stage{$stage}_casc_{$casc}"

    * Every edge is taken at mid-supply. A switch counts as on from the first of its two gates crossing for
    * the non-overlap, and from the second for the windows, so a skew between P1 and P1B, say, costs both.
    let nonoverlap12 = 1
    let nonoverlap21 = 1
    let nonoverlap_top = 0
    let cross12 = 1
    let cross21 = 1
    let early_late1 = 1
    let early_late2 = 1
    let early_late_dac = 1
    let early_late_top = 0
    let window1 = 1
    let window2 = 1
    let idle = 0
    let decision_margin = 1
    let k = first
    while k < first + cycles
      * phase 1 to phase 2, at the falling CLK edge
      let ta = tclk + k * tper + tper / 2 - 1e-9
      set td = "$&ta"
      let tb = ta + tper / 2
      set te = "$&tb"
      let tc = ta + tper
      set tf = "$&tc"
      meas tran e1_off when v($e1)=$h fall=1 td=$td
      meas tran e1b_off when v($e1b)=$h rise=1 td=$td
      meas tran l1_off when v($l1)=$h fall=1 td=$td
      meas tran l1b_off when v($l1b)=$h rise=1 td=$td
      meas tran e2_on when v($e2)=$h rise=1 td=$td
      meas tran e2b_on when v($e2b)=$h fall=1 td=$td
      meas tran l2_on when v($l2)=$h rise=1 td=$td
      meas tran l2b_on when v($l2b)=$h fall=1 td=$td

      * phase 2 to phase 1, at the rising CLK edge
      meas tran e2_off when v($e2)=$h fall=1 td=$te
      meas tran e2b_off when v($e2b)=$h rise=1 td=$te
      meas tran l2_off when v($l2)=$h fall=1 td=$te
      meas tran l2b_off when v($l2b)=$h rise=1 td=$te
      meas tran e1_on when v($e1)=$h rise=1 td=$te
      meas tran e1b_on when v($e1b)=$h fall=1 td=$te
      meas tran l1_on when v($l1)=$h rise=1 td=$te
      meas tran l1b_on when v($l1b)=$h fall=1 td=$te
      let p2_end = min2(e2_off, e2b_off)
      let p2_last = max2(e2_off, e2b_off)

      * The DAC switches stay on past phase 2. Stage 2's own DAC logic is blocked with CASC low, so a block
      * whose lines stay low has no edges, and both its switches must stay off for the whole cycle. Otherwise
      * the idle switch must stay off and the active one from 0.5 ns after it opens, and the decision must
      * change its comparator's output only after the active switch has opened.
      let dac_first_on = 1
      let dac_start = 0
      let dac_last_off = 0
      foreach dac $dacs
        if $dac = 1
          set dp = xdut.dp dpb = xdut.dpb dn = xdut.dn dnb = xdut.dnb y = xdut.y
        end
        if $dac = 2
          set dp = xdut.dp2 dpb = xdut.dpb2 dn = xdut.dn2 dnb = xdut.dnb2 y = xdut.y2
        end
        if $dac = 3
          set dp = xdut.dpy dpb = xdut.dpby dn = xdut.dny dnb = xdut.dnby y = xdut.y
        end
        meas tran dp_max max v($dp) from=$td to=$te
        meas tran dn_max max v($dn) from=$td to=$te
        if dp_max > half
          set da = $dp dab = $dpb di = $dn dib = $dnb
        else
          set da = $dn dab = $dnb di = $dp dib = $dpb
        end
        meas tran idle_gate max v($di) from=$td to=$tf
        meas tran idle_gateb min v($dib) from=$td to=$tf
        let idle = max2(idle, max2(idle_gate, vdd_v - idle_gateb))
        if max2(dp_max, dn_max) < half
          meas tran idle_gate max v($da) from=$td to=$tf
          meas tran idle_gateb min v($dab) from=$td to=$tf
          let idle = max2(idle, max2(idle_gate, vdd_v - idle_gateb))
        else
          meas tran dac_on when v($da)=$h rise=1 td=$td
          meas tran dacb_on when v($dab)=$h fall=1 td=$td
          meas tran dac_off when v($da)=$h fall=1 td=$te
          meas tran dacb_off when v($dab)=$h rise=1 td=$te
          let dac_first_on = min2(dac_first_on, min2(dac_on, dacb_on))
          let dac_start = max2(dac_start, max2(dac_on, dacb_on))
          let dac_last_off = max2(dac_last_off, max2(dac_off, dacb_off))
          let early_late_dac = min2(early_late_dac, min2(dac_off, dacb_off) - p2_last)
          let early_late_top = max2(early_late_top, min2(dac_off, dacb_off) - p2_last)
          let t = max2(dac_off, dacb_off) + 0.5e-9
          set tg = "$&t"
          meas tran open_gate max v($da) from=$tg to=$tf
          meas tran open_gateb min v($dab) from=$tg to=$tf
          let idle = max2(idle, max2(open_gate, vdd_v - open_gateb))
          let t = tb + tper / 2
          set tg = "$&t"
          meas tran y_high max v($y) from=$te to=$tg
          meas tran y_low min v($y) from=$te to=$tg
          if y_high - y_low > half
            meas tran y_change when v($y)=$h cross=1 td=$te
            let decision_margin = min2(decision_margin, y_change - max2(dac_off, dacb_off))
          end
        end
      end

      let off_last = max2(max2(e1_off, e1b_off), max2(l1_off, l1b_off))
      let on_first = min2(min2(min2(e2_on, e2b_on), min2(l2_on, l2b_on)), dac_first_on)
      let nonoverlap12 = min2(nonoverlap12, on_first - off_last)
      let nonoverlap_top = max2(nonoverlap_top, on_first - off_last)
      let early_late1 = min2(early_late1, min2(l1_off, l1b_off) - max2(e1_off, e1b_off))
      let early_late_top = max2(early_late_top, min2(l1_off, l1b_off) - max2(e1_off, e1b_off))
      let window2 = min2(window2, p2_end - max2(dac_start, max2(l2_on, l2b_on)))

      let off_last = max2(max2(max2(e2_off, e2b_off), max2(l2_off, l2b_off)), dac_last_off)
      let on_first = min2(min2(e1_on, e1b_on), min2(l1_on, l1b_on))
      let nonoverlap21 = min2(nonoverlap21, on_first - off_last)
      let nonoverlap_top = max2(nonoverlap_top, on_first - off_last)
      let early_late2 = min2(early_late2, min2(l2_off, l2b_off) - p2_last)
      let early_late_top = max2(early_late_top, min2(l2_off, l2b_off) - p2_last)

      * Cs3 samples v2 in phase 1 while integrator2 holds it, so stage 2's early phase-1 switches must open
      * before any of stage 1's phase-2 switches close, and its phase-1 switches close only after P2 and P2B
      * have opened.
      if $stage = 2
        meas tran s1_p2_on when v(xdut.p2)=$h rise=1 td=$td
        meas tran s1_p2b_on when v(xdut.p2b)=$h fall=1 td=$td
        meas tran s1_p2d_on when v(xdut.p2d)=$h rise=1 td=$td
        meas tran s1_p2db_on when v(xdut.p2db)=$h fall=1 td=$td
        meas tran s1_p2_off when v(xdut.p2)=$h fall=1 td=$te
        meas tran s1_p2b_off when v(xdut.p2b)=$h rise=1 td=$te
        let s1_on = min2(min2(s1_p2_on, s1_p2b_on), min2(s1_p2d_on, s1_p2db_on))
        let cross12 = min2(cross12, s1_on - max2(e1_off, e1b_off))
        let cross21 = min2(cross21, on_first - max2(s1_p2_off, s1_p2b_off))
      end

      * phase 1 of the next cycle ends at its falling CLK edge
      meas tran e1_next_off when v($e1)=$h fall=1 td=$tf
      meas tran e1b_next_off when v($e1b)=$h rise=1 td=$tf
      let window1 = min2(window1, min2(e1_next_off, e1b_next_off) - max2(l1_on, l1b_on))
      let k = k + 1
    end

    * 10 to 90 % edges, the phase lines in the last cycle and each DAC line at its first pulse of the mode
    let t = tclk + (first + cycles - 1) * tper
    set tl = "$&t"
    let t = tclk + first * tper
    set tm = "$&t"
    let edge = 0
    foreach node $e1 $e1b $l1 $l1b $e2 $e2b $l2 $l2b
      meas tran rise_time trig v($node) val=$vlo rise=1 td=$tl targ v($node) val=$vhi rise=1 td=$tl
      meas tran fall_time trig v($node) val=$vhi fall=1 td=$tl targ v($node) val=$vlo fall=1 td=$tl
      let edge = max2(edge, max2(rise_time, fall_time))
    end
    foreach dac $dacs
      if $dac = 1
        set dlines = ( xdut.dp xdut.dpb xdut.dn xdut.dnb )
      end
      if $dac = 2
        set dlines = ( xdut.dp2 xdut.dpb2 xdut.dn2 xdut.dnb2 )
      end
      if $dac = 3
        set dlines = ( xdut.dpy xdut.dpby xdut.dny xdut.dnby )
      end
      foreach node $dlines
        meas tran line_high max v($node) from=$tm to=$tn
        meas tran line_low min v($node) from=$tm to=$tn
        if line_high - line_low > half
          meas tran rise_time trig v($node) val=$vlo rise=1 td=$tm targ v($node) val=$vhi rise=1 td=$tm
          meas tran fall_time trig v($node) val=$vhi fall=1 td=$tm targ v($node) val=$vlo fall=1 td=$tm
          let edge = max2(edge, max2(rise_time, fall_time))
        end
      end
    end

    let nonoverlap = min2(nonoverlap12, nonoverlap21)
    if $stage = 2
      let nonoverlap = min2(nonoverlap, min2(cross12, cross21))
    end
    let early_late = min2(min2(early_late1, early_late2), early_late_dac)
    let window = min2(window1, window2)
    let window_all = min2(window_all, window)
    let nonoverlap_all = min2(nonoverlap_all, nonoverlap)
    let nonoverlap_top_all = max2(nonoverlap_top_all, nonoverlap_top)
    let early_late_all = min2(early_late_all, early_late)
    let early_late_top_all = max2(early_late_top_all, early_late_top)
    let idle_all = max2(idle_all, idle)
    let decision_margin_all = min2(decision_margin_all, decision_margin)
    let edge_all = max2(edge_all, edge)

    let window_ns = window * 1e9
    let window_p1_ns = window1 * 1e9
    let window_p2_ns = window2 * 1e9
    let nonoverlap_ns = nonoverlap * 1e9
    let nonoverlap_12_ns = nonoverlap12 * 1e9
    let nonoverlap_21_ns = nonoverlap21 * 1e9
    let nonoverlap_max_ns = nonoverlap_top * 1e9
    let early_late_ns = early_late * 1e9
    let early_late_p1_ns = early_late1 * 1e9
    let early_late_p2_ns = early_late2 * 1e9
    let early_late_dac_ns = early_late_dac * 1e9
    let early_late_max_ns = early_late_top * 1e9
    let decision_margin_ns = decision_margin * 1e9
    let edge_ns = edge * 1e9
    echo "window_{$tag}_ns = $&window_ns"
    echo "window_p1_{$tag}_ns = $&window_p1_ns"
    echo "window_p2_{$tag}_ns = $&window_p2_ns"
    echo "nonoverlap_{$tag}_ns = $&nonoverlap_ns"
    echo "nonoverlap_12_{$tag}_ns = $&nonoverlap_12_ns"
    echo "nonoverlap_21_{$tag}_ns = $&nonoverlap_21_ns"
    if $stage = 2
      let cross_12_ns = cross12 * 1e9
      let cross_21_ns = cross21 * 1e9
      echo "nonoverlap_cross_12_casc_{$casc}_ns = $&cross_12_ns"
      echo "nonoverlap_cross_21_casc_{$casc}_ns = $&cross_21_ns"
    end
    echo "nonoverlap_max_{$tag}_ns = $&nonoverlap_max_ns"
    echo "early_late_{$tag}_ns = $&early_late_ns"
    echo "early_late_p1_{$tag}_ns = $&early_late_p1_ns"
    echo "early_late_p2_{$tag}_ns = $&early_late_p2_ns"
    echo "early_late_dac_{$tag}_ns = $&early_late_dac_ns"
    echo "early_late_max_{$tag}_ns = $&early_late_max_ns"
    echo "dac_idle_{$tag}_v = $&idle"
    echo "decision_margin_{$tag}_ns = $&decision_margin_ns"
    echo "edge_{$tag}_ns = $&edge_ns"
  end
end

let window_ns = window_all * 1e9
let nonoverlap_ns = nonoverlap_all * 1e9
let nonoverlap_max_ns = nonoverlap_top_all * 1e9
let early_late_ns = early_late_all * 1e9
let early_late_max_ns = early_late_top_all * 1e9
let decision_margin_ns = decision_margin_all * 1e9
let edge_ns = edge_all * 1e9
echo "window_ns = $&window_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_late_ns = $&early_late_ns"
echo "early_late_max_ns = $&early_late_max_ns"
echo "dac_idle_v = $&idle_all"
echo "decision_margin_ns = $&decision_margin_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
