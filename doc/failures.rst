Design failures
===============

Each failure met while building ocadelta, with its cause and the fix. Figures name the bench and corner that
showed them.

Clock generator and DAC logic
-----------------------------

Integration window short at ss_cold
   The clocks bench gave 9.15 ns from DAC switch on to virtual-ground switch off at ss_cold, under the 9.2 ns that
   the settling budget assumes. The non-overlap was 0.54 ns because the NOR gates that close the non-overlap loop
   were minimum size and drove the first buffer slowly. Wider NOR devices (8u pMOS, 2u nMOS) brought the window to
   9.21 ns with 0.37 ns of non-overlap left at ff_cold. Making the first buffer wider too cut the ff_cold
   non-overlap to 0.26 ns, under its 0.3 ns floor, so that step was undone.

Integration window short at ss_hot
   With integrator1's switches doubled, the clocks bench gave 9.03 ns at ss_hot, the shortest corner (R18 of
   the second plan review), against the 9.2 ns floor. Every delay that shortens the window (non-overlap,
   early to late phase, DAC logic) was a chain of gate delays, which grow by about 1.7 from ff_cold to
   ss_hot, while the 0.3 ns non-overlap floor is set at ff_cold. The complement lines also lagged their true
   lines by up to 0.1 ns at ss_hot, and each lag came off a window. The generator was redrawn: the late
   phases now rise with the early ones and only their fall is held, by an rppd RC and one inverter, so the
   early-to-late delay no longer shortens the window's start; a quarter of the non-overlap comes from an rppd
   resistor, which moves far less over corners than a gate; cross-coupled inverters pull each true and
   complement pair to within 40 ps; and the DAC logic takes P2 with a held fall of its own. The clocks
   bench (one run at each corner, before the comparator's unused port was removed) then gave windows of
   9.594 ns at tt, 9.325 ns at ss_hot, 9.553 ns at ss_cold and 9.743 ns at ff_cold, with 0.315 ns of
   non-overlap and 0.221 ns from early to late phase at ff_cold. The window, the non-overlap and the plan's
   other timing bounds are now rows of the project's configuration on the clocks bench.
   The first run of those rows voided at ss_hot: the final-value measures asked for the last time point of the
   run (1.3 us), which ngspice's ``find ... at`` rejects as out of interval. They now read at 1.299 us.

Clock rows moved by trapezoidal integration
   To bring the clocks bench from 13 minutes a corner to a few, it was run at the whole circuit's settings
   (trapezoidal, reltol 2e-3). At tt the window read 25 ps shorter and the phase-1 early-to-late delay 11 ps
   longer than with gear at reltol 1e-4, against rows that hold by 15 ps at ff_cold. Gear at reltol 1e-3 moved
   them by up to 4 ps. Trapezoidal integration with trtol=1 gave every figure within 1 ps at tt in about a
   third of the time, and the bench now runs so (its measured cycles now start at 0.53 us). With trtol=1 the
   start from rest stopped on 'timestep too small' at ff_cold and ss_cold, where the references stood at their
   levels at t = 0 while VDD ramped, so every source of the deck now ramps with VDD, as in the whole-circuit
   bench. `make settings-check` records both settings at every corner.

Measures in a control block
   ``meas ... val={vdd/2}`` and ``val=$&h`` are not accepted by ngspice inside ``.control``. The threshold is now
   set as a string variable (``set h = "$&half"``) and used as ``val=$h``.

Trim bench
----------

Temperature of a trim reading ignored
   The first trim bench run at tt reported a drift of exactly 0 % over temperature. The tester's ``.option temp``
   did not override the ``.temp`` card of the corner's header. The tester now sets ``option temp`` in the control
   block before the transient, and ngspice reports the analysis temperature it used.

Whole modulator
---------------

Whole-circuit run too slow for CI
   The first whole-modulator run at tt, with reltol 1e-4 and 50 ps steps, took 58 minutes for 200 cycles, so twelve
   runs would not fit CI. With reltol 1e-3, KLU and a 0.5 ns step limit, the same run took 12 minutes and its
   density at +0.3 of full scale moved by 0.0002. The clock now starts 0.1 us after the supply ramp and the count
   at 0.5 us.

Whole-circuit run slower with integrator1 extracted
   The settling deck took 987 s at tt with Magic's extraction of integrator1 against 627 s on the schematic,
   for the same number of time points (both run outside sign-off on a loaded machine). Magic gives every finger
   as its own transistor, 235 devices in integrator1 against 87 in its schematic, and lumping the coupling
   capacitors under 0.5 fF to ground saved nothing. ``make extract`` now merges the fingers of each device
   back into one instance (layout/merge.py, 86 devices), which ran the same deck in 694 s with the same
   settling times within 0.02 ns. The whole-circuit deck also moved from gear at reltol 1e-3 to trapezoidal
   integration at reltol 2e-3, which halved its time (349 s against 765 s at tt, +0.3 of full scale) and
   moved the density by at most 0.0003 at the four corners (runs outside sign-off, before the clock generator was
   redrawn). ``make settings-check`` now records both settings at every corner; its run on the committed design
   (doc/settings_check.csv) gave a difference of at most 0.0010, at ss_hot, against the 0.02 limit.

Operating point at zero supply needed the transient fallback
   With every source ramped from 0 V with VDD, the operating point at t = 0 is the powered-down state, all nodes
   at 0 V. In the CI run of commit 91dc9df, gmin and source stepping still failed at ss_cold in all three
   whole-circuit runs, and ngspice reached that state only by its transient fallback. The bench now starts the
   transient with ``uic`` from all nodes at 0 V, which is the same state, stated directly.

OTA gain fault lost with the OTA drawn
   In the same CI run the planted OTA gain fault (cascode bias diode drawn too wide) gave no figure: the patch
   changed the OTA's schematic, and sign-off refused the unchanged extraction of the drawn OTA as not that
   cell's. The layout script draws the OTA from the schematic's sizes, so the fault now rebuilds the layout and
   its extraction (``make extract``) after the patch, and the slip reaches the simulated OTA as it would on a
   chip.

Steady-state test tripped by the bit pattern
   At tt with a DC input of -0.8 of full scale the bench stopped with "the loop settled 77 cycles after the
   ramp, after the count began at cycle 35", although the density was right (0.0993 against 0.1000). v2's
   common mode dips to 1.377 V near cycle 30 and is back by cycle 37, but at that input its cycle means
   ripple by about 5 mV with the bit pattern, and the 8-cycle running mean kept leaving the 10 mV band until
   cycle 76. A first mend widened the band by the ripple that the running means keep over the last 16
   cycles. The loop then settled at cycle 41, still after the count began at cycle 36, so the count now
   starts at 0.7 us (cycle 45). `make wake-range` then failed at tt, -0.8, and at ff_cold, +0.8 (settled at
   cycles 76 and 54): at large inputs the bit pattern makes v2's common mode wander by 10 to 15 mV over 20
   cycles or more, longer than the 16 cycles that the ripple was read from. The ripple and the final value
   now come from the last 64 cycles, the stretch that the density weighs, and the widening is at most the
   band itself. A stretch whose two halves differ by more than the band counts as still moving, so a level
   that steps by 30 mV anywhere in it is still seen (measure/wake.py, tested on the v2 records of both runs
   in tests/cases).

Repeated time point in a waveform record
   The same wake-up runs stopped at tt, -0.5 of full scale, on "time does not increase": ngspice had written
   one breakpoint twice at 1.5898 us, with values 0.06 mV apart. The reader now keeps the later of two points
   at the same time and still refuses time that goes backwards.

List of inputs in sign-off's header
   With the three inputs in one run, sign-off wrote the list into the header as ``.param vin_dc=0 0.3 -0.3``,
   which ngspice can't read, and the first trim reading of the run stopped on it. The inputs reach the bench
   through SIGNOFF_VIN_DC alone, so the bench drops that one line from its copy of the header.

Integrators and OTA
-------------------

Open-loop settling bench railed at ss_hot
   In the settling bench at ss_hot, v1 entered the test at +0.25 V with v2 railed at 2.83 V. The DAC ran from the
   first cycle while the OTAs had no bias yet, and an open-loop bench never removes the charge this leaves on Cint.
   Y and YB are now held low for the first 16 cycles.

False settling time at ss_hot
   A settling time of 48.7 ns came from reading the settled value 0.3 ns before the switch edge, after the CLK
   edge's feedthrough had already moved v1 by 2 mV. The settled value is now read 0.5 ns before that CLK edge.

DC gain short of 55 dB
   The first OTA gave 58.5 dB at tt, too close to the limit for the corners and extraction. The sinks (L = 1 um)
   and the nMOS cascodes (L = 0.5 um) set the output resistance. Sinks of 60u/1.5u and cascodes of 60u/0.7u gave
   61.5 dB for the worst state (ota bench, tt).

CMREF sharing the IBIAS net
   Two ports of a subcircuit can't be joined without a device, and the CMFB's switch charge would have landed on
   the bias input. CMREF now comes from a replica diode fed from the pMOS bias, at 10 uA more per OTA1.

Fold-pole measure found nothing
   The fold node never fell 3 dB because the pair's Cgd feeds the input straight through. The fold pole is taken
   where the short-circuit transconductance has lost 45 degrees.

Settling bench at a coarse step in its warm-up
   With the step limit raised from 0.1 to 0.5 ns for the whole run of the deck of commit 7daa35f, the settling
   times read 0.11 ns short at tt, because the band exits of the settling tail fell between time points. The
   warm-up now runs at 0.5 ns and a breakpoint grid on a node of its own (corners 0.18 ns apart) keeps every
   step at or under 0.1 ns from 2 ns ahead of the test, which the deck prints as step_max_ns. A grid 0.1 ns
   apart cost as much as it saved, because ngspice takes several steps after each breakpoint.

Settling window past the phase edge
   A first settling figure of 10.09 ns (settling bench, tt) came from a window that ran past the falling edge of
   phase 2 and caught the switch's turn-off charge. The window now ends before the edge.

Settling measure voided at ss_hot
   When phase 2 never entered the 1 mV band, the measure found nothing and voided the run. The bench now prints the
   whole window as the settling time, with the residual, when the phase ends outside the band.

Settling bench tested at the wrong input common mode
   The settling bench printed VCMI = 0.78 V at ss_hot and 0.90 V at tt at the test, against 1.0 V and 1.1 V
   steady, because the VCMI divider (three 55 kohm segments into 10 pF, 0.37 us) was still charging 0.6 us
   after the supply ramp. The divider is now three 12 kohm segments (92 uA at 3.3 V), and the bench prints VCMI,
   the common modes and the bias currents at the test beside their values at the end of the run. At the right
   common mode the first cut settled more slowly, 8.87 ns instead of 8.62 ns at ss_hot.

Settling at ss_hot near the window
   The first cut settled in 8.87 ns at ss_hot (phase 2, steady VCMI) in a 9.03 ns window. The error tail
   decayed with a time constant of 1.19 ns, where the AC loop gain of the same state predicted 0.65 ns, and
   slewing was over after about 2.5 ns, so small-signal settling set the figure. One change at a time, in the
   settling deck at ss_hot with code 1011 (run outside sign-off, one ngspice thread each): OTA1's bias 4/3
   higher gave 8.26 ns, every transmission gate twice as wide gave 7.73 ns, and CMFB capacitors of half the
   size gave 8.53 ns. The switch resistance in series with Cs1 and Cs2 was the main cause, so the switches in
   integrator1's phase-2 path (DAC and summing) and integrator2's input switches are now two gates in
   parallel (7.28 ns), and the CMFB capacitors went from 60 fF and 30 fF to 40 fF and 20 fF (6.96 ns). The
   OTA and its current are unchanged.

Output common mode 0.25 V above VCM
   With the settling deck's probes on the common mode, v1 sat at 1.63 V at ss_hot, 1.75 V at tt and 1.87 V at
   ff_cold instead of 1.5 V, while the AC bench's operating point (with a DC fixture in place of the switched
   capacitors) put it at 1.51 V. The CMFB used the integrators' switch, whose channel charge of several fC on
   30 fF set capacitors shifted CMC. A near-minimum gate (``cmswitch``, 0.6u and 1.2u) now switches the CMFB,
   which puts v1 at 1.50 to 1.53 V and settles in 6.75 ns (phase 2) and 6.26 ns (phase 1) at ss_hot and
   5.43 ns at tt, in the same deck.

Summing nodes and CMC without a DC path
   The switched-capacitor network leaves the virtual grounds and CMC floating at DC. The transient benches start
   from ``.ic`` values, and the AC bench holds them with 1e12 H inductors that are open at AC.

OTA bench without an operating point at crossed corners
   Run once at corners that cross the sign-off corners' pairings, the OTA bench found no operating point at
   sf_hot_lv and sf_cold_hv (slow nMOS and fast pMOS at 3.0 V and 125 C, and at 3.6 V and -40 C), and after a
   first fix at fs_cold_hv too. The OTA, the integrators and the whole loop worked there (settling, clocks and
   comparator benches). Two causes were found. The loop networks tied the summing nodes to VCMI through their
   1e12 H inductors, and the folding-pole fixture held the gates at VCMI, so every OTA output's DC hung on its
   open-loop gain. And the kit's rppd model in the VCMI dividers went singular during the search (ngspice
   warned of its internal node above vmax). The summing nodes and the fixture's gates now servo the
   differential output to zero about VCMI, through the same inductors in the networks, and the divider taps
   start from a nodeset near their solution. The bench then found its operating point at all fourteen corners
   with no failed stepping. At the four sign-off corners the old and the new bench gave the same gain and
   margins on the same extraction, but for 0.001 degree of common-mode margin at ff_cold.
   A nodeset on the OTA outputs alone had mended sf but lost fs_cold_hv, and outputs shorted to VCM at DC
   shifted VCM through its 50 ohm source and lost ff_cold.

Comparator
----------

Every decision the same
   A NAND SR latch fed straight from the StrongARM outputs loaded them unequally in its two states, which gave the
   latch a memory. Equal inverters now buffer both outputs into a NOR SR latch.

Kickback overstress
   In the comparator bench at ff_cold the preamplifier outputs reached 5.04 V on a 3.6 V supply when LATCH fell,
   lifted by the StrongARM input channels. The input devices went from 4u to 2u and 50 fF of MIM was added on each
   preamplifier output, which keeps the peak at 3.58 V.

Offset of about 9 mV sigma
   The first sizes gave about 9 mV sigma in the offset bench at tt (30 samples). A 16u/1u preamplifier pair,
   3u/0.9u cross-coupled nMOS devices and 1 um wide load resistors (the kit's width mismatch is 2 % on a 0.5 um
   resistor) brought it to 7 mV sigma, about 22 mV at 3 sigma (offset bench, tt, 30 samples). The MOS devices of
   the StrongARM still dominate, and the row is reported.

Offset bisection bounds lost
   The search bounds were made in the transient plot and removed by ``destroy all``, so the bisection gave
   nonsense. The bounds now live in the const plot.

Master bias
-----------

Trim steps uneven
   Trim bits drawn as single devices of different widths lost current in the narrow ones, so the step from code 7
   to 8 was 4.2 % instead of 3.4 % (bias_codes bench, tt). Every unit is now drawn from the same 1.333 um finger,
   the fixed part too, which brings the range to 1.664 (ideal 1.667) in the same bench.

Start-up parameter overridden
   The start-up deck's own ``.param tramp`` came after the corner's value and overrode it. The deck no longer sets
   it.

Output range bench
------------------

Range bench too slow
   The first cut ran 69 cycles at reltol 1e-4 with a 50 ps step limit and took 12 minutes at ss_hot on the
   schematic and 24 minutes with integrator1 extracted. With reltol 1e-3, KLU, a 0.2 ns step limit and a
   shorter cycle plan it takes 5 to 6.5 minutes there; its ramp steps moved by less than 0.15 mV.

No OTA2 knee in the record
   With the DAC off through a 24-cycle warm-up, the open-loop integrators added up integrator1's offset, so v2
   entered its ramp 0.6 V low, and v1 was held 80 to 100 mV under target, which cut the v2 step to 0.10 V. The
   warm-up now runs the DAC against an equal input (x = y), v1 is held at 1.3 V and the v2 ramp is sized for
   0.12 V steps.

First step of a ramp out of line
   The first v2 step read 1.18 of ideal at ss_hot, because OTA2 had not finished the setup step by the end of
   phase 2. The knee search starts at each ramp's second step.

Ideal v2 step from the wrong sample
   Taking v1 at the end of phase 2 gave a low-level ratio of 1.04 at tt, because v1 still moves about 2.4 mV
   in phase 1. The ideal step now uses v1 at the end of phase 1, which is what Cs2 samples.

Record too short at tt
   With ramp lengths fixed for 3.0 V, the tt ramp of v1 ended at 52 % of ideal, before its 50 % point. Both
   ramps now scale with VDD.

Range bench from its operating point
   To save the warm-up, the deck of commit 7daa35f was started from the operating point at full supply with
   both integrators held at VCM. At tt the operating point failed (a singular matrix at the node between a
   gate's pull-up transistors in the clock generator), and with a 1 TOhm shunt on every node it converged but
   left VCMI at 1.03 V, which the switched loads raise to 1.10 V once the clock runs, so VCMI still needed the
   same 0.5 us and the run cost as much. With the warm-up cut from 28 to 18 cycles from rest, OTA1's bias was
   still 2.7 % above its final value when the first ramp steps were taken, which the model's settling errors
   read. The deck keeps its 28 cycles from rest.

Layout of integrator1
---------------------

PCell sizes without a unit
   A PCell width given as ``"4"`` was read as 4 m, and the layout script grew to 12 GB. Sizes are passed as
   strings with their unit (``"4u"``).

PCell shapes in pieces
   The kit's PCells came into gdstk with the active area in 0.3 um squares, which gave wrong device outlines.
   Each layer is merged when a PCell is copied in.

Metal1 notch in the transmission gate
   DRC found M1.b (0.15 um) where a via pad sat beside the step in the nMOS-to-pMOS link. Each column is now one
   Metal1 strip of uniform width.

pSD gaps between pMOS devices
   pMOS PCells 0.5 um apart left 0.14 um gaps in their pSD (pSD.b). One pSD shape now covers each pMOS row.

Supply ring shorted VDD to VSS
   The ring was placed from the bounding box before the left switch bank's supply columns existed, and one of
   them landed on the ring's VSS side. The ring is drawn last.

Via stacks too close
   The CMFB's CMREF track and the OTA's CMREF pin were 0.2 um apart in height, and their via stacks collided
   (V3.b). Where two ends are that close the route jogs on one metal.

Phase lines cut off from the CMFB
   The sensing capacitors pushed the CMFB bank out from under the routing channel. The buses run across the
   sensing capacitor region and the phase columns avoid the capacitor landings.

OTA ports without labels
   LVS of the OTA cell failed because its ports were labelled only in integrator1. They are labelled in the OTA
   cell too.

Coupling between the virtual grounds and between the folding nodes
   The first extraction gave 7.0 fF between SUMP and SUMN and 12.6 fF between FOLDP and FOLDN. The OTA's input
   tracks are on a 2 um pitch and the folding tracks apart, which brought them to 2.7 fF and 6.0 fF.

gm/ID tables
------------

Empty pMOS sweep
   The first pMOS table was empty because the DC sweep ran from 0 to -2 V with a positive step. The step now takes
   the sign of the sweep.

Model and its block decks
-------------------------

Noise analysis without an operating point
   The first run of the noise deck at ss_hot solved its own operating point and stopped with "Too many
   iterations without convergence", so no output noise came out, although an `op` of the same circuit just
   before had converged with gmin stepping. The deck now allows 500 iterations (`.option itl1=500`), and the
   input probe of each OTA carries an AC value, which the noise analysis needs for its input-referred figure.

Threshold deck too slow for every bench
   The comparator's threshold deck first ran 120 decisions with a 20 ps print step, which ngspice also took as
   its largest time step; at ss_hot it ran for over four minutes. With a 0.1 ns step and 60 decisions over
   +-1.5 mV it takes about a minute and gives the same thresholds (-0.2 and +0.2 mV at ss_hot), since the
   comparator's own offset is zero without mismatch.

Range deck rounding its cycle plan two ways
   With Cd2 at 1.25 units (b2 = 0.625) the range deck holds v1 at 1.55 V, so its v1 ramp has (3.0 - 1.55)/0.1 +
   0.5 = 15.0 cycles at 3.0 V. The .param line rounded that down to 14 and the control section to 15, which
   then read past the end of the run and stopped on a division by zero. The run now ends one cycle after the
   plan.

Settling error read at a high level
   The first parameter script took integrator1's settling error from the range bench's first v1 ramp step,
   which came to 2.8 % at ss_hot. That step is taken at the level where v1 is held for the v2 ramp (0.65 V a
   side), where integrator1 is already compressing, and it moved to 6.4 % when the hold rose to 0.81 V a side
   for a2 = 0.4. The residual at the edge of phase 2 in the settling bench (0.024 % at ss_hot) was used next,
   but the settling deck took 8 to 21 minutes a run in a loaded CI run and had to run in every bench that
   uses the model. The range bench now also prints integrator1's first setup step from near zero against
   ideal (ratio1_small), and the script takes the settling error from that.

Noise deck without an operating point at tt
   With `.option gminsteps=20` beside `itl1=500`, the noise deck's first operating point at tt went to NaN
   and every analysis after it failed, although the same deck had run at ss_hot. The deck keeps only
   `itl1=500`, with which it ran at all four corners (a run each, outside sign-off, on the headers of the
   failed CI run).

Model fault lost at one corner
   In the CI run of commit 4286dad the OTA cascode bias fault raised integrator1's leak in the model to 0.23 to
   0.28 % at tt, ss_cold and ff_cold, over the 0.0887 % row, but at ss_hot OTA1 could no longer hold v1 for
   the range bench's v2 ramp, so the bench printed -1 for OTA2's range and the model clipped at a negative
   level and overloaded at every input. That run gave no value, so sign-off did not count the fault as caught.
   The parameter script now stops with a clear error when the range bench finds no knee, and the leak row is
   judged at ss_cold, where OTA1's gain and so the leak are worst on the clean design. The run of 0e99e1b
   caught the fault there with a leak of 0.28 %.

Cascade's second stage
----------------------

Power over the limit with a second DAC logic for y1
   The first cut gave integrator3's Cy3 switches a DAC logic block of their own on the first stage's decision
   and stage 2's phase 2 line, so that the first stage's DAC controls kept their load. The whole-circuit run at
   tt (commit 20698e8, one input of +0.3 and the two stretches) drew 10.005 mW in cascade mode, over the 10 mW
   limit. The copy took 83 uA and its P2 input loaded stage 2's largest driver. Cy3 now takes two inverters a
   line off the first stage's DAC controls (dacbuffer, 15 uA), and the same run with the three inputs drew
   9.69 mW at the zero input in cascade mode and 8.45 mW in second-order mode.

Window short at ss_hot with stage 2 on the first stage's pre-driver nodes
   With stage 2's drivers on the same pre-driver nodes as the first stage's, p2_pre carried twice its load,
   and the clocks bench gave stage 1 a window of 9.189 ns at ss_hot (P2 fell 95 to 134 ps after P2B), while
   stage 2's lines led stage 1's by 10 to 27 ps and P2S lagged by 25 to 35 ps. Resizing four stage 1 gates
   and every stage 2 driver made all rows hold at the four corners (the clocks helper's runs on commit
   436b1a7, with a DAC logic copy on P2S for Cy3).

Stage 2's copy of the DAC controls late against stage 2's lines
   With dacbuffer in place of that DAC logic copy, on the same clock generator, Cy3's lines turned on about
   0.3 ns after stage 1's DP at ss_hot, so stage 2's phase 2 window fell to 8.94 ns, its early-to-late delay
   rose to 0.65 ns and its non-overlap into phase 1 fell to 0.23 ns (clocks bench, four corners, on the
   working tree after commit 734cc22). Stage 2's drivers now sit behind two inverters of their own on the
   pre-driver nodes, which delay them as much as dacbuffer delays Cy3's copy, and the first stage's gates
   are back at their sizes before the cascade, since their pre-driver nodes carry only the small first
   inverters. At ff_cold stage 2's early-to-late delay was then 0.172 ns and its non-overlap 0.279 ns,
   because P2S's heavier line opened late against P2DS and against stage 2's phase 1. Making the phase 1
   pairs slow to close took stage 2's phase 1 window at ss_hot to 9.137 ns, and making P2S's pair fast to
   open took its phase 2 window there to 9.154 ns, since Cy3's copy then set the window's start. P2S's pair
   is now strong on its opening edge by a smaller step, and dacbuffer's inverters are four times the first
   cut's, so the copy lags by about 70 ps at ff_cold (clocks bench at the four corners after each change).

Stage 2's density in the model against the transistors
   In run D (commit b969972) the model's stage-2 density differed from the transistors' by up to 0.0559 (tt,
   zero input), over the 0.02 of the project's row, at 6 of the 12 inputs and corners, while the
   transistors' stage 2 followed the mean of its own sampled input within 0.0028 everywhere. Over 64 cycles
   stage 2's density is (1 + mean u2)/2 with u2 = c (4 v2 - y1), so it reads the mean of v2 over the window.
   At a DC input that mean is set by the limit cycle that the first stage falls into, from -0.041 to +0.054
   at the zero input over the four corners, and the model and the circuit fall into different cycles,
   although their DOUT densities agree within 0.0028. The row stays as written, on the pending list, until
   the comparison is made on what both must share.

Hold deck at the configuration's settings
   The comparator 2 hold deck took 247 s at tt with gear at reltol 1e-4 and a 0.1 ns step limit, for three
   comparators over 65 cycles. Its figures are counts of held bits, and trapezoidal steps at reltol 1e-3 with a
   0.2 ns limit gave the same counts (0, 0 and 32 of 64) in 78 s. The deck runs at those, and its reference
   switch keeps gear at reltol 1e-4 with a 20 ps limit, which the settings check compares.

Decimator
---------

Placement too dense to route cleanly
   A first run of the stock flow at 55 % core utilisation left detailed-routing violations that the run at
   40 % did not. The configuration keeps 40 % (87,461 um2 of core for 2871 cells).

Routing on the platform's own tracks
   With the platform's default tracks, pin access took 161 s and global routing 172 s, against 26 s and 42 s
   with tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which match the cells' grid. The
   configuration makes those tracks (flow/tracks.tcl).

Unknown reading of a known word in the reset test
   Icarus 13 gave $isunknown({data, valid}) as unknown after reset even when every bit was 0 or 1, so the
   reset test checks each output on its own.
