#!/usr/bin/env python3
"""Whole-modulator bench: trim the bias at 27 C, then run ocadelta from a supply ramp with a DC input."""
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import CYCLES, WARMUP, density, ideal_density, read_wrdata, sample_bits  # noqa: E402
from trim import TrimError, trim  # noqa: E402
from trim.tester import NgspiceTester  # noqa: E402

PERIOD = 1 / 48e6
CLOCK_START = 0.1e-6
COUNT_START = 0.5e-6
REFERENCES = {"vrefp": 2.0, "vrefn": 1.0, "vcm": 1.5}

DECK = """* ocadelta whole modulator, vin {vin} of full scale, trim code {code:04b}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/ocadelta.spice"

* At reltol 1e-4 and 50 ps steps one run took 58 minutes at tt and its density at +0.3 of full scale
* was within 0.0002 of the run with these settings, which takes about 12 minutes.
.option reltol=1e-3 klu

* supply, references and input through their source impedances
VVDD vdds 0 pwl(0 0 0.1u {vdd})
RVDD vdds vdd 0.2
VVREFP vrefps 0 2.0
RVREFP vrefps vrefp 20
CVREFP vrefp 0 100p
VVREFN vrefns 0 1.0
RVREFN vrefns vrefn 20
CVREFN vrefn 0 100p
VVCM vcms 0 1.5
RVCM vcms vcm 20
CVCM vcm 0 100p
VINP inps 0 {vinp}
RINP inps inp 100
VINN inns 0 {vinn}
RINN inns inn 100

* clock, 48 MHz, 0.2 ns edges
VCLK clks 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n {high} {period})
RCLK clks clk 50

* trim pins and the tester's ITEST channel
{trim_sources}
VITEST itest 0 1.0

XDUT inp inn vrefp vrefn vcm clk t0 t1 t2 t3 itest dout vdd 0 ocadelta
CDOUT dout 0 100f

.control
set num_threads=1
save {saves}
tran 0.5n {stop}
{writes}
.endc
.end
"""
SAVES = {"stream.txt": "v(clk) v(dout)", "supply.txt": "i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)"}


def write_deck(folder, header, netlist, vdd, vin, code, stop, saves=SAVES):
    """The whole-modulator deck in `folder`; `saves` maps each wrdata file to its vectors."""
    trim_sources = "\n".join(f"VT{bit} ts{bit} 0 {vdd if code >> bit & 1 else 0}\nRT{bit} ts{bit} t{bit} 1k" for bit in range(4))
    deck = folder / "modulator.sp"
    deck.write_text(DECK.format(vin=vin, code=code, header=header, netlist=netlist, root=ROOT, vdd=vdd,
                                vinp=1.5 + vin / 2, vinn=1.5 - vin / 2, clock_start=CLOCK_START, high=PERIOD / 2 - 0.2e-9,
                                period=PERIOD, trim_sources=trim_sources, stop=stop,
                                saves=" ".join(saves.values()),
                                writes="\n".join(f"wrdata {folder}/{name} {vectors}" for name, vectors in saves.items())))
    return deck


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "modulator.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        sys.exit(f"ngspice failed; see {deck.parent / 'modulator.log'}")
    if "Transient op finished" in log:
        print("note: the operating point converged only by the transient fallback", file=sys.stderr)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ.get("SIGNOFF_VIN_DC", "0"))

    # trim at 27 C and 3.3 V, as the tester does
    try:
        code = trim(NgspiceTester(header, netlist, folder / "trim")).code
    except TrimError as error:
        sys.exit(f"trim failed: {error}")
    print(f"code = {code}")

    stop = COUNT_START + (WARMUP + CYCLES + 1) * PERIOD
    simulate(write_deck(folder, header, netlist, vdd, vin, code, stop))

    # bitstream
    time, (clock, dout) = read_wrdata(folder / "stream.txt", 2)
    bits = sample_bits(time, clock, dout, vdd, start=COUNT_START)
    measured = density(bits)
    print(f"density = {measured:.4f}")
    print(f"density_error = {abs(measured - ideal_density(vin)):.4f}")

    # power over the weighed cycles, sources' own sign: positive when they deliver
    time, currents = read_wrdata(folder / "supply.txt", 4)
    window = time >= COUNT_START + WARMUP * PERIOD
    span = time[window][-1] - time[window][0]
    volts = [vdd, REFERENCES["vrefp"], REFERENCES["vrefn"], REFERENCES["vcm"]]
    powers = [-volt * numpy.trapezoid(current[window], time[window]) / span for volt, current in zip(volts, currents)]
    print(f"supply_ma = {-numpy.trapezoid(currents[0][window], time[window]) / span * 1e3:.4f}")
    print(f"power_mw = {sum(powers) * 1e3:.4f}")


if __name__ == "__main__":
    main()
