# ocadelta

ocadelta is a second-order switched-capacitor sigma-delta modulator IP for the motor-current and vibration
channels of an industrial drive chip, on IHP SG13G2 with sg13_hv devices. It turns a fully differential input
in a 1 MHz band into a 1-bit stream at 48 MS/s (oversampling ratio 24), from one supply of 3.0 to 3.6 V over
-40 to 125 C. Full scale is the bench reference, VREFP - VREFN = 1.0 V. Its master bias is trimmed in
production by a 4-bit code that the shipped Python procedure finds on the tester.

```
 INP/INN --> integrator1 ---v1--> integrator2 ---v2--> comparator ---y--> outreg --> DOUT
             Cs1 0.25p (also DAC)  Cs2 0.25p, Cd2 0.25p  preamp, latch,     |
             Cint1 2 x 0.25p       Cint2 0.5p            SR latch           |
             OTA1, SC CMFB         OTA2, SC CMFB                            |
             (drawn)                                                        |
 VREFP/N --> DAC switches of both integrators <---- daclogic (y and phase 2) <--+
 VCM ------> CMFB reference, rest level of Cs2 and Cd2
 CLK ------> clockgen --> P1 P1D P2 P2D and complements --> switches, latch
 TRIM[3:0] > bias --> ITEST, OTA and comparator currents, VCMI
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = a2 = 0.5 and b2 = 0.5, so the noise
transfer is (1 - z^-1)^2. Each integrator samples on phase 1 and integrates on phase 2, with bottom-plate
sampling. Both OTAs are one pMOS-input folded cascode cell with switched-capacitor common-mode feedback, OTA2
at a third of OTA1's current. The first integrator, with its OTA, CMFB, switches and capacitors, is drawn
(see Layout below); every other block is a schematic so far.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 17529f2, with nothing beside it
but the shared folder and an empty HOME; it took 1735 s (28 min 55 s) on eight cores. The corners are tt (3.3
V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with wcs passives at the
slow corners and bcs at the fast one. The worst corner is given. `signoff run signoff/integrator1.toml` ended
SIGNOFF PASS, `signoff run signoff/ocadelta.toml` SIGNOFF OPEN: every row with a figure below is met, both
planted faults were caught, and the rows not measured yet are the ones that failed, each on the pending list.
The 45 pytest tests passed. A later run of `.ci/run` on commit 7ab34e2, in a fresh clone with nothing beside
it (so sign-off had no lock to compare), took 1586 s, passed 64 pytest tests and gave the same table of
figures.

The Source column says what was simulated. "Extracted" means that the bench held integrator1 as Magic's
capacitance-only extraction of the drawn cell (with each device's fingers merged back into one instance,
`make extract`), and the OTA rows the extraction of the drawn OTA cell; every other block in those benches is
still its schematic, and the wires between blocks are the top's estimates (15 fF on v1, 10 fF on v2, 30 fF on
each phase line, 20 fF on each DAC line). signoff's table calls every row "met on the schematic" as soon as a
bench holds any schematic cell; the run folders' netlists show the extracted integrator1 and OTA in those
benches.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Bias after trim, worst of ITEST, IOTA1, IOTA2, ICMP | at most 5 % | 1.90 % | ss_hot corner, 27 C, 3.6 V | schematic |
| Bias after trim, 20 mismatch samples | at most 5 % | 2.75 % | tt, sample 16 | schematic |
| ITEST before trim, code 1000 (reported) | none | -9.6 % to +20.7 % | ss at 3.0 V, ff at 3.6 V, both at 27 C | schematic |
| ITEST drift from 27 C at the trimmed code (reported) | none | +25.2 % at 125 C, -13.7 % at -40 C | ss at 3.0 V | schematic |
| Bias start-up after the supply ramp | at most 10 us | 0.27 us | ss_cold, 1 us ramp | schematic |
| OTA DC gain | at least 55 dB | 59.2 dB | ss_cold (OTA2) | extracted OTA |
| OTA phase margin, both OTAs in both phases | at least 60 deg | 71.8 deg | ff_cold (OTA2, phase 1) | extracted OTA, integrator1's wiring |
| CM loop phase margin | at least 60 deg | 92.5 deg | ss_cold | extracted OTA, integrator1's wiring |
| First integrator settling to 0.1 % | at most 9 ns | 7.53 ns | ss_hot, phase 2 | extracted integrator1 |
| Comparator, 1 mV resolved | at most 3 ns | 1.28 ns | ss_hot | schematic |
| Comparator offset, 3 sigma of 30 samples (reported) | none | -22.5 / +23.8 mV | tt | schematic |
| Density error, whole circuit, 0 and +-0.3 of full scale | at most 0.02 | 0.0014 | ss_cold, -0.3 | extracted integrator1 |
| Power from VDD and the references | at most 10 mW | 7.20 mW | tt, 0 input | extracted integrator1 |
| Integration window, either phase | at least 9.2 ns (plan) | 9.325 ns | ss_hot | extracted integrator1 in the top |
| Non-overlap between phases | 0.3 to 0.6 ns (plan) | 0.315 / 0.561 ns | ff_cold / ss_hot | extracted integrator1 in the top |
| Early to late phase, DAC logic included | 0.2 to 0.5 ns (plan) | 0.221 / 0.386 ns | ff_cold / ss_hot | extracted integrator1 in the top |
| OTA1 output range, a side, integrator1 step at 90 % | at least 0.9 V (plan) | 0.940 V | ss_hot | extracted integrator1 |
| OTA2 output range, a side (reported) | none | 1.136 V | ss_hot | extracted integrator1 |
| Model against transistors, density | at most 0.02 | not measured | | pending, no model yet |
| Peak SNDR in the 1 MHz band | at least 56 dB | not measured | | pending, no model yet |
| Decimator bench, reset, route and slack | see the limits | not measured | | pending, no decimator yet |

The rows marked (plan) are the project's own, from the plan's timing table and its output-range check; the
others are the specification's. The trim codes that the procedure chose were 0111 at tt, 1011 at both ss
corners and 0011 at ff_cold.

**Schematic and extraction.** The OTA and settling rows on integrator1 and the OTA cell drawn and extracted,
against the same benches with every cell's schematic (`signoff sim signoff/ocadelta.toml ota settling
--schematic`, run outside CI on the circuits of that commit):

| Corner | OTA gain, dB | OTA PM, deg | CM PM, deg | Settling, phase 2 / phase 1, ns | Folding poles, OTA1 / OTA2, MHz |
|---|---|---|---|---|---|
| tt | 61.5 / 61.5 | 70.6 / 72.7 | 100.2 / 93.4 | 5.44 / 4.95 against 6.17 / 5.03 | 858 / 493 against 858 / 487 |
| ss_hot | 62.0 / 62.0 | 71.8 / 73.5 | 99.8 / 93.2 | 6.75 / 6.23 against 7.53 / 6.39 | 826 / 478 against 815 / 465 |
| ss_cold | 59.2 / 59.2 | 70.3 / 72.4 | 98.3 / 92.5 | 6.46 / 5.51 against 7.25 / 5.59 | 834 / 474 against 829 / 467 |
| ff_cold | 61.1 / 61.1 | 69.4 / 71.8 | 100.6 / 93.6 | 4.72 / 4.33 against 5.41 / 4.38 | 868 / 499 against 878 / 500 |

Each cell gives the schematic first and the extraction second; each OTA column is the worst of both OTAs in
both phases. The extraction adds about 0.8 ns to phase-2 settling: the summing-node and output wiring lowers
the feedback factor and adds load, which also lowers the crossover (at ff_cold from 98-287 MHz on the
schematic to 84-239 MHz over the four OTA states) and so raises the differential phase margin by about 2
degrees. The folding poles move by under 3 %, as the folding nodes lie inside the OTA cell with short wiring.
Every row holds on the extraction at every corner.

**Output range.** OTA2's range of 1.136 V a side at ss_hot lies under the 1.16 V a side that the plan expects
v2 to reach at -1.5 dBFS (R17 of the second plan review), so the model will clip v2 near the peak input. The
same run shows each integrator's step short of ideal well inside its range: integrator1's at 0.97 of ideal at
0.72 V a side and integrator2's at 0.98 at 0.61 V a side (range bench, ss_hot, integrator1 extracted), which
the model's coefficients will take from block simulations.

**Levels at the test.** Every bench that holds the bias block prints its bias currents and common-mode
levels at the test beside their final values. In the settling bench at ss_hot, VCMI was 0.987 V at the test
and 0.997 V at the end, OTA1 drew 958 uA (947 uA at the end), and its bias input 12.59 uA (12.47 uA). In the
whole-circuit runs VCMI was within 0.0022 V of its final value when the count began, at every corner and input.

**Wake-up.** From the end of the 0.1 us supply ramp, with the references, VCM, the input and the trim pins
ramped with VDD through their source impedances, the loop reaches its steady state (8-cycle running means of
VCMI within 1 %, of both integrators' common modes within 10 mV and of the supply current within 2 % of their
final values) in 0.52 us at ff_cold to 0.65 us at ss_hot. Every source is at 0 V at t = 0, so each run starts
from the powered-down state.

**Whole-circuit run time.** A whole-circuit run covers 169 clock cycles (3.52 us) with integrator1 extracted
and took 248 to 317 s in that run, 1.5 to 1.9 s a cycle, with twelve runs sharing eight cores. The bench uses
trapezoidal integration at reltol 2e-3; `make settings-check` runs it against gear at reltol 1e-3 at every
corner at +0.3 of full scale, and its last run, on the tree of commit 17529f2, in doc/settings_check.csv, gave:

| Corner | Gear, reltol 1e-3 | Trapezoidal, reltol 2e-3 | Difference | Time, gear / trapezoidal |
|---|---|---|---|---|
| tt | 0.6490 | 0.6490 | +0.0000 | 661 / 334 s |
| ss_hot | 0.6500 | 0.6490 | -0.0010 | 591 / 294 s |
| ss_cold | 0.6495 | 0.6493 | -0.0002 | 693 / 341 s |
| ff_cold | 0.6493 | 0.6493 | +0.0000 | 647 / 333 s |

The ideal density is 0.6500. The faster settings move the density by at most 0.0010, a twentieth of the 0.02
limit, and halve the time (eight runs on six workers, trim included).

**Offset with mismatch.** `make offset-spread` runs the whole circuit at tt with a DC input of 0 on five
fixed-seed mismatch samples, integrator1 extracted. Its last run, in doc/offset_spread.csv, on the circuits of
commit 17529f2 but with the bench still starting from an operating point (before uic), gave density errors of
0.0010, 0.0014, 0.0029, 0.0002 and 0.0014, input-referred offsets of -1.9, +2.9, -5.8, +0.5 and -2.9 mV. The
comparator's own offset is the reported row above.

![ITEST against trim code](doc/plots/trim_codes.png)

![Integrator outputs and DOUT](doc/plots/loop_waves.png)

Both plots are written by `make plots` (tools/plots.py) at tt, the waveforms with integrator1 extracted.

## Layout

`make layout` draws integrator1 from the schematics' sizes with layout/integrator1.py (gdstk, the kit's
PCells through KLayout's Python module for single devices, placed and wired by the script) and writes
build/layout/integrator1.gds; no GDS is committed. The OTA is a cell of its own (87.6 x 79.8 um) inside
integrator1 (246.2 x 105.2 um). The OTA's input pair is a common-centroid quad, its mirrors and cascodes are
interdigitated rows with dummies, and Cs1 and the two Cint1 units of each side form one common-centroid array
of 0.25 pF MIM units inside a ring of shorted dummies. Ports are labelled on metal in the top cell.

![integrator1 layout](doc/plots/integrator1_layout.png)

signoff/integrator1.toml runs DRC (the kit's KLayout deck), LVS (Magic and Netgen) and capacitance-only
extraction on the drawn cells, with the OTA's DC gain on its extraction alone as its one row (61.5 dB at
ss_cold, the worst of the four corners, with an ideal 10 uA bias), and a planted fault: the via stack from the
positive summing line to the OTA's input left out of the script, which LVS of integrator1 catches. In the run
above it ended SIGNOFF PASS. The extraction adds 28.6 fF on SUMP, 31.0 fF on SUMN, 42.7 fF on OUTP and 41.8 fF
on OUTN outside the OTA cell; the OTA bench takes these from the extraction at run time (benches/loopnets.py).
The layout PNG is rendered from the GDS by KLayout (`make plots`).

## Pins

| Pin | Kind | Level or value |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLK | digital in | 48 MHz, VDD CMOS, 50 % duty |
| INP, INN | analog in | common mode VCM, +-1.0 V differential at full scale |
| VREFP, VREFN | reference in | 2.0 V and 1.0 V |
| VCM | reference in | 1.5 V |
| TRIM3..TRIM0 | digital in | static VDD CMOS, binary-weighted, TRIM3 the MSB |
| ITEST | analog out | 10 uA at target, sourced into a pin held between 0.5 and 2.0 V |
| DOUT | digital out | bitstream, changes just after CLK falls, one cycle late |

## Production trim

The master current is trimmed by (45 + 2 code)/60 of the untrimmed master, 0.75 to 1.25 in steps of about
3.3 %. The tester runs `python3 -m trim --die ID --log trim_log.csv` at 27 C and 3.3 V. The procedure reads ITEST
at code 1000, searches from the MSB, takes the nearer of the two codes around 10 uA, checks that both
neighbouring codes step the way the mirror does and reads the final code again. Only a part within 5 % of
target gets a record (die, code, ITEST before and after). A reading that is not finite or lies outside 6 to
16 uA is taken again once; a second bad reading, a wrong step or a final error over 5 % ends the run with a
non-zero exit and leaves the log untouched. The procedure ships with an ngspice tester (`trim/tester.py`), which
the benches use; a production tester implements `set_code` and `read_itest` for its own instruments.

## Using the repository

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make modulator` | runs the whole modulator at typical with a DC input of 0.3 of full scale (`VIN=-0.3` for another) and prints its density and power, with integrator1 extracted |
| `make test` | builds the layout and its extraction, runs the pytest suite and `signoff run` on every configuration in signoff/ |

The other targets:

| Target | What it does |
|---|---|
| `make layout` | draws integrator1 into build/layout/integrator1.gds |
| `make extract` | extracts the drawn integrator1 and OTA with `signoff extract` and merges each device's fingers into build/merged/, which the benches simulate |
| `make plots` | writes the PNG plots in doc/plots/, the layout one rendered from the GDS |
| `make offset-spread` | the whole circuit at tt, DC input 0, five mismatch samples, into doc/offset_spread.csv |
| `make settings-check` | the whole circuit at every corner at the bench's simulator settings and at tighter ones, into doc/settings_check.csv |
| `make trim-spread` | trim at the kit's mixed MOS and resistor pairings, into doc/trim_spread.csv |
| `make tables` | the gm/ID tables in doc/gmid/ |

`make trim-spread` trims the bias at the kit's mixed MOS and resistor pairings (ff with wcs rppd, ss with bcs
rppd) with 20 mismatch samples each, once at 27 C and 3.3 V, and measures every output at 3.0, 3.3 and 3.6 V
with that code, each output loaded by its block's own input device. Its last run, recorded in
doc/trim_spread.csv, trimmed all 40 samples, with a worst output error of 3.61 % (untrimmed from -15.46 % to
+26.59 %).

The project needs ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib,
gdstk and KLayout's Python module (requirements.txt), and the sign-off command `signoff`, which runs the
benches at every corner, runs DRC, LVS and extraction with the kit's decks, and judges each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which also names every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `ocadelta` |
| layout/ | the layout script of integrator1, its device helpers, the finger merge and the PNG renderer |
| benches/ | ngspice decks and the command benches (trim, modulator, trimmed block benches, the OTA's loop networks) |
| trim/ | the production trim procedure and its ngspice tester |
| measure/ | bitstream density and the wake-up time |
| signoff/ | the sign-off configurations, the equal copy of the specification's limits, the pending list |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| tools/ | gm/ID tables, plots, and the trim-spread, offset-spread and settings-check runs |
| doc/ | design review, failures, gm/ID tables, plots and the recorded spreads |
