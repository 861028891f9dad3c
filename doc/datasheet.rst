ocadelta datasheet
==================

ocadelta is a second-order switched-capacitor sigma-delta modulator for the motor-current and vibration
channels of an industrial drive chip, on IHP SG13G2 with sg13_hv devices. It turns a fully differential input
in a 1 MHz band into a 1-bit stream at 48 MS/s (oversampling ratio 24), from one supply of 3.0 to 3.6 V over
-40 to 125 C. Full scale is the bench reference, VREFP - VREFN = 1.0 V, so a full-scale sine is 1.0 V
differential peak. A 4-bit production trim sets the master bias, and a Python procedure finds the code on the
tester. A static pin CASC adds a first-order second stage, which makes the loop the first stage of a 2-1
cascade with a second stream DOUT2. A decimator for the chip's 1.2 V core turns the stream into 16-bit words
at 4 MS/s.

The loop is the Boser-Wooley form with two delaying integrators::

    v1[n+1] = v1[n] + a1 (x[n] - y[n])
    v2[n+1] = v2[n] + a2 v1[n] - b2 y[n]        y[n] = sign(v2[n])

with a1 = a2 = 0.5 and b2 = 0.5625, so b2/(a1 a2) = 2.25. Integrator1 uses one 0.25 pF cap_cmim capacitor a
side both to sample the input and as its DAC, into 0.5 pF. Integrator2 samples v1 on 0.125 pF and has a DAC
capacitor of its own, Cd2 = 0.1406 pF, into 0.25 pF. All three OTAs are one pMOS-input folded-cascode cell
with switched-capacitor common-mode feedback, OTA2 and OTA3 at a third of OTA1's current. The comparators
have a preamplifier, a regenerative latch and an SR latch, and their offset is not trimmed. Integrator1 (OTA,
CMFB, switches and capacitors) is drawn and extracted; every other block is a schematic.

With CASC high, integrator3 takes v2 on Cs3 = 0.125 pF, the first stage's decision on Cy3 = 31 fF and its own
decision on Cd3 = 0.125 pF, into 0.5 pF::

    v3[n+1] = v3[n] + kv v2[n] - ky y1[n] - k3 y2[n]        y2[n] = sign(v3[n])

with kv = 0.25, ky = 0.0625 and k3 = 0.25. Stage 2 is then a first-order loop on u2 = c (v2 kv/ky - y1),
which is -c times the first stage's quantization error, with c = ky/k3 = 1/4. The decimator forms

    Y[n] = y1[n-1] + 4 (y2[n] - 2 y2[n-1] + y2[n-2])

in which the first stage's error cancels and stage 2's is shaped to third order. With CASC low stage 2 has
no bias, comparator 2 holds its SR latch with both outputs low, so DOUT2 stays low and stage 2's DAC stays
open, and Y is DOUT a cycle late. The decimator of this release still takes DOUT alone (What is not met).

============  =====  ===================================================  ===========
Mode          CASC   What runs                                            Output
============  =====  ===================================================  ===========
second order  low    the specified loop; stage 2 unbiased, DOUT2 low      DOUT
cascade       high   the loop and stage 2, on stage 2's own clock lines   DOUT, DOUT2
============  =====  ===================================================  ===========

::

    INP/INN --> integrator1 ---v1--> integrator2 ---v2--+--> comparator ---y1--> outreg --> DOUT
                Cs1 0.25p (DAC too)   Cs2 0.125p,         |    preamp, latch,  |
                Cint1 0.5p            Cd2 0.141p          |    SR latch        +--> daclogic, dacbuffer
                                      Cint2 0.25p         |
                                                          +--> integrator3 ---v3--> comparator 2 ---y2--> outreg --> DOUT2
                                                               Cs3 0.125p, Cy3 31f,  RUN = CASC      |
                                                               Cd3 0.125p, Cint3 0.5p                +--> daclogic
    VREFP/N --> DAC switches of the three integrators
    CLK ------> clockgen --> phases 1 and 2, early and late, for each stage, to every switch and latch
    TRIM[3:0] > bias --> ITEST, OTA and comparator currents, VCMI; CASC switches IOTA3 and ICMP2

Pins
----

=============  ===========  =====================================================================
Pin            Kind         Level or value
=============  ===========  =====================================================================
VDD, VSS       supply       3.0 to 3.6 V
CLK            digital in   48 MHz, VDD CMOS, 50 % duty
INP, INN       analog in    common mode VCM, +-1.0 V differential at full scale
VREFP, VREFN   reference    2.0 V and 1.0 V from the bench
VCM            reference    1.5 V from the bench
TRIM3..TRIM0   digital in   static VDD CMOS, binary-weighted, TRIM3 the most significant
ITEST          analog out   10 uA at target, sourced into a pin held between 0.5 and 2.0 V
CASC           digital in   static VDD CMOS; high runs stage 2 (cascade mode), low holds it unbiased
DOUT           digital out  bitstream, 1 for positive feedback; changes just after CLK falls
DOUT2          digital out  stage 2's bitstream, with DOUT's timing; held low while CASC is low
=============  ===========  =====================================================================

Operating conditions
--------------------

The figures below hold at the four corners of the specification, each with its own trim code found at
27 C and 3.3 V as the tester finds it.

=========  =======  ======  ========  ===============================
Corner     MOS      VDD     Temp      Resistors, capacitors, bipolars
=========  =======  ======  ========  ===============================
tt         typical  3.3 V   27 C      typical
ss_hot     slow     3.0 V   125 C     wcs
ss_cold    slow     3.0 V   -40 C     wcs
ff_cold    fast     3.6 V   -40 C     bcs
=========  =======  ======  ========  ===============================

The input must be driven through at most about 100 ohm a side (the benches use 100 ohm for the whole circuit
and 50 ohm for the block benches), and the references through 20 ohm with 100 pF to ground.

Performance
-----------

Every extracted and model figure below comes from run E, one run of `.ci/run` on a clean clone of commit
f72e83f with an empty HOME, and each is the worst of the four corners, at the corner named. The whole circuit
runs in cascade mode for the rows on DOUT, and the SNDR row is the second-order loop's, with CASC low.
"Extracted" means that the bench held integrator1 and the OTA as Magic's capacitance-only extraction of the
drawn cells; every other block in those benches is its schematic, with the top's estimated wires between
blocks. The rows on blocks that are not drawn (bias, comparator) are schematic figures of the same run. The
schematic column of the OTA and settling rows comes from `signoff sim signoff/ocadelta.toml ota settling
--schematic` on the circuits of commit 0e99e1b, before the cascade, and was not run again on the cascade's
circuits. The model column gives what the model was given or gave at that corner (sndr bench of run E).

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 16 16 18

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Worst at
   * - Bias after trim, worst of ITEST and the three bias outputs
     - at most 5 %
     - 1.90 %
     - not drawn
     -
     - ss_hot, 27 C, 3.6 V
   * - Bias after trim, 20 mismatch samples
     - at most 5 %
     - 2.75 %
     - not drawn
     -
     - tt, sample 16
   * - ITEST before trim, code 1000 (reported)
     - none
     - -9.6 to +20.7 %
     - not drawn
     -
     - 27 C, 3.0 to 3.6 V
   * - ITEST drift from 27 C at the trimmed code (reported)
     - none
     - 24.6 to 25.2 % at 125 C
     - not drawn
     -
     - 3.0 V
   * - Bias start-up after the supply ramp
     - at most 10 us
     - 0.28 us
     - not drawn
     -
     - ss_cold, 1 us ramp
   * - OTA DC gain, three OTAs in both phases
     - at least 55 dB
     - 59.2 dB (two OTAs)
     - 59.2 dB
     - OTA2 and OTA3 59.2 dB, leak 0.116 and 0.061 % a cycle
     - ss_cold
   * - OTA phase margin, three OTAs in both phases
     - at least 60 deg
     - 69.4 deg (two OTAs)
     - 71.2 deg
     -
     - ff_cold, OTA3 in phase 1
   * - CM loop phase margin
     - at least 60 deg
     - 97.9 deg (two OTAs)
     - 94.0 deg
     -
     - ss_cold
   * - Integrator1 settling to 0.1 %
     - at most 9 ns
     - 6.80 ns (Cs2 0.25 pF)
     - 7.40 ns
     - step error 0.07 %
     - ss_hot
   * - Comparator, 1 mV resolved
     - at most 3 ns
     - 1.40 ns
     - not drawn
     - offset 0, memory -0.5 mV
     - ss_hot
   * - Comparator offset, 3 sigma of 30 samples (reported)
     - none
     - -20.8 / +18.2 mV
     - not drawn
     -
     - tt
   * - Density error, whole circuit, at typical
     - at most 0.02
     -
     - 0.0025
     -
     - tt, -0.3 of full scale
   * - Density error, whole circuit, every corner
     - at most 0.02
     -
     - 0.0025
     -
     - tt, -0.3 of full scale
   * - Power from VDD and the references
     - at most 10 mW at typical
     -
     - 9.44 mW in cascade mode, 8.25 mW in second-order mode
     -
     - tt, input 0
   * - Model against transistors, density
     - at most 0.02
     -
     -
     - 0.0028
     - tt, -0.3 of full scale
   * - Peak SNDR in 1 MHz of the second-order loop, kT/C and OTA noise included
     - at least 56 dB
     -
     -
     - 50.56 dB, not met
     - tt
   * - Decimator testbench, failed checks
     - 0
     - RTL: 0
     -
     - around the model
     -
   * - Decimator outputs unknown after reset (Icarus)
     - 0
     - RTL: 0
     -
     -
     -
   * - Decimator routing and DRC violations after the stock flow
     - 0
     -
     - routed: 0
     -
     -
   * - Decimator worst setup slack, 5 % derate
     - at least 0 ns
     -
     - routed: 8.36 ns
     -
     - slow corner
   * - Decimator worst hold slack, 5 % derate
     - at least 0 ns
     -
     - routed: 0.105 ns
     -
     - fast corner

The project adds rows of its own on the clock generator's timing (from the plan's timing table), on OTA1's
output range and on the leak that the model is given. In run E the integration window is at least 9.210 ns
(ss_hot, stage 2's phase 2, floor 9.2 ns), the non-overlap between phases 0.301 to 0.552 ns (0.3 to 0.6 ns),
each on both stages' lines in both modes, OTA1's output range 0.938 V a side at ss_hot (at least 0.9 V),
OTA2's 1.147 V a side (reported), and integrator1's leak in the model 0.043 % a cycle at ss_cold (at most
0.0887 %, the leak of a 55 dB OTA). The early-to-late delay is 0.1996 to 0.398 ns against 0.2 to 0.5 ns, so
its floor is missed by 0.4 ps at ff_cold on stage 2's lines in second-order mode (0.2001 ns in cascade mode),
and the row is on the pending list.

**Cascade mode.** The whole circuit runs once a corner: one power-up in cascade mode, then the DC inputs 0,
+0.3 and -0.3 of full scale in turn with 16 cycles of warm-up and 64 weighed cycles each, then 80 cycles at
-0.3 with CASC low (the second-order stretch) and 24 cycles with CASC high again. Stage 2's input
u2 = c (4 v2 - y1) is sampled from v2 and Y where Cs3 takes v2, on the cycles of the bits. Run E:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Row
     - Limit
     - Worst
     - At, and the other corners
   * - Stage 2's density against (1 + mean u2)/2, each input
     - at most 0.02
     - 0.0028
     - ss_cold, +0.3; 0.0025 tt, 0.0011 ss_hot, 0.0017 ff_cold
   * - Model against transistors, stage 2's density
     - at most 0.02
     - 0.0559, not met
     - tt, 0; 0.0246 ss_hot, 0.0407 ss_cold, 0.0455 ff_cold
   * - DOUT's density error in the second-order stretch
     - at most 0.02
     - 0.0015
     - ss_hot and ff_cold
   * - DOUT's density change when CASC falls
     - at most 0.02
     - 0.0019
     - tt
   * - Cycles with DOUT2 high in the stretch, from its second bit
     - 0
     - 0
     - every corner
   * - IOTA3 and ICMP2 together in the stretch
     - at most 1 uA
     - 0.115 uA
     - ss_hot
   * - Cycles from CASC rising until DOUT2 has taken both values
     - at most 8
     - 6
     - ss_hot; 5 tt and ff_cold, 2 ss_cold
   * - Hold deck: cycles with DOUT2 high over 64, bias cut, +-5 mV forced at the latch, both orders
     - 0
     - 0
     - every corner; the same inputs with RUN high give 31 to 32 highs
   * - Cascade's peak SNDR on Y before decimation (model)
     - at least 56 dB
     - 63.75 dB
     - ss_hot; 64.08 tt, 65.29 ss_cold, 64.16 ff_cold

The model's stage-2 density follows the transistors' only as far as the first stage's limit cycle at a DC
input allows. Over 64 cycles stage 2's density reads the mean of v2, which was -0.041 to +0.054 of the input
u2 at the zero input over the corners, and the model falls into another limit cycle than the circuit while
their DOUT densities agree within 0.0028. The row stays as written, on the pending list.

**Power at each corner.** From VDD and the three references, over the weighed cycles of the zero input in
cascade mode, and of -0.3 in the second-order stretch (run E):

=========  ============  =================  ==========
Corner     Cascade mode  Second-order mode  VDD alone
=========  ============  =================  ==========
tt         9.44 mW       8.25 mW            2.86 mA
ss_hot     8.87 mW       7.62 mW            2.95 mA
ss_cold    7.21 mW       6.28 mW            2.40 mA
ff_cold    10.74 mW      9.52 mW            2.98 mA
=========  ============  =================  ==========

The specification's limit applies at typical. At tt in cascade mode the clock generator draws 1.03 mA,
integrator1 0.77 mA, integrator2 and integrator3 0.27 mA each, the bias block 0.16 mA, comparators 1 and 2
37 and 41 uA, the DAC logic of each stage 95 and 88 uA, dacbuffer 37 uA and the output flip-flops 25 and
31 uA. In second-order mode integrator3 draws 3 uA, comparator 2 17 uA and stage 2's DAC logic 42 uA, all of
it leakage and the clock loads. Every whole-circuit log prints this table for each input and mode.

**Wake-up.** From the end of a 0.1 us supply ramp, with the references, VCM, the input and the trim pins
ramped with VDD, the loop reaches its steady state when the 8-cycle running means of VCMI stay within 1 %, of
both integrators' common modes within 10 mV and of the supply current within 2 % of their values over the
weighed cycles. Each band is widened by the ripple that the bit pattern leaves on those means over the weighed
cycles, at most to twice its width, because at large inputs v2's common mode wanders by 10 to 15 mV with the
pattern. `make wake-range` runs the whole circuit from its own power-up at five DC inputs at every corner
(doc/wake_range.csv, on the circuits and benches of commit 6fc955b):

=========  ========  ========  ========  ========  ========
Corner     -0.8      -0.5      0         +0.5      +0.8
=========  ========  ========  ========  ========  ========
tt         0.833 us  0.604 us  0.542 us  0.542 us  0.542 us
ss_hot     0.646 us  0.646 us  0.646 us  0.646 us  0.646 us
ss_cold    0.854 us  0.583 us  0.583 us  0.583 us  0.750 us
ff_cold    0.521 us  0.500 us  0.521 us  0.583 us  0.813 us
=========  ========  ========  ========  ========  ========

The whole-circuit bench counts bits from the first clock edge after 0.7 us and weighs them from 16 cycles
later, 0.94 us after the ramp, so the slowest case (ss_cold, -0.8 of full scale) has settled 4 cycles before
the weighed cycles begin. At large inputs the loop takes longer because v2's common mode dips by 50 to 80 mV
while the integrators first come into range, and it is back about 10 cycles later.

**Levels at the test.** Each whole-circuit run prints, for every input, its levels at the first weighed cycle
beside their means over that input's last 16 cycles. At ss_hot, at the zero input that the run starts with,
VCMI was 0.999 V against 1.000 V, v1's common mode 1.491 V against 1.493 V, v2's 1.507 V against 1.505 V
and the supply current 2.800 mA against 2.849 mA in cascade mode (run E). OTA3's and comparator 2's bias
currents were 4.14 and 12.42 uA there, and 0.029 and 0.086 uA in the second-order stretch.

**Offset with mismatch.** `make offset-spread` runs the whole circuit at tt with a DC input of 0 on five fixed-seed mismatch samples, with
integrator1 extracted. Its run on the circuits of commit 0e99e1b, recorded in doc/offset_spread.csv, gave
input-referred offsets of -1.4, +3.8, -4.8, +1.0 and -3.4 mV, from the density at a zero input, with density
errors of at most 0.0024. The comparator's own offset is the reported row above (3 sigma of 23.8 mV), which
the loop divides by its gain ahead of the comparator.

**Trim codes.** The procedure chose 0111 at tt, 1011 at both slow corners and 0011 at ff_cold (run E).

Model
-----

model/ocadelta.sv is a real-number SystemVerilog model of the loop, which Icarus runs. It follows the
difference equations above, and each bench that uses it first runs short block decks at its own corner and
turns them into the model's parameters (model/parameters.py). In one sign-off run the whole-circuit and sndr
benches of a corner read the same netlist, so the first of them to start runs the decks and the other reads
its record. The record holds only for the same header, netlist and decks, so a planted fault or an edited deck
always runs them again, and a record that can't be read or holds another trim code fails the bench.

============================  =====================================================================
Parameter                     Block simulation
============================  =====================================================================
a1, a2, b2, kv, ky, k3        each capacitor role's units from the netlist, measured by an AC run
leak and gain error           each OTA's DC gain in its integrating phase (OTA bench)
settling error                integrator1's first step against ideal (range bench); integrator2's as
                              a table over step size and sign, and integrator3's for one step, from
                              the second settling deck (benches/settling2.sp)
clipping                      each OTA's output range, where its integrator's step falls to 90 %;
                              v3 at OTA2's range, as no deck measures OTA3's own yet
comparator offset, memory     a slow ramp up and down through the latch (threshold deck), for both
                              comparators, which are one cell on one current
noise                         kT/C of each capacitor in both phases, and each OTA's output noise in
                              phase 2 from a .noise run of its integrator network
============================  =====================================================================

The noise is an estimate. ngspice has no periodic noise analysis, so the OTA's output noise is the
continuous-time noise of the integrating phase, integrated from 100 Hz to 10 GHz, and it is added as a
white sample a cycle from a seeded $dist_normal. The model was given, at each corner (run E):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - a1, a2, b2
     - 0.500, 0.500, 0.562
     - 0.500, 0.500, 0.562
     - 0.500, 0.500, 0.562
     - 0.500, 0.500, 0.562
   * - kv, ky, k3
     - 0.2500, 0.0625, 0.2500
     - 0.2500, 0.0625, 0.2500
     - 0.2500, 0.0625, 0.2500
     - 0.2500, 0.0626, 0.2500
   * - OTA1 / OTA2 / OTA3 DC gain (dB)
     - 63.0 / 61.5 / 61.5
     - 62.5 / 62.0 / 62.0
     - 61.3 / 59.2 / 59.2
     - 62.5 / 61.1 / 61.1
   * - leak a cycle, integrator1 / 2 / 3 (%)
     - 0.035 / 0.089 / 0.047
     - 0.037 / 0.084 / 0.045
     - 0.043 / 0.116 / 0.061
     - 0.037 / 0.093 / 0.050
   * - step error, integrator1 / 3 (%)
     - 0.020 / 0.040
     - 0.069 / 0.332
     - -0.137 / 0.138
     - 0.068 / -0.059
   * - integrator2 short of a 0.05 V step, rising / falling (mV)
     - 0.08 / -0.04
     - 0.52 / 0.30
     - 0.18 / 0.21
     - 0.07 / -0.37
   * - integrator2 short of a 0.1 V step, rising / falling (mV)
     - 0.08 / 0.06
     - 0.89 / 0.87
     - 0.40 / 0.35
     - -0.18 / -0.22
   * - integrator2 short of a 0.2 V step, rising / falling (mV)
     - 0.82 / 0.82
     - 2.87 / 2.73
     - 1.19 / 0.99
     - 0.23 / 0.28
   * - integrator2 short of a 0.3 V step, rising / falling (mV)
     - 0.76 / 0.77
     - 3.42 / 3.45
     - 1.46 / 1.47
     - 0.19 / 0.17
   * - integrator2 short of a 0.4 V step, rising / falling (mV)
     - 1.06 / 1.04
     - 4.37 / 4.41
     - 2.43 / 2.56
     - 0.29 / 0.27
   * - integrator2 short of a 0.5 V step, rising / falling (mV)
     - 1.72 / 1.78
     - 6.05 / 6.20
     - 4.66 / 4.71
     - 0.44 / 0.44
   * - clipping, v1 / v2 / v3 differential (V)
     - 2.28 / 2.56 / 2.56
     - 1.88 / 2.29 / 2.29
     - 2.32 / 2.55 / 2.55
     - 2.43 / 2.63 / 2.63
   * - comparator offset / memory (mV)
     - 0 / -0.7
     - 0 / -0.5
     - 0 / -0.5
     - 0 / -0.9
   * - noise a sample, integrator1 / 2 / 3 (uV rms)
     - 869 / 546 / 409
     - 1155 / 768 / 519
     - 734 / 461 / 346
     - 787 / 497 / 369
   * - trim code
     - 7
     - 11
     - 11
     - 3

A negative step error is a step slightly larger than ideal. Integrator2's figures are what its phase 2
leaves unsettled when Cs3 samples v2, each step starting from the level that the loop leaves there; a
negative one is a step that overshot. They grow faster than the step from 0.2 V a side at ss_hot, where
OTA2 slews, and reach the cascade's output without cancellation (design review, R19). The two smallest steps
run while VCMI is still 1 to 3 % under its final value, which moved them by up to 0.08 mV in a longer run. A
negative memory means that the comparator favours the decision that it did not take last; the threshold deck
has no mismatch, so the offset is zero. The bias currents and common modes at the test are printed beside
these.

With these, the model's peak SNDR was (sndr bench of run E, 150.9 kHz, seed 1):

======================================  ========  ========  ========  ========
Figure                                  tt        ss_hot    ss_cold   ff_cold
======================================  ========  ========  ========  ========
second-order mode, CASC low, DOUT
peak SNDR (dB)                          50.56     50.93     50.66     50.66
level at the peak (dBFS)                -2.5      -3.0      -3.5      -3.5
in-band noise at the peak (dBFS)        -53.07    -53.94    -54.17    -54.16
the same, noise sources off (dBFS)      -53.64    -53.31    -53.30    -53.61
peak with ideal parts (dB)              50.60     50.56     50.56     50.61
mean peak, 3 tones and 4 seeds (dB)     50.78     50.77     50.62     50.64
cascade mode, Y before decimation
peak SNDR (dB)                          64.08     63.75     65.29     64.16
level at the peak (dBFS)                -2.0      -2.0      -2.0      -2.0
in-band noise at the peak (dBFS)        -66.09    -65.76    -67.30    -66.17
the same, noise sources off (dBFS)      -67.78    -67.20    -67.41    -67.42
peak with ideal parts (dB)              65.86     65.68     65.86     66.07
v3 at the peak, differential (V)        0.63      0.48      0.49      0.51
======================================  ========  ========  ========  ========

In second-order mode the circuit's imperfections and its noise move the peak by well under a dB, and the
loop itself sets the figure; the SNDR record gives the analysis and the three attempts. In cascade mode the
noise sources add 0.1 to 1.7 dB of in-band noise, and the peak lies 0.6 to 1.9 dB under the ideal cascade
with the same ratios, least at ss_cold and most at ss_hot, where integrator2 leaves the most unsettled. No
run here splits that loss between integrator2's settling, the leaks and the clipping.

Curves
------

.. image:: plots/trim_codes.png

ITEST against the trim code at the typical corner and at the two mixed pairings that bound the trim range,
27 C and 3.3 V, schematic (tools/plots.py, `make plots`, on the circuits of commit a86dd27).

.. image:: plots/settling.png

Integrator1's error against its settled value through the largest phase-2 step (x = +FS against y = -1) at
ss_hot, with integrator1 and the OTA extracted (tools/plots.py on the settling bench's deck, commit 0e99e1b).

.. image:: plots/sndr_level.png

.. image:: plots/spectrum.png

.. image:: plots/spectrum_cascade.png

The model's SNDR against input level in both modes, DOUT's spectrum at the second-order peak and the
cascade's Y at its peak, before decimation, at ss_hot with the parameters that the block decks gave there
(tools/plots.py `--only sndr`, on the circuits of commit b969972).

.. image:: plots/loop_waves.png

Both integrators' outputs and DOUT at tt, +0.3 of full scale, with integrator1 extracted (tools/plots.py,
commit a86dd27).

.. image:: plots/integrator1_layout.png

Integrator1 as drawn by layout/integrator1.py, 246.2 x 105.2 um, with the OTA cell (87.6 x 79.8 um) and the
common-centroid capacitor array. Both cells have no DRC error with the kit's KLayout deck and match their
schematics in LVS (Magic and Netgen) in run A.

Decimator
---------

rtl/ocadelta_decimator.sv is synthesisable SystemVerilog for the chip's 1.2 V core at 48 MHz. It takes DOUT
after the chip's level shifter. A third-order CIC filter decimates by 6 to 8 MS/s, and a 15-tap linear-phase
FIR designed against the CIC's droop decimates by 2 to 4 MS/s. The FIR is not a halfband, whose symmetry
would turn its droop correction into a leak at 3 MHz. One multiplier works through the FIR's tap pairs in the
12 clocks between words. Full scale is +-2^14, so the worst bit pattern (1.40 of full scale) never wraps.

=============  =========  ================================================================
Port           Direction  Function
=============  =========  ================================================================
clk            in         48 MHz bit clock
reset          in         synchronous, active high
din            in         modulator bit, 1 = +full scale
data[15:0]     out        signed word, +16384 for all ones, -16384 for all zeros
valid          out        one-clk strobe with each word, 4 MS/s
=============  =========  ================================================================

The decimator's figures come from the logic and flow benches of run A. The testbench runs the model's
bitstream (ideal parameters) through the RTL and counts failed checks; a bit-true Python model of the same
filter (measure/decimator.py) checks every word. That reference reads its taps from the RTL's generated
block, so a wrong tap is caught by the gain, flatness and rejection checks, not by the word match.

========================================  ===============================
Check                                     Result
========================================  ===============================
all ones / all zeros                      +16384 / -16384
DC gain at -0.75 to +0.75 of full scale   0.99999 to 1.00002
passband flatness to 1 MHz                0.0054 dB (limit 0.1 dB)
3.1 MHz tone folding onto 0.9 MHz         77.2 dB down (limit 60 dB)
full-scale steps, both directions         peak 1.042 of full scale, one zero crossing
worst bit pattern                         1.396 of full scale, no wrap
words against the reference               28306 compared, 0 mismatched
outputs unknown after reset               0 of 2002 edges checked
========================================  ===============================

The stock OpenROAD flow (`make flow`, flow/ and benches/flow.py) places and routes it at 40 % utilisation
in 87,461 um2 of core with 2871 cells, with no routing, antenna, slew, capacitance or fanout violation.
Timed on the final layout with the flow's extracted parasitics, 12 % more wire capacitance at the slow
corner (1.08 V, 125 C) and 12 % less at the fast one (1.32 V, -40 C), and a derate of 1.05 late and 0.95
early, the worst setup slack is 8.36 ns (slow) and the worst hold slack 0.105 ns (fast). The flow took
480 s in run A.

Simulation settings
-------------------

Every ngspice run uses one thread. To keep CI within its CPU budget, the benches that cost most run at cheaper
settings than those they were first built with, and each was run once beside its old setting at every corner
(`make settings-check`, doc/settings_check.csv, which also holds the CPU seconds of both). The file was made a
part at a time with `--parts`: range on the benches of commit ff86df5, trim, offset and threshold on those of
6fc955b, the comparator and the whole circuit on those of 3b26e10, and clocks and settling on those of
d78649c, each with the deck that CI runs. The whole circuit's integration (trapezoidal at reltol 2e-3 against
gear at reltol 1e-3) was compared at every corner by the settings check of commit 17529f2, within 0.0010 in
density; `--gear` runs that comparison again on the new sequence, which was not done here.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 30

   * - Bench
     - Setting in CI
     - Checked against
     - Largest difference, four corners
   * - whole circuit
     - one power-up, then 0, +0.3 and -0.3 of full scale in turn, 64 weighed cycles each
     - each input from its own power-up with 128 weighed cycles, as before
     - 0.0013 in density (ff_cold and ss_hot, +0.3); density error at most 0.0025 against 0.0012 before
       (ff_cold, -0.3)
   * - clocks
     - trapezoidal, reltol 2e-3, trtol 1, 0.5 ns step limit, ten cycles from 0.53 us
     - gear, reltol 1e-4, 0.1 ns, ten cycles from 0.99 us
     - 1.1 ps on every clock row (the window at ss_hot); 11 ps on the decision margin at ss_hot, which is
       not a row
   * - settling
     - trapezoidal, reltol 1e-3, pivtol 1e-15, 0.5 ns in the warm-up and at most 0.1 ns from 2 ns ahead of
       the test
     - gear, reltol 1e-4, 50 ps
     - 0.0068 ns on the row (ff_cold, phase 2), 0.0075 ns in phase 1 (ff_cold)
   * - range
     - trapezoidal, reltol 2e-3, 0.5 ns
     - gear, reltol 1e-3, 0.2 ns
     - 3.5 mV on OTA2's knee and 2.2 mV on OTA1's, 0.5 % on integrator2's first ramp step (ss_cold)
   * - comparator
     - gear, reltol 1e-4, 0.1 ns step limit
     - the same with a 10 ps limit
     - 2.4 ps on the decision time (ss_hot)
   * - offset
     - LATCH at 0.3 ns, 11 bisection steps, each run 2.5 ns long
     - LATCH at 5 ns, 14 steps, 10 ns
     - 0.021 mV (five samples at tt)
   * - threshold
     - trapezoidal, reltol 1e-3, 1 ns
     - gear, reltol 1e-4, 0.1 ns
     - none, the same thresholds at every corner
   * - trim readings
     - each output averaged from 8 to 10 us
     - 25 to 30 us
     - none, the same codes and figures to the printed digit

Integrator2's first ramp step feeds the model's settling error of integrator2, which moves the model's
density by far less than its 0.02 agreement limit. The clock rows hold by 15 ps at ff_cold, so the clocks bench
keeps trtol 1: at the default of 7 the window read 25 ps short at tt.

Crossed corners
---------------

The four sign-off corners pair slow transistors with 3.0 V and wcs passives, and fast transistors with 3.6 V,
-40 C and bcs passives. The crossings that the operating range allows were run once outside CI, every block
bench at each (`make crossed`, configurations in sweeps/), with integrator1 and the OTA as their extraction and
the other blocks as schematics, as in CI. The mismatch rows and the SNDR bench were not run there.

=============  =======  ======  ========  ========  ======================================
Corner         nMOS     pMOS    VDD       Temp      Resistors, capacitors, bipolars
=============  =======  ======  ========  ========  ======================================
ss_cold_hv     slow     slow    3.6 V     -40 C     wcs
ff_hot_lv      fast     fast    3.0 V     125 C     bcs
ff_hot_lv_wcs  fast     fast    3.0 V     125 C     wcs
ff_cold_wcs    fast     fast    3.6 V     -40 C     wcs
ss_hot_bcs     slow     slow    3.0 V     125 C     bcs
ss_cold_bcs    slow     slow    3.0 V     -40 C     bcs
sf_hot_lv      slow     fast    3.0 V     125 C     wcs
fs_hot_lv      fast     slow    3.0 V     125 C     wcs
sf_cold_hv     slow     fast    3.6 V     -40 C     bcs
fs_cold_hv     fast     slow    3.6 V     -40 C     bcs
=============  =======  ======  ========  ========  ======================================

Every row held at all ten corners. The worst of each, against the worst of the sign-off corners in run A:

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 30

   * - Row
     - Limit
     - Crossed corners, worst
     - Sign-off corners (run A)
   * - Bias after trim
     - at most 5 %
     - 2.31 % (sf_cold_hv, 3.0 V)
     - 1.90 %
   * - ITEST before trim, code 1000 (reported)
     - none
     - -12.8 to +25.4 %
     - -9.6 to +20.7 %
   * - ITEST drift to 125 C at the trimmed code (reported)
     - none
     - 24.5 to 25.4 %
     - 24.6 to 25.2 %
   * - Bias start-up after the supply ramp
     - at most 10 us
     - 0.29 us (ff_cold_wcs)
     - 0.27 us
   * - OTA DC gain, in the loop networks
     - at least 55 dB
     - 59.2 dB (ss_cold_bcs)
     - 59.2 dB
   * - OTA DC gain, the drawn OTA alone
     - at least 55 dB
     - 61.5 dB (ss_cold_bcs)
     - 61.5 dB (ss_cold)
   * - OTA phase margin
     - at least 60 deg
     - 71.5 deg (sf_cold_hv)
     - 71.8 deg
   * - CM loop phase margin
     - at least 60 deg
     - 92.2 deg (ss_cold_hv)
     - 92.3 deg
   * - Integrator1 settling to 0.1 %
     - at most 9 ns
     - 7.19 ns (fs_hot_lv)
     - 7.58 ns
   * - Comparator resolving 1 mV
     - at most 3 ns
     - 1.29 ns (ss_hot_bcs)
     - 1.28 ns
   * - Density error, whole circuit
     - at most 0.02
     - 0.0012 (ss_cold_bcs, sf_cold_hv)
     - 0.0014
   * - Model against transistors
     - at most 0.02
     - 0.0014 (ss_cold_bcs)
     - 0.0017
   * - Power (the limit applies at typical)
     - at most 10 mW
     - 5.51 (ss_cold_bcs) to 8.17 mW (ff_cold_wcs)
     - 5.49 to 8.16 mW
   * - Integration window
     - at least 9.2 ns
     - 9.359 ns (sf_hot_lv)
     - 9.325 ns
   * - Non-overlap
     - 0.3 to 0.6 ns
     - 0.327 (sf_cold_hv) to 0.538 ns (ss_hot_bcs)
     - 0.315 to 0.561 ns
   * - Early to late phase
     - 0.2 to 0.5 ns
     - 0.228 (ff_cold_wcs, fs_cold_hv) to 0.371 ns (ss_hot_bcs)
     - 0.221 to 0.384 ns
   * - OTA1 output range a side
     - at least 0.9 V
     - 0.933 V (ss_hot_bcs)
     - 0.940 V
   * - OTA2 output range a side (reported)
     - none
     - 1.145 V (ss_hot_bcs)
     - 1.138 V

The runs, each a `signoff sim` call with one ngspice thread a run:

- the six corners without skew, on the circuits and benches of commit 16a4cc1: the bias, comparator,
  settling, range and whole-circuit benches, and then the clocks bench on sweeps/crossed.toml;
- the four skewed corners on the same commit: every bench but the OTA bench and the whole circuit;
- after the OTA bench's mend (commit 3d72466): the OTA bench at all fourteen corners, the drawn OTA's own
  bench (sweeps/crossed_integrator1.toml) at the ten, and the whole circuit at the four skewed corners.

The whole-circuit figures at the first six corners come from the model's parameter script before that mend.
The OTA gains that the model takes (each OTA in its integrating phase) agreed within 0.005 dB before and
after the mend at those six corners, a change in the leak of under 0.0001 % a cycle.

One bench failed at the crossings. The OTA bench found no operating point at sf_hot_lv, sf_cold_hv and
fs_cold_hv, and with it the whole-circuit bench, whose model takes the OTA's gain from it, while the circuit
itself settled, clocked and resolved there. The cause and the mend are in the record of design failures
(Integrators and OTA). These corners are not in CI, so the case is kept there and here rather than as a row.

What is not met
---------------

The peak SNDR row is not met. The second-order loop, with CASC low, peaks at 50.56 dB at tt and 50.66 to
50.93 dB at the other corners (run E), against the specification's 56 dB. The analysis in the SNDR record
shows that the loop that the specification describes (second order, 1 bit, OSR 24, no feedforward and no
resonator) peaks at 50.2 to 50.6 dB with ideal parts at every DAC ratio from 2 to 2.5. Three recorded
attempts on the DAC ratio and the scaling of integrator2 moved the peak by less than a dB. The row stays on
the pending list as out of reach by analysis and three attempts. The cascade reaches 63.75 dB or more on the
model at every corner, but only once the decimator cancels the first stage's error, which it does not do yet.

Two of the cascade's project rows are not met and are on the pending list: the model's stage-2 density
against the transistors' (0.0559 at tt, limit 0.02, Performance above), and the early-to-late delay of stage
2's lines at ff_cold in second-order mode (0.1996 ns, floor 0.2 ns). The decimator still takes DOUT alone, and
no deck measures OTA3's own output range (the model clips v3 at OTA2's), both on the pending list as not built.

Not run: mismatch on the extraction beyond the five offset samples, RC extraction (the extraction is
capacitance only), a layout of any block other than integrator1, and a periodic noise analysis (the noise
figures are estimates from .noise, as said above). The crossed corners, the offset spread, the wake-up over
the input range, the trim spread, and the settings check of the whole circuit and of the clocks bench
(whose two-mode deck was checked against gear at ss_hot and ff_cold only) were run on circuits before the
cascade (their commits are named with them) and were not run again on the cascade's circuits.
