# ocadelta

ocadelta is a second-order switched-capacitor sigma-delta modulator IP for the motor-current and vibration
channels of an industrial drive chip, on IHP SG13G2 with sg13_hv devices. It turns a fully differential input
in a 1 MHz band into a 1-bit stream at 48 MS/s (oversampling ratio 24), from one supply of 3.0 to 3.6 V over
-40 to 125 C. Full scale is the bench reference, VREFP - VREFN = 1.0 V. Its master bias is trimmed in
production by a 4-bit code that the shipped Python procedure finds on the tester.

```
 INP/INN --> integrator1 ---v1--> integrator2 ---v2--> comparator ---y--> outreg --> DOUT
             Cs1 0.25p (also DAC)  Cs2 0.25p, Cd2 0.25p  preamp, latch,     |
             Cint1 0.5p            Cint2 0.5p            SR latch           |
             OTA1, SC CMFB         OTA2, SC CMFB                            |
 VREFP/N --> DAC switches of both integrators <---- daclogic (y and phase 2) <--+
 VCM ------> CMFB reference, rest level of Cs2 and Cd2
 CLK ------> clockgen --> P1 P1D P2 P2D and complements --> switches, latch
 TRIM[3:0] > bias --> ITEST, OTA and comparator currents, VCMI
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = a2 = 0.5 and b2 = 0.5, so the noise
transfer is (1 - z^-1)^2. Each integrator samples on phase 1 and integrates on phase 2, with bottom-plate
sampling. Both OTAs are one pMOS-input folded cascode cell with switched-capacitor common-mode feedback, OTA2
at a third of OTA1's current.

## Results

Every figure below comes from one `signoff run signoff/ocadelta.toml` through `.ci/run` on a clean clone of
commit a457b6b, on the schematic (no block is drawn yet), at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C),
ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C) with wcs passives at the slow corners and bcs at the fast one.
The worst corner is given. The verdict of that run was SIGNOFF OPEN: every row with a figure below is met,
and the rows not measured yet are the ones that failed, each on the pending list.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Bias after trim, worst of ITEST, IOTA1, IOTA2, ICMP | at most 5 % | 1.90 % | ss_hot corner, 27 C, 3.6 V | schematic |
| Bias after trim, 20 mismatch samples | at most 5 % | 2.76 % | tt, sample 16 | schematic |
| ITEST before trim, code 1000 (reported) | none | -9.6 % to +20.7 % | ss at 3.0 V, ff at 3.6 V, both at 27 C | schematic |
| ITEST drift from 27 C at the trimmed code (reported) | none | +25.2 % at 125 C, -13.7 % at -40 C | ss at 3.0 V | schematic |
| Bias start-up after the supply ramp | at most 10 us | 0.28 us | ss_cold, 1 us ramp | schematic |
| OTA DC gain | at least 55 dB | 59.2 dB | ss_cold | schematic (extraction pending) |
| OTA phase margin, both OTAs in both phases | at least 60 deg | 72.9 deg | ff_cold | schematic (extraction pending) |
| CM loop phase margin | at least 60 deg | 96.6 deg | ss_cold | schematic (extraction pending) |
| First integrator settling to 0.1 % | at most 9 ns | 8.62 ns | ss_hot | schematic (extraction pending) |
| Comparator, 1 mV resolved | at most 3 ns | 1.28 ns | ss_hot | schematic |
| Comparator offset, 3 sigma of 30 samples (reported) | none | -22.4 / +23.7 mV | tt | schematic |
| Density error, whole circuit, 0 and +-0.3 of full scale | at most 0.02 | 0.0007 | tt and ss_cold, +0.3 | schematic |
| Power from VDD and the references | at most 10 mW | 5.19 mW | tt, 0 input | schematic |
| Model against transistors, density | at most 0.02 | not measured | | pending, no model yet |
| Peak SNDR in the 1 MHz band | at least 56 dB | not measured | | pending, no model yet |
| Decimator bench, reset, route and slack | see the limits | not measured | | pending, no decimator yet |

The trim codes that the procedure chose in that run were 0111 at tt, 1011 at both ss corners and 0011 at
ff_cold. The whole-circuit density was within 0.0007 of the input at all twelve points (four corners, three
inputs).

A whole-circuit run covers 164 clock cycles and took 777 to 792 s at tt in that run, about 4.8 s a cycle,
with eight runs sharing eight cores. The benches add estimated wire loads on the nets between blocks (the top
`ocadelta` carries them); the wire load on each virtual ground (5 fF) is in the block benches only, until the
extraction of integrator1 gives the real one. In six of the twelve whole-circuit runs the operating point at
t = 0, where VDD is still 0 V while the references are up, converged only through ngspice's transient fallback.
The record starts from that powered-down state either way.

![ITEST against trim code](doc/plots/trim_codes.png)

![Integrator outputs and DOUT](doc/plots/loop_waves.png)

Both plots are written by `make plots` (tools/plots.py) at tt on the schematic.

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
| `make modulator` | runs the whole modulator at typical with a DC input of 0.3 of full scale (`VIN=-0.3` for another) and prints its density and power |
| `make test` | runs the pytest suite and `signoff run` on every configuration in signoff/ |

`make trim-spread` trims the bias at the kit's mixed MOS and resistor pairings (ff with wcs rppd, ss with bcs
rppd) with 20 mismatch samples each, once at 27 C and 3.3 V, and measures every output at 3.0, 3.3 and 3.6 V
with that code. Its last run, recorded in doc/trim_spread.csv, trimmed all 40 samples, with a worst output
error of 3.58 % (untrimmed from -15.5 % to +26.6 %). `make tables` writes the gm/ID tables in doc/gmid/.

The project needs ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and the
sign-off command `signoff`, which runs the benches at every corner and judges each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which also names every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `ocadelta` |
| benches/ | ngspice decks and the command benches (trim, modulator, trimmed block benches) |
| trim/ | the production trim procedure and its ngspice tester |
| measure/ | bitstream density |
| signoff/ | the sign-off configuration, the equal copy of the specification's limits, the pending list |
| tests/ | pytest tests; tests/faults/ holds the planted faults |
| tools/ | gm/ID tables and the trim-spread run |
| doc/ | design review, failures, gm/ID tables, trim spread |
