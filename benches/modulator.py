#!/usr/bin/env python3
"""Whole-modulator bench: trim the bias at 27 C, then run ocadelta from a supply ramp with a DC input."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import CYCLES, WARMUP, density, ideal_density, read_wrdata, sample_bits  # noqa: E402
from measure.wake import cycle_means, running_mean, settled_after  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import ParameterError, measure  # noqa: E402
from trim import TrimError, trim  # noqa: E402
from trim.tester import NgspiceTester, trim_sources  # noqa: E402

PERIOD = 1 / 48e6
RAMP = 0.1e-6
CLOCK_START = 0.1e-6
COUNT_START = 0.5e-6
REFERENCES = {"vrefp": 2.0, "vrefn": 1.0, "vcm": 1.5}

# steady state for the wake-up time: every mean over WAKE_CYCLES cycles within these of the final value
# The levels move from cycle to cycle with the bitstream (the supply current by 2.5 %, v1's common mode by
# 10 mV at ff_cold), so they are averaged first.
SETTLED = {"vcmi_v": ("relative", 0.01), "v1_cm_v": ("absolute", 0.01), "v2_cm_v": ("absolute", 0.01),
           "idd_ma": ("relative", 0.02)}
WAKE_CYCLES = 8

# Trapezoidal integration at reltol 2e-3 runs in about half the time of gear at reltol 1e-3; the
# whole-circuit density of both is recorded at every corner by `make settings-check`.
FAST = "reltol=2e-3 klu method=trap"
REFERENCE = "reltol=1e-3 klu method=gear"

DECK = """* ocadelta whole modulator, vin {vin} of full scale, trim code {code:04b}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/ocadelta.spice"

* simulator settings: FAST below, checked against REFERENCE by tools/settings_check.py (doc/settings_check.csv)
.option {options}

* supply, references, input and trim pins through their source impedances, all ramped together from zero
VVDD vdds 0 pwl(0 0 {ramp} {vdd})
RVDD vdds vdd 0.2
VVREFP vrefps 0 pwl(0 0 {ramp} 2.0)
RVREFP vrefps vrefp 20
CVREFP vrefp 0 100p
VVREFN vrefns 0 pwl(0 0 {ramp} 1.0)
RVREFN vrefns vrefn 20
CVREFN vrefn 0 100p
VVCM vcms 0 pwl(0 0 {ramp} 1.5)
RVCM vcms vcm 20
CVCM vcm 0 100p
VINP inps 0 pwl(0 0 {ramp} {vinp})
RINP inps inp 100
VINN inns 0 pwl(0 0 {ramp} {vinn})
RINN inns inn 100

* clock, 48 MHz, 0.2 ns edges
VCLK clks 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n {high} {period})
RCLK clks clk 50

* trim pins and the tester's ITEST channel
{trim_sources}
VITEST itest 0 pwl(0 0 {ramp} 1.0)

XDUT inp inn vrefp vrefn vcm clk t0 t1 t2 t3 itest dout vdd 0 ocadelta
CDOUT dout 0 100f

.control
set num_threads=1
save {saves}
* Every source is 0 V at t = 0, so the powered-down state is every node at 0 V, and uic starts there. An
* operating point there still needed the transient fallback at ss_cold.
tran 0.5n {stop} uic
{writes}
.endc
.end
"""
SAVES = {"stream.txt": "v(clk) v(dout)", "supply.txt": "i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)",
         "levels.txt": "v(xdut.vcmi) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)"}


def write_deck(folder, header, netlist, vdd, vin, code, stop, saves=SAVES, options=FAST):
    """The whole-modulator deck in `folder`; `saves` maps each wrdata file to its vectors."""
    deck = folder / "modulator.sp"
    deck.write_text(DECK.format(options=options, vin=vin, code=code, header=header, netlist=netlist, root=ROOT, vdd=vdd, ramp=RAMP,
                                vinp=1.5 + vin / 2, vinn=1.5 - vin / 2, clock_start=CLOCK_START, high=PERIOD / 2 - 0.2e-9,
                                period=PERIOD, trim_sources=trim_sources(code, vdd, RAMP), stop=stop,
                                saves=" ".join(saves.values()),
                                writes="\n".join(f"wrdata {folder}/{name} {vectors}" for name, vectors in saves.items())))
    return deck


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "modulator.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        raise BenchError(f"ngspice failed; see {deck.parent / 'modulator.log'}")


def run(header, netlist, folder, vdd, vin, options=FAST):
    """Trim, run the whole modulator from power-up with a DC input of `vin` of full scale, and measure it."""
    folder = pathlib.Path(folder)
    figures = {}

    # trim at 27 C and 3.3 V, as the tester does
    try:
        code = trim(NgspiceTester(header, netlist, folder / "trim")).code
    except TrimError as error:
        raise BenchError(f"trim failed: {error}") from None
    figures["code"] = code

    stop = COUNT_START + (WARMUP + CYCLES + 1) * PERIOD
    simulate(write_deck(folder, header, netlist, vdd, vin, code, stop, options=options))

    # bitstream
    time, (clock, dout) = read_wrdata(folder / "stream.txt", 2)
    bits = sample_bits(time, clock, dout, vdd, start=COUNT_START)
    figures["density"] = density(bits)
    figures["density_error"] = abs(figures["density"] - ideal_density(vin))

    # power over the weighed cycles, sources' own sign: positive when they deliver
    time, currents = read_wrdata(folder / "supply.txt", 4)
    window = time >= COUNT_START + WARMUP * PERIOD
    span = time[window][-1] - time[window][0]
    volts = [vdd, REFERENCES["vrefp"], REFERENCES["vrefn"], REFERENCES["vcm"]]
    powers = [-volt * numpy.trapezoid(current[window], time[window]) / span for volt, current in zip(volts, currents)]
    figures["supply_ma"] = -numpy.trapezoid(currents[0][window], time[window]) / span * 1e3
    figures["power_mw"] = sum(powers) * 1e3

    # levels and supply current cycle by cycle from the end of the ramp
    level_time, (vcmi, v1p, v1n, v2p, v2n) = read_wrdata(folder / "levels.txt", 5)
    count = int((stop - RAMP) / PERIOD) - 1
    means = dict(zip(["vcmi_v", "v1_cm_v", "v2_cm_v"],
                     cycle_means(level_time, [vcmi, (v1p + v1n) / 2, (v2p + v2n) / 2], RAMP, PERIOD, count).T))
    means["idd_ma"] = -1e3 * cycle_means(time, [currents[0]], RAMP, PERIOD, count)[:, 0]

    # each level at the first weighed cycle beside its final value, and the wake-up time
    first = int((COUNT_START - RAMP) / PERIOD + WARMUP)
    settled = 0
    for name, (kind, band) in SETTLED.items():
        final = means[name][-16:].mean()
        figures[f"{name}_test"] = means[name][first]
        figures[f"{name}_final"] = final
        averaged = running_mean(means[name], WAKE_CYCLES)
        settled = max(settled, settled_after(averaged, band * abs(final) if kind == "relative" else band) + WAKE_CYCLES)
    figures["wake_us"] = settled * PERIOD * 1e6
    if settled > first:
        raise BenchError(f"the loop settled {settled} cycles after the ramp, after the count began at cycle {first}")
    return figures


def model_density(header, netlist, folder, temp, vin):
    """The model at this corner from rest with the same DC input, weighed over the transistors' cycles."""
    try:
        parameters, figures = measure(header, netlist, folder / "model", temp)
        image = loop.compile_model(folder / "model")
        # the transistors' clock starts at CLOCK_START, and their count at the first edge after COUNT_START
        lead = int((COUNT_START - CLOCK_START) / PERIOD) + 1
        bits, peaks = loop.run(image, parameters, folder / "model" / "record.txt", level=vin,
                               samples=lead + WARMUP + CYCLES)
    except (ParameterError, loop.ModelError) as error:
        raise BenchError(f"model: {error}") from None
    figures["model_density"] = density((bits[lead:] + 1) / 2)
    figures.update({f"model_{name}": value for name, value in peaks.items()})
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vin = float(os.environ.get("SIGNOFF_VIN_DC", "0"))

    # the model's block decks run beside the whole circuit, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        model = pool.submit(model_density, header, netlist, folder, float(os.environ["SIGNOFF_TEMP"]), vin)
        circuit = pool.submit(run, header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), vin)
        try:
            figures, model_figures = circuit.result(), model.result()
        except BenchError as error:
            sys.exit(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    for name, value in model_figures.items():
        print(f"{name} = {value}" if name == "model_code" else f"{name} = {value:.6g}")
    print(f"density_diff = {abs(model_figures['model_density'] - figures['density']):.4f}")


if __name__ == "__main__":
    main()
