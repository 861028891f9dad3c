#!/usr/bin/env python3
"""Decimator logic bench in Icarus, around the modulator model."""
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.decimator import (WORD_RATIO, dc_gain, dc_offset, read_bits, read_taps, read_words,  # noqa: E402
                               reference, tone_gain_db, worst_pattern)
from measure.density import MeasureError  # noqa: E402

RTL = ROOT / "rtl" / "ocadelta_decimator.sv"
MODEL = ROOT / "model" / "ocadelta.sv"
BENCHES = ROOT / "benches" / "logic"

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
RECORD = re.compile(r"^record (\w+) (\d+) (\d+) (\d+) (\d+)$")

# how far the testbench's own figures may lie from the same figures taken from its dumps
AGREEMENT = {"gain": 1e-6, "offset": 1e-4, "db": 1e-4}


class BenchError(Exception):
    """The bench could not run to its figures."""


def simulate(folder, name, sources, arguments=()):
    """Compile and run one testbench in `folder`; its output, or BenchError."""
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode:
        raise BenchError(f"iverilog failed on {name}:\n{built.stdout}{built.stderr}")
    done = subprocess.run(["vvp", "-n", image.name, *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"{name} did not finish:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def parse(text, required):
    """Figures (as printed) and record lines of a testbench's output; every name in `required` must be there."""
    figures, records = {}, []
    for line in text.split("\n"):
        line = line.strip()
        if match := FIGURE.match(line):
            figures[match[1]] = match[2]
        elif match := RECORD.match(line):
            records.append((match[1], *map(int, match.groups()[1:])))
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return figures, records


def recomputed(figure, bits, edges, words, record):
    """The figure of one record from the dumps, taken the way the measurement library takes it."""
    _, bit_start, word_start, count, cycles = record
    first = int(numpy.searchsorted(edges, word_start))
    chosen_edges, chosen = edges[first:first + count], words[first:first + count]
    if chosen.size != count or numpy.any(chosen_edges != word_start + WORD_RATIO * numpy.arange(count)):
        raise BenchError(f"the words of {figure} are not {count} in a row from edge {word_start}")
    span = bits[bit_start:bit_start + WORD_RATIO * count]
    if figure.startswith("offset_"):
        return dc_offset(chosen, span), "offset"
    if figure.startswith("rejection_"):
        return -tone_gain_db(chosen, span, cycles), "db"
    if figure.endswith("_db"):
        return tone_gain_db(chosen, span, cycles), "db"
    return dc_gain(chosen, span), "gain"


def logic_bench(folder):
    taps, shift = read_taps(RTL)
    pattern = numpy.concatenate([worst_pattern(taps, 1), worst_pattern(taps, -1)])
    (folder / "patterns.txt").write_text("".join(f"{bit}\n" for bit in pattern))

    output = simulate(folder, "decimator_tb", [RTL, MODEL, BENCHES / "decimator_tb.sv"],
                      ["+bits=bits.txt", "+words=words.txt", "+patterns=patterns.txt"])
    figures, records = parse(output, ["failures", "rejection_3m1_db", "flatness_db", "all_ones_word",
                                      "all_zeros_word", "step_up_max_fs", "step_down_min_fs"])
    for line in output.split("\n"):
        if line.startswith("FAIL"):
            print(line)
    failures = int(float(figures.pop("failures")))

    # word for word against the reference
    bits = read_bits(folder / "bits.txt")
    edges, words = read_words(folder / "words.txt")
    expected_edges, expected = reference(bits, taps, shift)
    common = min(words.size, expected.size)
    differ = (edges[:common] != expected_edges[:common]) | (words[:common] != expected[:common])
    mismatched = int(numpy.count_nonzero(differ)) + abs(words.size - expected.size)
    if mismatched:
        failures += 1
        first = int(numpy.argmax(differ)) if differ.any() else common
        print(f"FAIL {mismatched} words differ from the reference, the first at word {first}")
    figures["compared_words"] = str(expected.size)
    figures["mismatched_words"] = str(mismatched)

    # the testbench's own figures against the library's
    if not records:
        raise BenchError("the testbench printed no records")
    for record in records:
        figure = record[0]
        if figure not in figures:
            raise BenchError(f"the testbench recorded {figure} but printed no figure for it")
        value, kind = recomputed(figure, bits, edges, words, record)
        if abs(value - float(figures[figure])) > AGREEMENT[kind] * max(1.0, abs(value)):
            failures += 1
            print(f"FAIL {figure} is {figures[figure]} in the testbench and {value} from its dumps")
    return figures, failures


def reset_test(folder):
    output = simulate(folder, "reset_tb", [RTL, BENCHES / "reset_tb.sv"])
    figures, _ = parse(output, ["reset_unknowns", "checked_edges", "known_before_reset"])
    if float(figures["known_before_reset"]):
        raise BenchError("the decimator's outputs were known before reset, so the reset test proves nothing")
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, failures = logic_bench(folder)
        reset = reset_test(folder)
    except (BenchError, MeasureError) as error:
        sys.exit(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"checked_edges = {reset['checked_edges']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
