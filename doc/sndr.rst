SNDR of the loop
================

The specification asks for a peak SNDR of at least 56 dB in the 1 MHz band relative to full scale, kT/C and
OTA noise included, judged on the model. The loop it describes (second order, 1 bit, 48 MS/s, OSR 24, no
feedforward and no resonator) peaks near 50 dB even with ideal parts. The row is therefore out of reach for
this loop. It stays printed as unmet with its figure, and the limit is not eased. With the design as kept,
the model peaks at 50.83 dB at tt, the worst corner, and at 50.84, 51.17 and 50.98 dB at ss_hot, ss_cold and
ff_cold (sndr bench in the CI run of commit 0e99e1b). This record gives the analysis and the three attempts
to reach the limit.

Measurement
-----------

The sndr bench (`make sndr` runs it at ss_hot) first runs the block decks at the corner and turns them into
the model's parameters (model/parameters.py), or reads them where the whole-circuit bench of the same sign-off
run has run them at that corner already, then runs the model in Icarus with a coherent sine at
150.88 kHz (bin 103 of 2^15 samples) after 1024 cycles of warm-up, noise seed 1, at 16 levels from -40 to
0 dBFS. The SNDR is the sine's power against everything else from DC to 1 MHz (683 bins, DC and the sine's
Hann-window neighbours excluded). The bench prints the best level as `peak_db`, the same level with the
noise sources off as `quiet_peak_db`, the loop with the same capacitor ratios but ideal OTAs and comparator
and no noise as `ideal_peak_db`, and, because one noise draw and one tone move the peak by about half a dB,
the mean, lowest and highest peak over three tones (60, 150 and 300 kHz) and four seeds as `spread_*`.

Analysis
--------

A linear model of a second-order loop with a 1-bit quantizer puts the peak SQNR at
6.02 + 1.76 - 10 log10(pi^4 / 5) + 50 log10(24) = 63.9 dB for a full-scale sine. A 1-bit loop overloads
near -3 dBFS and its quantizer gain falls as the input grows, so the real figure is well under that. Only
the ratio b2/(a1 a2) shapes the noise of this loop, since sign(v2) does not change when v1 and v2 are
scaled. The model with ideal parts gave the following at ss_hot (ideal_peak_db of the runs below):

======================  ==============  ===========
b2/(a1 a2)              peak            at
======================  ==============  ===========
2.0                     50.25 dB        -3.0 dBFS
2.25                    50.50 dB        -2.5 dBFS
2.5 (Cd2 raised)        50.63 dB        -3.0 dBFS
2.5 (Cs2 lowered)       50.54 dB        -3.0 dBFS
======================  ==============  ===========

Every ratio leaves the ideal loop 5.4 to 5.8 dB under 56 dB. The in-band noise of a second-order loop
falls by 50 log10 of the oversampling ratio, so 6 dB more needs an OSR of about 32, which the
specification fixes at 24. The thermal noise is not what limits the row. With the block decks' noise at
ss_hot (1.15 mV rms a sample referred to the input of integrator1, of which 0.28 mV is kT/C), the in-band
noise moves by up to 1.2 dB against the quiet run, and in either direction, as the noise draw changes which
idle tones the loop makes. The cascaded third stage that the specification names is the route past the
limit.

Attempts
--------

Each attempt is a change of the circuit in circuits/integrator2.spice, carried into the model through the
capacitances that the parameter script measures from the netlist and into the range bench's coefficients
(`.param a2c b2c`), and run with `signoff sim signoff/ocadelta.toml sndr --corner ss_hot` on commit e5a242e
with that change applied, integrator1 extracted. Run 0 is the design of that commit.

=====  ==============================================  =======  ========  =======  ==========  ========  =========
Run    Change                                          Ratio    peak_db   level    quiet       spread    v2 peak
=====  ==============================================  =======  ========  =======  ==========  ========  =========
0      none: Cs2 = Cd2 = 0.25 pF                       2.000    50.29     -2.5     50.01       50.12     1.57 V
1      Cd2 raised to 0.3125 pF (14.42 um square)       2.497    50.43     -3.0     50.77       50.32     1.15 V
2      Cs2 lowered to 0.2 pF (11.54 um), a2 = 0.4      2.497    50.29     -2.5     50.06       50.32     1.05 V
3      Cd2 raised to 0.281 pF (13.68 um square)        2.248    51.13     -3.0     49.90       50.48     1.22 V
=====  ==============================================  =======  ========  =======  ==========  ========  =========

Level is the input at the peak in dBFS, quiet the peak with the noise sources off, spread the mean peak
over three tones and four seeds, and v2 peak the largest differential v2 at the peak level (OTA2's range
is 2.27 V differential at ss_hot, so no run clipped there). The spread over tones and seeds ran from
48.8 to 51.6 dB in every run.

Attempt 1 raises the ratio to 2.5 through the DAC capacitor, as the plan's review suggested. It lowers the
swing of v2 by a quarter and gains 0.2 dB on the spread. Attempt 2 reaches the same ratio by scaling
integrator2 down, which lowers the v2 swing further and the capacitance that OTA1 drives in phase 1 by 0.05 pF, but
gains no more. Attempt 3 sits between, at 2.25, and gave the highest peak and the highest spread mean,
0.37 dB above run 0. Its lead over attempts 1 and 2 is within the scatter of the spread, so none of the
ratios is clearly better, and all leave the row about 5 dB short.

The design keeps attempt 3: Cd2 is 0.281 pF, b2/(a1 a2) = 2.25. The attempts ran with the parameter script
of their commit, which took integrator1's settling error from the settling bench. The script now takes it
from integrator1's first step in the range bench (0.13 % at ss_hot instead of 0.03 %), which moved the kept
design's peak at ss_hot from 51.13 to 50.84 dB and its spread mean from 50.48 to 50.57 dB, within the
scatter of the noise draw. The comparator's offset and hysteresis
were not made an attempt, because the threshold deck measures no offset without mismatch and a memory of
-0.5 mV (the comparator favours the decision it did not take last), which is about a two-thousandth of the
v2 swing and moves nothing in the model.
