Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault that could be shown
with a concrete case is kept here with its fix and the bench or run that covers it. A second reading of the plan
added the cases D1 to D5, and a review of the changed plan (the decimator, the margin for extraction and the
model) added R15 to R18. A review of the CI budget for machines with two cores added R22, and the review of
the plan for the cascade's second stage added R19 to R21 and R23 to R26. Nothing in this table eases a limit
of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - OTA1 slew sized for the whole tail into one output. A folded cascode gives each output at most half the
       tail, and the largest phase-2 step travels 0.88 V a side after a 0.38 V kick the wrong way, so a 160 uA
       tail missed 9 ns at ss_cold.
     - serious
     - Tail about 300 uA at 27 C, sized at ss_cold with wcs capacitors and the trimmed current 5 % low; each
       folding branch carries more than the whole tail.
     - settling bench at every corner with x = +FS against y = -1, printing the tail and branch currents
   * - R2
     - Feedback factor without the input pair's Cgs (beta 0.56 instead of 0.50).
     - serious
     - beta budgeted with Cgs, overlap, switch junctions and plate parasitics; pair L = 0.5 um.
     - ota bench prints beta, load, crossover and folding pole
   * - R3
     - Cs2 took the reference in phase 2 and kicked OTA1 by up to 1.28 V a side when it reconnected.
     - serious
     - Integrator 2 has its own DAC capacitor Cd2, so Cs2 rests at VCM in phase 2.
     - settling bench phase-1 case with v1 at +0.75 V a side
   * - R4
     - OTA2 holding in phase 1 has beta 0.78 and little load, so its margin was about 42 degrees while a
       phase-2 bench would report 60.
     - serious
     - OTA2 at a third of OTA1's current; margins are the worst of four states.
     - ota bench in all four switch states at every corner
   * - R5
     - The phase-margin floor was derived at the slow corner, but the crossover is highest at ff_cold.
     - serious
     - Folding pole stated at ff_cold with the chosen gm.
     - ota_pm at every corner, crossover and folding pole printed
   * - R6
     - Trim range nearly spent at the mixed pairings (0.79 at ff with wcs rppd, 1.28 at ss with bcs rppd).
     - serious
     - Master 2 % above target at code 1000, master pair near 100 um^2 a device.
     - make trim-spread, 20 mismatch samples at both pairings; bias_trim_mismatch row
   * - R7
     - One bad tester reading (NaN at the MSB step, a flipped sign) logged a wrong code.
     - serious
     - Readings outside 6 to 16 uA or not finite are retried once, then the run stops with no log record.
     - tests/test_trim.py
   * - R8
     - Benches ran the bias at its untrimmed code, so every block row inherited up to 14 % of current error.
     - serious
     - Every bench that holds the bias block trims it first at 27 C and 3.3 V and prints the code.
     - trim, modulator and the block benches run through benches/trimmed.py
   * - R9
     - The integration window ignored the DAC logic's delay.
     - minor
     - y is gated by phase 2 ahead of the late-phase delay; the window is measured from DAC switch on to
       virtual-ground switch off.
     - clocks bench (9.21 ns at ss_cold with 150 fF a phase line); the settling bench prints the window with
       the real integrator loads (9.03 ns at ss_hot, where settling still took 8.62 ns)
   * - R10
     - Power sum left out the folded cascode's 2 I_B.
     - minor
     - Budget recomputed, about 5 mW at typical.
     - power row
   * - R11
     - Sampled OTA noise was above the claim.
     - minor
     - The model takes each OTA's phase-2 output noise from a .noise run of its integrator network, beside
       kT/C on both sides in both phases.
     - sndr bench, quiet_noise_dbfs against noise_dbfs and the model_noise figures
   * - R12
     - The best SQNR needs b2/(a1 a2) free, which only a separate DAC capacitor gives.
     - minor
     - Cd2 makes the ratio free; the 56 dB row is expected to stay about 4 dB out of reach.
     - sndr bench at ratios 2, 2.25 and 2.5 (SNDR record, Attempts)
   * - R13
     - v2 reaches 0.99 V a side at -1.5 dBFS, leaving 0.51 V for the cascodes at 3.0 V.
     - minor
     - The model clips v2 at OTA2's measured range.
     - sndr bench: v2_peak_v and the clip counts at each level, with model_clip2_v from the range bench
   * - R14
     - Fault reruns were missing from the CI budget.
     - minor
     - Faults aim at short block benches.
     - the faults of signoff/ocadelta.toml
   * - D1
     - The trim bench trimmed again at each supply, hiding the supply error of a part trimmed once.
     - serious
     - Each corner and sample is trimmed once at 27 C and 3.3 V and measured at 3.0, 3.3 and 3.6 V with
       that code.
     - trim bench; make trim-spread
   * - D2
     - The trim rows judged only ITEST, the current the procedure adjusts, so a test-mirror error moved into
       the amplifiers unseen.
     - serious
     - trim.error_pct is the worst of ITEST, IOTA1, IOTA2 and ICMP, each against its own target, in the
       mismatch run too.
     - trim bench
   * - D3
     - The procedure logged a code for a part it could not bring within 5 %.
     - serious
     - A fresh reading at the final code must be within 5 %, or the run stops with no log record.
     - tests/test_trim.py (parts at 0.70, 0.757 and 1.45 of target)
   * - D4
     - A bias that never starts could pass the start-up row, since a dead circuit is already "settled".
     - serious
     - Final is the live operating current from a separate run at the same corner, supply and code, and the
       run prints 1000 us when the end of the record is not within 1 % of it.
     - startup bench
   * - D5
     - A sinc3 decimator by 24 has its output Nyquist frequency at the band edge and aliases 1.1 MHz onto
       0.9 MHz only 5 dB down.
     - serious
     - A third-order CIC decimates by 6 to 8 MS/s and a 15-tap FIR against its droop by 2 to 4 MS/s.
     - logic bench: rejection_3m1_db and flatness_db
   * - R15
     - A halfband as the last decimation stage obeys H(f) + H(4 MHz - f) = 1, so the gain of 1.078 that
       corrects the CIC droop at 1 MHz leaks -0.078 at 3 MHz, and a 3.1 MHz tone lands on 0.9 MHz only
       29.5 dB down.
     - serious
     - The divide-by-2 stage is an odd-length linear-phase FIR designed against the CIC response, not a
       halfband.
     - logic bench: rejection_3m1_db (at least 60 dB) and flatness_db (within 0.1 dB to 1 MHz)
   * - R16
     - 16-bit words with full scale at 2^15 wrap: all ones is exactly +32768, and a full-scale step
       overshoots to 1.10 to 1.15 of full scale.
     - serious
     - Full scale at 2^14 (the worst bit pattern reaches 1.40 of full scale).
     - logic bench: all ones, all zeros, both full-scale steps and the worst bit pattern, each failing on a
       sign flip or a wrap
   * - R17
     - The loop drives v1 to 0.85 to 0.88 V a side at large inputs, but the settling bench kicked OTA1 in
       phase 1 with only 0.75 V a side, and v2 reaches 1.16 V a side at -1.5 dBFS.
     - serious
     - The phase-1 case of the settling bench takes v1 to 1.8 V (0.9 V a side) before Cs2 samples it. The
       output range of each OTA is measured in its own integrator at ss_hot and 3.0 V, for the model's
       clipping.
     - settling bench at every corner; range bench at ss_hot
   * - R18
     - The integration window was shortest at ss_hot (9.03 ns), not at ss_cold where the plan looked, so an
       extracted core settling in 8.99 ns would pass 9 ns with 30 ps before the switch opens.
     - serious
     - The window floor of 9.2 ns holds at every corner, with at least 0.3 ns of non-overlap left at
       ff_cold.
     - clocks bench at every corner, rows clock_window (at least 9.2 ns), clock_nonoverlap (at least 0.3 ns) and the plan's bounds on the longest gap and the early-to-late delay, in the project's configuration
   * - R22
     - Twelve whole-circuit runs a CI (three inputs at four corners, each from its own power-up) took about
       190 CPU-minutes of circuit alone, and the whole CI 498 CPU-minutes, which can't finish in two hours
       on two cores.
     - serious
     - One whole-circuit run a corner takes the three inputs in turn after one power-up, each with 16
       cycles of warm-up and 64 weighed cycles, and the block decks that cost most run at cheaper settings,
       each checked once beside its old one at every corner. CI is held to 150 CPU-minutes for the
       specified loop.
     - `time bash .ci/run` on a clean clone (README), and doc/settings_check.csv (`make settings-check`)
   * - R19
     - Integrator 2's settling error is not cancelled by the cascade: an error S in its step reaches the output
       as 4 z^-2 (1 - z^-1) S. OTA2 slews on the largest v2 steps, so one step-error figure in the model hid a
       loss of about 5 dB.
     - serious
     - Integrator 2 at half its capacitors (Cs2 0.125 pF, Cd2 0.1406 pF, Cint2 0.25 pF), ratios kept. The model
       takes integrator 2's settling as a table over step size and sign.
     - settling2 deck at every corner (integrator 2 driving Cs3, comparator 1 and its CMFB, steps of 0.05 to
       0.5 V a side in both signs), read by the model's parameter script; the sndr_cascade row
   * - R20
     - With stage 2's bias cut, comparator 2's StrongARM still runs on P2B with both inputs at VDD, so DOUT2
       would sit high in about half the parts or toggle at random, and 4 times its second difference would
       reach Y in second-order mode.
     - serious
     - The comparator's RUN pin holds its SR latch with Y and YB low, which keeps the output flip-flop low and
       both DAC switches of stage 2 open. CASC drives RUN of comparator 2 and cuts IOTA3 and ICMP2.
     - hold deck at every corner (bias off, +-5 mV forced at the latch inputs in both orders, 64 cycles, rows
       comparator2_hold and comparator2_hold_witness); the whole-circuit run's second-order stretch (rows
       dout2_held and stage2_bias_off)
   * - R21
     - Stage 2's switches and DAC logic would nearly double the load on every phase line, against clock rows
       with 15 to 39 ps to spare.
     - serious
     - Stage 2 has final drivers of its own on the clock generator's pre-driver nodes, and Cy3's switches take a
       buffered copy of the first stage's DAC controls (dacbuffer).
     - clocks bench at every corner on both stages' lines in both modes
   * - R23
     - The clocks and logic take about 3.3 mW at typical, so the cascade is near the 10 mW limit and OTA2
       can't simply be doubled.
     - minor
     - R19 is met by scaling integrator 2. A full DAC logic copy for Cy3 took the first cut to 10.005 mW at
       tt, so it was replaced by dacbuffer (design failures, Cascade's second stage).
     - power row in cascade mode, with each block's supply current printed by the whole-circuit bench
   * - R24
     - Cs3 hangs on OTA2's output, so OTA2's phase-1 feedback factor stays and its load grows; the worst of the
       six states is expected to be OTA3 holding in phase 1.
     - minor
     - The OTA bench judges all six states.
     - ota bench at every corner, printing each state's feedback factor and load
   * - R25
     - A 1.0 pF Cint3 buys nothing against the first stage's noise and slows OTA3.
     - minor
     - Cint3 = 0.5 pF, Cs3 = Cd3 = 0.125 pF, Cy3 = 31 fF.
     - sndr_cascade row
   * - R26
     - The plan's decimator figures were for a third-order CIC, which folds the cascade's noise into the band.
     - minor
     - A fourth-order CIC and a FIR designed again against its droop, with the decimator's issue.
     - not built yet: the decimator still takes DOUT alone (pending list)
