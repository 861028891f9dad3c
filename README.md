# ocadelta

ocadelta is a second-order switched-capacitor sigma-delta modulator IP for the motor-current and vibration
channels of an industrial drive chip, on IHP SG13G2 with sg13_hv devices. It turns a fully differential input
in a 1 MHz band into a 1-bit stream at 48 MS/s (oversampling ratio 24), from one supply of 3.0 to 3.6 V over
-40 to 125 C. Full scale is the bench reference, VREFP - VREFN = 1.0 V. Its master bias is trimmed in
production by a 4-bit code that the shipped Python procedure finds on the tester. A static pin CASC adds a
first-order second stage, which makes the loop the first stage of a 2-1 cascade with a second stream DOUT2.
A decimator for the chip's 1.2 V core turns the bitstream into 16-bit words at 4 MS/s.

```
 INP/INN --> integrator1 ---v1--> integrator2 ---v2--+--> comparator ---y1--> outreg --> DOUT
             Cs1 0.25p (also DAC)  Cs2 0.125p,         |    preamp, latch,  |
             Cint1 2 x 0.25p       Cd2 0.141p          |    SR latch        +--> daclogic --> DP, DN (stage 1)
             OTA1, SC CMFB         Cint2 0.25p         |                            |
             (drawn)               OTA2, SC CMFB       |                            +--> dacbuffer --> Cy3 switches
                                                       |
               stage 2, CASC high:                     +--> integrator3 ---v3--> comparator 2 ---y2--> outreg --> DOUT2
                                                            Cs3 0.125p, Cy3 31f,  RUN = CASC        |
                                                            Cd3 0.125p, Cint3 0.5p                  +--> daclogic (y2)
                                                            OTA3, SC CMFB
 VREFP/N --> DAC switches of the three integrators
 VCM ------> CMFB reference, rest level of Cs2, Cd2 and stage 2's capacitors
 CLK ------> clockgen --> P1 P1D P2 P2D and complements (stage 1), P1S P1DS P2S P2DS and complements (stage 2)
 TRIM[3:0] > bias --> ITEST, OTA and comparator currents, VCMI; CASC switches IOTA3 and ICMP2
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = a2 = 0.5 and b2 = 0.5625
(b2/(a1 a2) = 2.25, the best of three recorded attempts on the SNDR). Each integrator samples on phase 1 and
integrates on phase 2, with bottom-plate sampling. All three OTAs are one pMOS-input folded cascode cell with
switched-capacitor common-mode feedback, OTA2 and OTA3 at a third of OTA1's current. The first integrator, with
its OTA, CMFB, switches and capacitors, is drawn and extracted (see Layout below); every other block is a
schematic. model/ocadelta.sv is a real-number SystemVerilog model of both stages whose parameters come from
block simulations at each corner, and rtl/ocadelta_decimator.sv is the decimator.

ocadelta has two modes, chosen by the static pin CASC:

| Mode | CASC | What runs | Output |
|---|---|---|---|
| second order | low | the specified loop; stage 2 has no bias current and DOUT2 is held low | DOUT |
| cascade | high | the loop and a first-order second stage on the loop's quantization error | DOUT and DOUT2 |

In cascade mode integrator3 takes v2, the first stage's decision y1 and its own decision y2:

    v3[n+1] = v3[n] + kv v2[n] - ky y1[n] - k3 y2[n]        y2[n] = sign(v3[n])

with kv = 0.25, ky = 0.0625 and k3 = 0.25, so kv/ky = 1/(a1 a2) = 4 and c = ky/k3 = 1/4. The decimator
forms Y[n] = y1[n-1] + 4 (y2[n] - 2 y2[n-1] + y2[n-2]), in which the first stage's quantization error cancels
and the second stage's is shaped to third order (measure/cascade.py has the same sum for the model). In
second-order mode y2 is constant and Y is DOUT a cycle late, so the decimator needs no mode input. The
decimator of this commit still takes DOUT alone; its cascade form is the next piece of work.

## Results

[The datasheet](doc/datasheet.rst) has every row of the specification with its limit and its figure, the
cascade's own rows, the model's parameters and SNDR at each corner in both modes, the power at each corner in
both modes with each block's current, the decimator's figures, the simulator settings and the main curves.
Its cascade figures come from run E, one run of `.ci/run` on a clean clone of commit f72e83f with a copy of
the shared folder beside it and an empty HOME, on eight cores. Run D, on commit b969972 with the same
circuits and benches, gave the same figures; its planted faults could not be judged, because two fault
builds stopped on a file of the kit's PCell library that Python could not open at that moment, and the same
build ran cleanly on its own afterwards. The whole circuit runs in cascade mode for the rows on DOUT, and the
SNDR row of the specification is taken on the second-order loop with CASC low.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Bias after trim | at most 5 % | 1.90 % | ss_hot corner, 27 C, 3.6 V | schematic |
| Bias after trim, 20 mismatch samples | at most 5 % | 2.75 % | tt, sample 16 | schematic |
| Bias start-up | at most 10 us | 0.28 us | ss_cold, 1 us ramp | schematic |
| OTA DC gain, six states | at least 55 dB | 59.2 dB | ss_cold (OTA2 and OTA3) | extracted OTA |
| OTA phase margin, six states | at least 60 deg | 71.2 deg | ff_cold (OTA3, phase 1) | extracted OTA |
| CM loop phase margin, six states | at least 60 deg | 94.0 deg | ss_cold | extracted OTA |
| First integrator settling to 0.1 % | at most 9 ns | 7.40 ns | ss_hot | extracted integrator1 |
| Comparator, 1 mV resolved | at most 3 ns | 1.40 ns | ss_hot | schematic |
| Density error, whole circuit, at typical | at most 0.02 | 0.0025 | tt, -0.3 | extracted integrator1 |
| Density error, whole circuit | at most 0.02 | 0.0025 | tt, -0.3 | extracted integrator1 |
| Power, cascade mode | at most 10 mW | 9.44 mW | tt, 0 input (8.25 mW in second-order mode) | extracted integrator1 |
| Model against transistors, DOUT's density | at most 0.02 | 0.0028 | tt, -0.3 | model and extracted integrator1 |
| Peak SNDR in the 1 MHz band, second-order loop | at least 56 dB | 50.56 dB, not met | tt | model |
| Decimator testbench and reset test | 0 failures, 0 unknowns | 0, 0 | | RTL in Icarus |
| Decimator route, setup and hold | 0 violations, slack at least 0 | 0, 8.36 ns, 0.105 ns | slow, fast | routed by the stock flow |

The cascade's own rows (project rows in signoff/ocadelta.toml), from the same run:

| Row | Limit | Worst | At |
|---|---|---|---|
| Cascade's peak SNDR in the 1 MHz band, on Y before decimation | at least 56 dB | 63.75 dB at -2 dBFS | ss_hot (model) |
| Stage 2's density against the mean of its sampled input | at most 0.02 | 0.0028 | ss_cold |
| Model against transistors, stage 2's density | at most 0.02 | 0.0559, not met | tt, 0 input |
| DOUT's density in the second-order stretch | at most 0.02 | 0.0015 | ss_hot |
| DOUT's density change when CASC falls | at most 0.02 | 0.0019 | tt |
| DOUT2 high in the second-order stretch | 0 cycles | 0 | every corner |
| IOTA3 and ICMP2 in second-order mode | at most 1 uA | 0.115 uA | ss_hot |
| Stage 2 converting after CASC rises | at most 8 cycles | 6 cycles | ss_hot |
| DOUT2 held over 64 cycles, bias cut, +-5 mV forced | 0 cycles high | 0 | every corner |
| Clock rows on both stages' lines in both modes | as the clock rows | window 9.21 ns, non-overlap 0.301 ns, early-to-late 0.1996 ns, not met | ss_hot, ff_cold |

The second-order loop's SNDR is out of reach for the loop that the specification describes, by analysis and
three recorded attempts ([the SNDR record](doc/sndr.rst)), and the row stays on the pending list with its
figure; the limit is not eased. The cascade clears 56 dB on the model at every corner (63.75 to 65.29 dB),
but its cancellation is not in the decimator yet, so the chip's words still carry the second-order figure.
Two of the cascade's rows are not met and are on the pending list: the model's stage-2 density against the
transistors' (the first stage's limit cycle at a DC input sets stage 2's density, and the model and the
circuit settle into different ones), and stage 2's early-to-late delay at ff_cold, 0.4 ps under its floor.

The table that `signoff run` prints says "met on the schematic" for every row, because each bench holds some
cells that are still schematics (its notes name them). The Source column here and the datasheet say which
view each row's block is in.

The whole circuit runs once a corner: one power-up in cascade mode, then the DC inputs 0, +0.3 and -0.3 of
full scale in turn, each with 16 cycles of warm-up and 64 weighed cycles, then 80 cycles at -0.3 with CASC
low and 24 cycles with CASC high again, and the model runs the same sequence from rest. Each run's log gives
every input's figures on a line of its own, and each block's supply current in both modes.

## CI and its cost

`.ci/run` installs what the project uses and runs `make test`. It must finish within 200 CPU-minutes (user
plus system), because a machine here may have only two cores and CI stops after two hours. Run D, the first
with the cascade, on a clean clone of commit b969972 with a copy of the shared folder beside it and an empty
HOME, on eight cores, took 1174 s (19 min 34 s) and 134.0 CPU-minutes (7979 s user, 61 s system, from
`time`); its two fault builds stopped on a file of the kit's PCell library that Python could not open at that
moment. Run E, on a clean clone of commit f72e83f (which adds only a pending row and documents), the same
way, took 1437 s (23 min 57 s) and 134.2 CPU-minutes (7996 s user, 58 s system): 177 pytest tests passed,
signoff/integrator1.toml ended SIGNOFF PASS, signoff/ocadelta.toml SIGNOFF OPEN with 32 of 35 rows met and
the three others on the pending list, the lock passed and all four planted faults were caught. Its rows gave
the same figures as run D's.

Before the cascade, run B (commit 3dbfc45) took 1160 s and 100.7 CPU-minutes, and run C (commit 4e4bb88)
1209 s and 108.2. The cascade adds about 45 % to the whole circuit's transistors and 104 cycles to each
whole-circuit run, two block decks (integrator2's settling table and the hold deck) and the cascade's sweep
of the SNDR bench.

Three changes brought run B under the aim. The whole-circuit and SNDR benches of a corner share one run of
the model's block decks within a sign-off run (Model in the datasheet). The clocks bench measures its ten
cycles from 0.53 us and stops at 0.8 us, and the settling bench runs its warm-up at a 0.5 ns step limit and
holds the steps at or under 0.1 ns only from 2 ns ahead of the test (Simulation settings in the datasheet).

The wall time of each part's runs in run D, summed from the times of the files in their run folders (each run
is one ngspice thread, so this is close to its CPU time, and the flow runs on two), beside run B's and the
plan's budget:

| Part | Runs | Minutes in run D | Run B | Budget |
|---|---|---|---|---|
| Whole circuit, three inputs and both modes a run, with trim and model | 4 | 62.3 | 31.3 | 100 |
| Model's block decks, shared by the whole-circuit and SNDR benches | 4 | 17.5 | 11.4 | inside the lines around it |
| SNDR, both modes (its run folders, waits for the shared decks included) | 4 | 26.5 | 4.0 | 20 |
| Clock rows, both stages and both modes | 4 | 13.4 | 8.6 | 8 |
| Settling | 4 | 7.2 | 7.9 | 16 |
| Logic and flow | 2 | 6.0 | 7.8 | 13 |
| Comparator offset, 30 samples | 30 | 6.4 | 7.1 | 15 |
| Trim, OTA, comparator, start-up, range | 49 | 9.1 | 10.9 | 15 |
| Comparator 2 hold | 4 | 5.5 | | inside the line above |

Each whole-circuit run's minutes are those of its circuit, beside which its model ran, or waited while the
SNDR bench of its corner ran the block decks. The clock rows and the SNDR bench are over the plan's lines and
the whole is well under 200.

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
| VREFP, VREFN | reference | 2.0 V and 1.0 V from the bench |
| VCM | reference | 1.5 V from the bench |
| TRIM3..TRIM0 | digital in | static VDD CMOS, binary-weighted |
| CASC | digital in | static VDD CMOS; high runs stage 2 (cascade mode), low holds it unbiased |
| ITEST | analog out | 10 uA at target, sourced into a pin held between 0.5 and 2.0 V |
| DOUT | digital out | first stage's bitstream, VDD CMOS |
| DOUT2 | digital out | stage 2's bitstream, VDD CMOS, held low while CASC is low |

The operating conditions are in [the datasheet](doc/datasheet.rst).

## Production trim

The master current is trimmed by (45 + 2 code)/60 of the untrimmed master, 0.75 to 1.25 in steps of about
3.3 %. The tester runs `python3 -m trim --die ID --log trim_log.csv` at 27 C and 3.3 V. The procedure reads ITEST
at code 1000, searches from the MSB, takes the nearer of the two codes around 10 uA, checks that both
neighbouring codes step the way the mirror does and reads the final code again. Only a part within 5 % of
target gets a record (die, code, ITEST before and after). A reading that is not finite or lies outside 6 to
16 uA is taken again once; a second bad reading, a wrong step or a final error over 5 % ends the run with a
non-zero exit and leaves the log untouched. The procedure ships with an ngspice tester (`trim/tester.py`), which
the benches use and which averages each reading from 8 to 10 us after a 1 us supply ramp; a production tester
implements `set_code` and `read_itest` for its own instruments.

## Using the repository

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make modulator` | runs the whole modulator at typical from power-up in cascade mode through the DC inputs 0, +0.3 and -0.3 of full scale in turn (`VIN="-0.8"` for others), then the second-order stretch and the return to cascade mode, with integrator1 extracted, and beside it the block decks and the model at the same corner and sequence; it says what it runs first, then prints nothing until the end, when it gives each input's density from both, stage 2's figures, the power and each block's current in both modes and the model's parameters (the tt run of run D took about 16 minutes of circuit while the rest of CI shared the machine) |
| `make test` | builds the layout and its extraction, runs the pytest suite and `signoff run` on every configuration in signoff/ |

The other targets:

| Target | What it does |
|---|---|
| `make layout` | draws integrator1 into build/layout/integrator1.gds |
| `make extract` | extracts the drawn integrator1 and OTA with `signoff extract` and merges each device's fingers into build/merged/, which the benches simulate |
| `make sndr` | the model's SNDR over input level at ss_hot, after the block decks that give its parameters there (about 7 minutes) |
| `make logic` | the decimator's self-checking testbench and reset test in Icarus (about 20 s) |
| `make flow` | the decimator through the stock OpenROAD flow, timed at the slow and fast corners (about 8 minutes) |
| `make plots` | writes the PNG plots in doc/plots/, the layout one rendered from the GDS |
| `make offset-spread` | the whole circuit at tt, DC input 0, five mismatch samples, into doc/offset_spread.csv |
| `make settings-check` | every bench that runs at cheaper settings in CI beside the settings it was checked against, at every corner, with both figures and their CPU time, into doc/settings_check.csv |
| `make wake-range` | the whole circuit from its own power-up at -0.8, -0.5, 0, +0.5 and +0.8 of full scale at every corner, with the wake-up time of each, into doc/wake_range.csv |
| `make trim-spread` | trim at the kit's mixed MOS and resistor pairings, into doc/trim_spread.csv |
| `make crossed` | every block bench once at the ten crossed corners of sweeps/corners.toml, outside CI, with the tables left in build/crossed/ (the runs behind the datasheet's section Crossed corners took about two and a half hours on 8 cores, in parts) |
| `make tables` | the gm/ID tables in doc/gmid/ |

`make trim-spread` trims the bias at the kit's mixed MOS and resistor pairings (ff with wcs rppd, ss with bcs
rppd) with 20 mismatch samples each, once at 27 C and 3.3 V, and measures every output at 3.0, 3.3 and 3.6 V
with that code, each output loaded by its block's own input device. Its last run, recorded in
doc/trim_spread.csv, trimmed all 40 samples, with a worst output error of 3.61 % (untrimmed from -15.46 % to
+26.59 %).

The project needs ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib,
gdstk and KLayout's Python module (requirements.txt), Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2 platform), and the sign-off command `signoff`, which runs the
benches at every corner, runs DRC, LVS and extraction with the kit's decks, and judges each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which also names every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `ocadelta` |
| layout/ | the layout script of integrator1, its device helpers, the finger merge and the PNG renderer |
| benches/ | ngspice decks and the command benches (trim, modulator, SNDR, trimmed block benches, the OTA's loop networks, the decimator's testbenches and flow script) |
| model/ | the real-number model of the loop, its stimulus, the Icarus driver and the script that turns block simulations into its parameters |
| rtl/ | the decimator |
| flow/ | the decimator's configuration and constraints for the stock OpenROAD flow |
| trim/ | the production trim procedure and its ngspice tester |
| measure/ | bitstream density, the wake-up time, SNDR and the decimator's bit-true reference |
| signoff/ | the sign-off configurations, the equal copy of the specification's limits, the pending list |
| sweeps/ | the crossed corners and the configurations that run the benches there, outside CI |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| tools/ | gm/ID tables, plots, the decimator's FIR taps, and the trim-spread, offset-spread, settings-check and wake-range runs |
| doc/ | datasheet, SNDR record, design review, failures, gm/ID tables, plots and the recorded spreads |
