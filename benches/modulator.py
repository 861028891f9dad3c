#!/usr/bin/env python3
"""Whole-modulator bench: trim at 27 C, power up once in cascade mode, run each DC input of SIGNOFF_VIN_DC in turn,
then hold the last input through a stretch in second-order mode and a return to cascade mode."""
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
from measure.density import (CYCLES, WARMUP, MeasureError, density, ideal_density, read_wrdata, rising_edges,  # noqa: E402
                             sample_bits, triangular_weights)
from measure.wake import cycle_means, settled_cycle  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import ParameterError, shared, source  # noqa: E402
from tools.netlist import subckt  # noqa: E402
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

# stage 2: its input u2 = c (v2 kv/ky - y1), with the drawn ratios kv/ky = 4 and c = 1/4
KV_KY = 4.0
C = 0.25
# after the second-order stretch, CASC rises again for this many cycles, in which stage 2 must start
RISE_CYCLES = 24
# DOUT2 is judged low from this bit of the stretch on: the first may still hold the last cascade decision
HOLD_LATENCY = 2
# the bias block's stage 2 outputs, metered at their loads
STAGE2_BIAS = {"iota3": "XINT3", "icmp2": "XCOMP2"}

# Trapezoidal integration at reltol 2e-3 runs in about half the time of gear at reltol 1e-3; the
# whole-circuit density of both is recorded at every corner by `make settings-check`.
FAST = "reltol=2e-3 klu method=trap"
REFERENCE = "reltol=1e-3 klu method=gear"

DECK = """* ocadelta whole modulator, inputs {inputs} of full scale, trim code {code:04b}
.include "{header}"
.include "{netlist}"
.include "{top}"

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
* mode pin: cascade mode from power-up, second-order mode for the stretch, then cascade mode again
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
LEVELS = ("vcmi", "v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "p1s", "y")


class BenchError(Exception):
    """A run that gives no trustworthy figure."""


def metered_top(folder):
    """A copy of the top with a 0 V source in each block's supply pin and in stage 2's two bias currents.

    Returns the copy's path and the names of the blocks, whose currents are i(v.xdut.vdd_NAME)."""
    text = (ROOT / "circuits" / "ocadelta.spice").read_text()
    ports, body = subckt(text, "ocadelta")
    lines, blocks, metered = [f".subckt ocadelta {' '.join(ports)}"], [], set()
    for line in body:
        words = line.split()
        if words and words[0][0].upper() == "X":
            name = words[0].lower()
            pins = [f"vdd_{name}" if word.upper() == "VDD" else word for word in words[1:-1]]
            for net, load in STAGE2_BIAS.items():
                if words[0].upper() == load and net in pins:
                    pins[pins.index(net)] = f"{net}_load"
                    metered.add(net)
            lines += [f"{words[0]} {' '.join(pins)} {words[-1]}", f"vdd_{name} VDD vdd_{name} 0"]
            blocks.append(name)
        else:
            lines.append(line)
    if metered != set(STAGE2_BIAS):
        raise BenchError(f"the top has no load on {', '.join(sorted(set(STAGE2_BIAS) - metered))}")
    lines += [f"v{net} {net} {net}_load 0" for net in STAGE2_BIAS] + [".ends"]
    path = pathlib.Path(folder) / "ocadelta_metered.spice"
    path.write_text("* generated by benches/modulator.py from circuits/ocadelta.spice: supply and bias meters\n"
                    + "\n".join(lines) + "\n")
    return path, blocks


def saves(blocks):
    """Each wrdata file of the run and its vectors."""
    return {"stream.txt": "v(clk) v(dout) v(dout2)", "supply.txt": "i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)",
            "levels.txt": " ".join(f"v(xdut.{name})" for name in LEVELS),
            "blocks.txt": " ".join([f"i(v.xdut.vdd_{name})" for name in blocks]
                                   + [f"i(v.xdut.v{net})" for net in STAGE2_BIAS])}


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
    """Cycle, counted from CLOCK_START, of the first bit of segment `index`, each weighing `cycles` after warm-up.

    The DC inputs come first, then the second-order stretch, then the return to cascade mode."""
    return FIRST_EDGE + index * (WARMUP + cycles)


def change_time(index, cycles=CYCLES):
    """The time, in the phase 2 ahead of segment `index`, at which its input or mode changes."""
    return CLOCK_START + segment_start(index, cycles) * PERIOD - PERIOD / 4


def input_waves(vins, cycles=CYCLES):
    """PWL points of INP and INN: ramped with the supply, then each step in the phase 2 ahead of its segment."""
    positive = [(0.0, 0.0, 0.0), (RAMP, 1.5 + vins[0] / 2, 1.5 - vins[0] / 2)]
    for index in range(1, len(vins)):
        change = change_time(index, cycles)
        positive += [(change, 1.5 + vins[index - 1] / 2, 1.5 - vins[index - 1] / 2),
                     (change + INPUT_EDGE, 1.5 + vins[index] / 2, 1.5 - vins[index] / 2)]
    inp = " ".join(f"{time:.6g} {high:.6g}" for time, high, _ in positive)
    inn = " ".join(f"{time:.6g} {low:.6g}" for time, _, low in positive)
    return inp, inn


def casc_wave(vins, vdd, cycles=CYCLES):
    """PWL points of CASC: up with the supply, down for the stretch after the inputs, and up again."""
    fall, rise = change_time(len(vins), cycles), change_time(len(vins) + 1, cycles)
    points = [(0.0, 0.0), (RAMP, vdd), (fall, vdd), (fall + INPUT_EDGE, 0.0), (rise, 0.0), (rise + INPUT_EDGE, vdd)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def total_cycles(vins, cycles=CYCLES):
    """Cycles from CLOCK_START to the end of the return to cascade mode."""
    return segment_start(len(vins) + 1, cycles) + RISE_CYCLES


def write_deck(folder, header, netlist, vdd, vins, code, stop, files=None, options=FAST, cycles=CYCLES):
    """The whole-modulator deck in `folder`, on a metered copy of the top; returns it and the blocks' names.

    `files` maps each wrdata file to its vectors, the bench's own by default."""
    deck = folder / "modulator.sp"
    top, blocks = metered_top(folder)
    files = files or saves(blocks)
    inp, inn = input_waves(vins, cycles)
    deck.write_text(DECK.format(options=options, inputs=" ".join(f"{vin:g}" for vin in vins), code=code, header=header,
                                netlist=netlist, top=top, vdd=vdd, ramp=RAMP, inp=inp, inn=inn,
                                casc=casc_wave(vins, vdd, cycles), clock_start=CLOCK_START,
                                high=PERIOD / 2 - 0.2e-9, period=PERIOD, trim_sources=trim_sources(code, vdd, RAMP),
                                stop=stop, saves=" ".join(files.values()),
                                writes="\n".join(f"wrdata {folder}/{name} {vectors}" for name, vectors in files.items())))
    return deck, blocks


def simulate(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "modulator.log").write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        raise BenchError(f"ngspice failed; see {deck.parent / 'modulator.log'}")
    return log


def run(header, netlist, folder, vdd, vins, code=None, options=FAST, cycles=CYCLES):
    """Run the whole modulator from power-up through the DC inputs `vins`, weighing `cycles` of each, and through
    the second-order stretch and the return to cascade mode.

    Returns the run's own figures (trim code, wake-up time, the two modes' stretch) and the figures of each input.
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

    count = total_cycles(vins, cycles)
    stop = CLOCK_START + (count + 1) * PERIOD
    deck, blocks = write_deck(folder, header, netlist, vdd, vins, code, stop, options=options, cycles=cycles)
    simulate(deck)
    try:
        results, modes = measure_run(folder, vdd, vins, count, cycles, blocks)
    except MeasureError as error:
        raise BenchError(f"the run's records: {error}") from None
    figures["wake_us"] = (results[0]["settled_cycle"] * PERIOD + CLOCK_START - RAMP) * 1e6
    figures.update(modes)
    return figures, results


def stage2_samples(time, levels, vdd, start):
    """v2 and y1 at each fall of stage 2's phase 1 line after `start`, when Cs3 takes v2."""
    vcmi, v1p, v1n, v2p, v2n, v3p, v3n, p1s, y = levels
    edges = rising_edges(time, -p1s, -vdd / 2)
    edges = edges[edges > start]
    v2 = numpy.interp(edges, time, v2p - v2n)
    decision = numpy.interp(edges, time, y)
    if numpy.any((decision > 0.2 * vdd) & (decision < 0.8 * vdd)):
        raise MeasureError("Y is between the rails when Cs3 samples v2")
    return v2, numpy.where(decision > vdd / 2, 1.0, -1.0)


def align(bits, decisions, most=3):
    """The lag k such that DOUT's bit n is the decision sampled at n + k, for every bit that both hold."""
    for lag in range(-most, most + 1):
        first, second = (bits[-lag:], decisions) if lag < 0 else (bits, decisions[lag:])
        size = min(first.size, second.size)
        if size > 32 and numpy.array_equal(2.0 * first[:size] - 1, second[:size]):
            return lag
    raise MeasureError("DOUT matches the sampled decisions of the first comparator at no lag")


def stage2_density(bits2, u2, cycles=CYCLES):
    """Stage 2's density over the weighed cycles of a segment, the mean of its input over the same cycles, and
    their distance; `u2` holds the input of each of the segment's cycles, aligned with the bits."""
    if len(u2) != len(bits2) or len(bits2) != WARMUP + cycles:
        raise MeasureError(f"{len(bits2)} bits and {len(u2)} samples of u2 for a segment of {WARMUP + cycles}")
    found = density(bits2, count=cycles)
    mean = float(numpy.dot(triangular_weights(cycles), numpy.asarray(u2)[WARMUP:]))
    return found, mean, abs(found - (1 + mean) / 2)


def start_cycles(bits):
    """Cycles from the first bit until the stream has taken both values, or one more than it holds."""
    bits = numpy.asarray(bits)
    changed = numpy.nonzero(bits != bits[0])[0]
    return int(changed[0]) + 1 if changed.size else bits.size + 1


def measure_run(folder, vdd, vins, count, cycles, blocks):
    """Each input's figures and the two modes' stretch from the run's records in `folder`."""
    segment = WARMUP + cycles
    stretch = len(vins)

    # both streams, one bit a rising CLK edge from the first one after COUNT_START
    time, (clock, dout, dout2) = read_wrdata(folder / "stream.txt", 3)
    bits = sample_bits(time, clock, dout, vdd, start=COUNT_START)
    bits2 = sample_bits(time, clock, dout2, vdd, start=COUNT_START)
    needed = (stretch + 1) * segment + RISE_CYCLES
    if min(bits.size, bits2.size) < needed:
        raise BenchError(f"{bits.size} and {bits2.size} bits for {needed} cycles")

    # supply, blocks and levels cycle by cycle from the first clock edge
    time, currents = read_wrdata(folder / "supply.txt", 4)
    block_time, block_currents = read_wrdata(folder / "blocks.txt", len(blocks) + len(STAGE2_BIAS))
    level_time, levels = read_wrdata(folder / "levels.txt", len(LEVELS))
    vcmi, v1p, v1n, v2p, v2n, v3p, v3n = levels[:7]
    means = dict(zip(["vcmi_v", "v1_cm_v", "v2_cm_v"],
                     cycle_means(level_time, [vcmi, (v1p + v1n) / 2, (v2p + v2n) / 2], CLOCK_START, PERIOD, count).T))
    means["idd_ma"] = -1e3 * cycle_means(time, [currents[0]], CLOCK_START, PERIOD, count)[:, 0]
    volts = [vdd, REFERENCES["vrefp"], REFERENCES["vrefn"], REFERENCES["vcm"]]

    # stage 2's input, sampled where Cs3 takes v2, on the bits' own cycles
    v2, decisions = stage2_samples(level_time, levels, vdd, COUNT_START)
    lag = align(bits[:stretch * segment], decisions[:stretch * segment + 3])
    u2 = C * (KV_KY * v2 - decisions)
    u2 = numpy.concatenate([numpy.full(-lag, numpy.nan), u2]) if lag < 0 else u2[lag:]

    def window(first, last):
        return (time >= CLOCK_START + first * PERIOD) & (time <= CLOCK_START + last * PERIOD)

    def power(first, last):
        inside = window(first, last)
        span = time[inside][-1] - time[inside][0]
        return sum(-volt * numpy.trapezoid(current[inside], time[inside]) / span
                   for volt, current in zip(volts, currents)) * 1e3

    def block_means(first, last):
        inside = (block_time >= CLOCK_START + first * PERIOD) & (block_time <= CLOCK_START + last * PERIOD)
        span = block_time[inside][-1] - block_time[inside][0]
        values = [numpy.trapezoid(current[inside], block_time[inside]) / span for current in block_currents]
        names = [f"idd_{name}_ua" for name in blocks] + [f"i{net}_ua" for net in STAGE2_BIAS]
        return {name: value * 1e6 for name, value in zip(names, values)}

    results = []
    for index, vin in enumerate(vins):
        start, end = segment_start(index, cycles), segment_start(index + 1, cycles)
        weighed = start + WARMUP
        offset = index * segment
        result = {"vin": vin}
        result["density"] = density(bits[offset:offset + segment], count=cycles)
        result["density_error"] = abs(result["density"] - ideal_density(vin))

        # stage 2 against the mean of its own input over the same weighed cycles
        result["stage2_density"], result["u2_mean"], result["stage2_density_error"] = stage2_density(
            bits2[offset:offset + segment], u2[offset:offset + segment], cycles)

        # power over the weighed cycles, sources' own sign: positive when they deliver
        inside = window(weighed, end)
        span = time[inside][-1] - time[inside][0]
        result["supply_ma"] = -numpy.trapezoid(currents[0][inside], time[inside]) / span * 1e3
        result["power_mw"] = power(weighed, end)
        result["blocks"] = block_means(weighed, end)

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

    # second-order stretch at the last input: DOUT as before, DOUT2 held low and stage 2 unbiased
    start, end = segment_start(stretch, cycles), segment_start(stretch + 1, cycles)
    offset = stretch * segment
    modes = {"lag": lag}
    modes["second_order_density"] = density(bits[offset:offset + segment], count=cycles)
    modes["second_order_density_error"] = abs(modes["second_order_density"] - ideal_density(vins[-1]))
    modes["casc_change"] = abs(modes["second_order_density"] - results[-1]["density"])
    modes["dout2_high_cycles"] = int(bits2[offset + HOLD_LATENCY:offset + segment].sum())
    modes["power_second_order_mw"] = power(start + WARMUP, end)
    modes["blocks_second_order"] = block_means(start + WARMUP, end)
    modes["stage2_bias_off_ua"] = sum(modes["blocks_second_order"][f"i{net}_ua"] for net in STAGE2_BIAS)

    # return to cascade mode: the cycles until DOUT2 has taken both values
    modes["casc_start_cycles"] = start_cycles(bits2[offset + segment:offset + segment + RISE_CYCLES])
    return results, modes


def stimulus(vins, cycles=CYCLES):
    """The model's input and mode, one a cycle from its first clock edge, as the transistors get them."""
    levels = [vins[0]] * FIRST_EDGE + [vin for vin in vins for _ in range(WARMUP + cycles)]
    levels += [vins[-1]] * (WARMUP + cycles + RISE_CYCLES)
    modes = [True] * (FIRST_EDGE + len(vins) * (WARMUP + cycles)) + [False] * (WARMUP + cycles)
    modes += [True] * RISE_CYCLES
    return levels, modes


def model_densities(header, netlist, folder, temp, vins, code):
    """The model at this corner from rest with the same inputs and modes in turn, weighed over the transistors'
    cycles: DOUT's and DOUT2's density at each input."""
    try:
        parameters, figures, place, reused = shared(header, netlist, folder / "model", temp, code=code)
        image = loop.compile_model(folder / "model")
        levels, modes = stimulus(vins)
        (bits, bits2), peaks = loop.run(image, parameters, folder / "model" / "record.txt", samples=len(levels),
                                        levels=levels, modes=modes, stage2=True)
    except (ParameterError, loop.ModelError) as error:
        raise BenchError(f"model: {error}") from None
    segment = WARMUP + CYCLES
    densities = []
    for stream in (bits, bits2):
        ones = (stream + 1) / 2
        densities.append([density(ones[FIRST_EDGE + index * segment:FIRST_EDGE + (index + 1) * segment])
                          for index in range(len(vins))])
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
            (figures, results), (model_figures, (model_density, model_density2)) = circuit.result(), model.result()
        except BenchError as error:
            sys.exit(str(error))

    print(f"code = {figures.pop('code')}")
    blocks_second_order = figures.pop("blocks_second_order")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in model_figures.items():
        print(f"{name} = {value}" if name == "model_code" else f"{name} = {value:.6g}")

    # one line an input in the log, then each judged figure once an input; power at the zero input alone
    print("cascade mode, each input")
    print("vin     density  ideal   error   model   diff    dout2   u2 mean  error   model   diff    power_mw  "
          "vcmi_v (final)   v1_cm_v (final)  v2_cm_v (final)  idd_ma (final)   settled")
    for result, model_value, model_value2 in zip(results, model_density, model_density2):
        result["model_density"] = model_value
        result["density_diff"] = abs(model_value - result["density"])
        result["stage2_density_diff"] = abs(model_value2 - result["stage2_density"])
        print(f"{result['vin']:+.3f}  {result['density']:.4f}   {ideal_density(result['vin']):.4f}  "
              f"{result['density_error']:.4f}  {model_value:.4f}  {result['density_diff']:.4f}  "
              f"{result['stage2_density']:.4f}  {result['u2_mean']:+.4f}  {result['stage2_density_error']:.4f}  "
              f"{model_value2:.4f}  {result['stage2_density_diff']:.4f}  {result['power_mw']:8.3f}  "
              + "  ".join(f"{result[name + '_test']:.4f} ({result[name + '_final']:.4f})" for name in SETTLED)
              + f"  {result['settled_cycle']}")

    print("supply current of each block, uA, at each input in cascade mode and in the second-order stretch")
    names = list(blocks_second_order)
    print("block          " + "  ".join(f"{result['vin']:+9.3f}" for result in results) + "  second order")
    for name in names:
        print(f"{name:14s} " + "  ".join(f"{result['blocks'][name]:9.2f}" for result in results)
              + f"  {blocks_second_order[name]:9.3f}")

    for result in results:
        for name in ("density_error", "density_diff", "stage2_density_error", "stage2_density_diff"):
            print(f"{name} = {result[name]:.4f}")
    zero = [result for result in results if result["vin"] == 0]
    if zero:
        print(f"power_mw = {zero[0]['power_mw']:.4f}")
        print(f"supply_ma = {zero[0]['supply_ma']:.4f}")
    else:
        print("no zero input in the list, so no power figure")
    print(f"power_cascade_last_input_mw = {results[-1]['power_mw']:.4f}")
    first = results[0]
    for name in SETTLED:
        print(f"{name}_test = {first[name + '_test']:.4f}")
        print(f"{name}_final = {first[name + '_final']:.4f}")


if __name__ == "__main__":
    main()
