#!/usr/bin/env python3
"""Whole-modulator bench: trim at 27 C, power up once, then run each DC input of SIGNOFF_VIN_DC in turn."""
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import CYCLES, WARMUP, MeasureError, density, ideal_density, read_wrdata, sample_bits  # noqa: E402
from measure.wake import cycle_means, settled_cycle  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import ParameterError, shared, source  # noqa: E402
from trim import TrimError, trim  # noqa: E402
from trim.tester import NgspiceTester, trim_sources  # noqa: E402

PERIOD = 1 / 48e6
RAMP = 0.1e-6
CLOCK_START = 0.1e-6
COUNT_START = 0.7e-6
INPUT_EDGE = 1e-9
REFERENCES = {"vrefp": 2.0, "vrefn": 1.0, "vcm": 1.5}

# first rising CLK edge (mid-supply, 0.1 ns into the pulse's edge) after COUNT_START, counted from CLOCK_START
FIRST_EDGE = math.ceil((COUNT_START - CLOCK_START - 0.1e-9) / PERIOD)

# steady state: the running mean of each level within these of its value over the weighed cycles, beyond the
# ripple that the bit pattern leaves there (the supply current moves by 2.5 % with the bits, v1's common mode by
# 10 mV at ff_cold, and v2's wanders by 10 to 15 mV at 0.8 of full scale)
SETTLED = {"vcmi_v": ("relative", 0.01), "v1_cm_v": ("absolute", 0.01), "v2_cm_v": ("absolute", 0.01),
           "idd_ma": ("relative", 0.02)}
WAKE_CYCLES = 8

# Trapezoidal integration at reltol 2e-3 runs in about half the time of gear at reltol 1e-3; the
# whole-circuit density of both is recorded at every corner by `make settings-check`.
FAST = "reltol=2e-3 klu method=trap"
REFERENCE = "reltol=1e-3 klu method=gear"

DECK = """* ocadelta whole modulator, inputs {inputs} of full scale, trim code {code:04b}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/ocadelta.spice"

* simulator settings: FAST below, checked against REFERENCE by tools/settings_check.py (doc/settings_check.csv)
.option {options}

* supply, references and trim pins through their source impedances, all ramped together from zero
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

* input, ramped with the supply, then each DC level in turn with 1 ns edges in phase 2
VINP inps 0 pwl({inp})
RINP inps inp 100
VINN inns 0 pwl({inn})
RINN inns inn 100

* clock, 48 MHz, 0.2 ns edges
VCLK clks 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n {high} {period})
RCLK clks clk 50

* trim pins and the tester's ITEST channel
{trim_sources}
VITEST itest 0 pwl(0 0 {ramp} 1.0)

XDUT inp inn vrefp vrefn vcm clk casc t0 t1 t2 t3 itest dout dout2 vdd 0 ocadelta
CDOUT2 dout2 0 100f
VCASC cascs 0 pwl({casc})
RCASC cascs casc 1k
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


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


def inputs(text):
    """The DC inputs of a run, of full scale, from a list such as '0 0.3 -0.3'."""
    words = text.replace(",", " ").split()
    if not words:
        raise BenchError("no DC input given")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"can't read the DC inputs {text!r}") from None
    if not all(math.isfinite(value) and abs(value) < 1 for value in values):
        raise BenchError(f"the DC inputs {text!r} are not all inside full scale")
    return values


def readable_header(path, folder):
    """A copy of sign-off's header without its `.param vin_dc=` line, which ngspice can't read.

    Sign-off writes every `at` value into the header as a parameter, the list of inputs too, and ngspice stops
    on a parameter that is not a number. The inputs reach this bench through SIGNOFF_VIN_DC alone.
    """
    lines = pathlib.Path(path).read_text().splitlines()
    kept = [line for line in lines if not line.lower().replace(" ", "").startswith(".paramvin_dc=")]
    copy = pathlib.Path(folder) / "bench_header.spice"
    copy.write_text("\n".join(kept) + "\n")
    return copy


def segment_start(index, cycles=CYCLES):
    """Cycle, counted from CLOCK_START, of the first bit of input `index`, each weighing `cycles` after warm-up."""
    return FIRST_EDGE + index * (WARMUP + cycles)


def input_waves(vins, cycles=CYCLES):
    """PWL points of INP and INN: ramped with the supply, then each step in the phase 2 ahead of its segment."""
    positive, negative = [(0.0, 0.0, 0.0), (RAMP, 1.5 + vins[0] / 2, 1.5 - vins[0] / 2)], []
    for index in range(1, len(vins)):
        change = CLOCK_START + segment_start(index, cycles) * PERIOD - PERIOD / 4
        positive += [(change, 1.5 + vins[index - 1] / 2, 1.5 - vins[index - 1] / 2),
                     (change + INPUT_EDGE, 1.5 + vins[index] / 2, 1.5 - vins[index] / 2)]
    inp = " ".join(f"{time:.6g} {high:.6g}" for time, high, _ in positive)
    inn = " ".join(f"{time:.6g} {low:.6g}" for time, _, low in positive)
    return inp, inn


def write_deck(folder, header, netlist, vdd, vins, code, stop, saves=SAVES, options=FAST, cycles=CYCLES):
    """The whole-modulator deck in `folder`; `saves` maps each wrdata file to its vectors."""
    deck = folder / "modulator.sp"
    inp, inn = input_waves(vins, cycles)
    deck.write_text(DECK.format(options=options, inputs=" ".join(f"{vin:g}" for vin in vins), code=code, header=header,
                                netlist=netlist, root=ROOT, vdd=vdd, ramp=RAMP, inp=inp, inn=inn,
                                clock_start=CLOCK_START, high=PERIOD / 2 - 0.2e-9, period=PERIOD,
                                trim_sources=trim_sources(code, vdd, RAMP), stop=stop, casc=f"0 0 {RAMP} {vdd}", saves=" ".join(saves.values()),
                                writes="\n".join(f"wrdata {folder}/{name} {vectors}" for name, vectors in saves.items())))
    return deck


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "modulator.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        raise BenchError(f"ngspice failed; see {deck.parent / 'modulator.log'}")
    return log


def run(header, netlist, folder, vdd, vins, code=None, options=FAST, cycles=CYCLES):
    """Run the whole modulator from power-up through the DC inputs `vins`, weighing `cycles` of each.

    Returns the run's own figures (trim code, wake-up time) and a dictionary of figures for each input.
    """
    folder = pathlib.Path(folder)
    figures = {}

    # trim at 27 C and 3.3 V, as the tester does
    if code is None:
        try:
            code = trim(NgspiceTester(header, netlist, folder / "trim")).code
        except TrimError as error:
            raise BenchError(f"trim failed: {error}") from None
    figures["code"] = code

    segment = WARMUP + cycles
    count = segment_start(len(vins), cycles)
    stop = CLOCK_START + (count + 1) * PERIOD
    simulate(write_deck(folder, header, netlist, vdd, vins, code, stop, options=options, cycles=cycles))
    try:
        results = measure_run(folder, vdd, vins, count, cycles)
    except MeasureError as error:
        raise BenchError(f"the run's records: {error}") from None
    figures["wake_us"] = (results[0]["settled_cycle"] * PERIOD + CLOCK_START - RAMP) * 1e6
    return figures, results


def measure_run(folder, vdd, vins, count, cycles):
    """Each input's figures from the run's records in `folder`."""
    segment = WARMUP + cycles

    # bitstream, one bit a rising CLK edge from the first one after COUNT_START
    time, (clock, dout) = read_wrdata(folder / "stream.txt", 2)
    bits = sample_bits(time, clock, dout, vdd, start=COUNT_START)
    if bits.size < len(vins) * segment:
        raise BenchError(f"{bits.size} bits for {len(vins)} inputs of {segment} cycles")

    # supply and levels cycle by cycle from the first clock edge
    time, currents = read_wrdata(folder / "supply.txt", 4)
    level_time, (vcmi, v1p, v1n, v2p, v2n) = read_wrdata(folder / "levels.txt", 5)
    means = dict(zip(["vcmi_v", "v1_cm_v", "v2_cm_v"],
                     cycle_means(level_time, [vcmi, (v1p + v1n) / 2, (v2p + v2n) / 2], CLOCK_START, PERIOD, count).T))
    means["idd_ma"] = -1e3 * cycle_means(time, [currents[0]], CLOCK_START, PERIOD, count)[:, 0]
    volts = [vdd, REFERENCES["vrefp"], REFERENCES["vrefn"], REFERENCES["vcm"]]

    results = []
    for index, vin in enumerate(vins):
        start, end = segment_start(index, cycles), segment_start(index + 1, cycles)
        weighed = start + WARMUP
        result = {"vin": vin}
        result["density"] = density(bits[index * segment:(index + 1) * segment], count=cycles)
        result["density_error"] = abs(result["density"] - ideal_density(vin))

        # power over the weighed cycles, sources' own sign: positive when they deliver
        window = (time >= CLOCK_START + weighed * PERIOD) & (time <= CLOCK_START + end * PERIOD)
        span = time[window][-1] - time[window][0]
        powers = [-volt * numpy.trapezoid(current[window], time[window]) / span for volt, current in zip(volts, currents)]
        result["supply_ma"] = -numpy.trapezoid(currents[0][window], time[window]) / span * 1e3
        result["power_mw"] = sum(powers) * 1e3

        # levels at the first weighed cycle beside their final values, and the cycle from which all of them hold
        # The first input settles from power-up, so its series starts at the first clock edge, and each later
        # input's at its own step.
        origin = 0 if index == 0 else start
        settled = 0
        for name, (kind, band) in SETTLED.items():
            series = means[name][origin:end]
            final = series[-16:].mean()
            result[f"{name}_test"] = means[name][weighed]
            result[f"{name}_final"] = final
            settled = max(settled, settled_cycle(series, band * abs(final) if kind == "relative" else band,
                                                 WAKE_CYCLES))
        result["settled_cycle"] = origin + settled
        if origin + settled > weighed:
            raise BenchError(f"input {vin}: the loop settled at cycle {origin + settled}, after its count began at "
                             f"cycle {weighed}")
        results.append(result)
    return results


def stimulus(vins, cycles=CYCLES):
    """The model's input, one DC level a cycle from its first clock edge, as the transistors get it."""
    return [vins[0]] * FIRST_EDGE + [vin for vin in vins for _ in range(WARMUP + cycles)]


def model_densities(header, netlist, folder, temp, vins, code):
    """The model at this corner from rest with the same inputs in turn, weighed over the transistors' cycles."""
    try:
        parameters, figures, place, reused = shared(header, netlist, folder / "model", temp, code=code)
        image = loop.compile_model(folder / "model")
        levels = stimulus(vins)
        bits, peaks = loop.run(image, parameters, folder / "model" / "record.txt", samples=len(levels), levels=levels)
    except (ParameterError, loop.ModelError) as error:
        raise BenchError(f"model: {error}") from None
    ones = (bits + 1) / 2
    segment = WARMUP + CYCLES
    densities = [density(ones[FIRST_EDGE + index * segment:FIRST_EDGE + (index + 1) * segment])
                 for index in range(len(vins))]
    figures.update({f"model_{name}": value for name, value in peaks.items()})
    print(source(place, reused))
    return figures, densities


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = readable_header(os.environ["SIGNOFF_HEADER"], folder)
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    options = REFERENCE if float(os.environ.get("SIGNOFF_REFERENCE", "0")) > 0 else FAST
    try:
        vins = inputs(os.environ.get("SIGNOFF_VIN_DC", ""))
        code = trim(NgspiceTester(header, netlist, folder / "trim")).code
    except BenchError as error:
        sys.exit(str(error))
    except TrimError as error:
        sys.exit(f"trim failed: {error}")

    # the model's block decks run beside the whole circuit, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        model = pool.submit(model_densities, header, netlist, folder, temp, vins, code)
        circuit = pool.submit(run, header, netlist, folder, vdd, vins, code, options)
        try:
            (figures, results), (model_figures, model_density) = circuit.result(), model.result()
        except BenchError as error:
            sys.exit(str(error))

    print(f"code = {figures.pop('code')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in model_figures.items():
        print(f"{name} = {value}" if name == "model_code" else f"{name} = {value:.6g}")

    # one line an input in the log, then each judged figure once an input; power at the zero input alone
    print("vin     density  ideal   error   model   diff    power_mw  vcmi_v (final)   v1_cm_v (final)  "
          "v2_cm_v (final)  idd_ma (final)   settled")
    for result, model_value in zip(results, model_density):
        result["model_density"] = model_value
        result["density_diff"] = abs(model_value - result["density"])
        print(f"{result['vin']:+.3f}  {result['density']:.4f}   {ideal_density(result['vin']):.4f}  "
              f"{result['density_error']:.4f}  {model_value:.4f}  {result['density_diff']:.4f}  "
              f"{result['power_mw']:8.3f}  "
              + "  ".join(f"{result[name + '_test']:.4f} ({result[name + '_final']:.4f})" for name in SETTLED)
              + f"  {result['settled_cycle']}")
    for result in results:
        print(f"density_error = {result['density_error']:.4f}")
        print(f"density_diff = {result['density_diff']:.4f}")
    zero = [result for result in results if result["vin"] == 0]
    if zero:
        print(f"power_mw = {zero[0]['power_mw']:.4f}")
        print(f"supply_ma = {zero[0]['supply_ma']:.4f}")
    else:
        print("no zero input in the list, so no power figure")
    first = results[0]
    for name in SETTLED:
        print(f"{name}_test = {first[name + '_test']:.4f}")
        print(f"{name}_final = {first[name + '_final']:.4f}")


if __name__ == "__main__":
    main()
