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

RESULTS_TABLE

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
rppd) with 20 mismatch samples each, and writes doc/trim_spread.csv. `make tables` writes the gm/ID tables in
doc/gmid/.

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
