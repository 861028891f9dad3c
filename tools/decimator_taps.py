#!/usr/bin/env python3
"""Design the decimator's FIR against the CIC droop and write its integer taps into the RTL."""
import argparse
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.decimator import (BEGIN, BIT_RATE, CIC_RATIO, END, FULL_SCALE, WORD_BITS, cic_kernel,  # noqa: E402
                               cic_response, response, worst_words)

PASS_EDGE = 1e6
STOP_EDGE = 3e6
GRID = 400

# limits the taps must meet before they are written
RIPPLE_DB = 0.02
STOP_DB = 70.0


def design(count, stop_weight, iterations=300):
    """Odd symmetric taps for CIC times FIR = 1 to 1 MHz and 0 from 3 MHz, near minimax.

    Lawson's iteration: weighted least squares on a dense grid, each weight scaled by its last error.
    """
    rate = BIT_RATE / CIC_RATIO
    passband = numpy.linspace(0, PASS_EDGE, GRID)
    stopband = numpy.linspace(STOP_EDGE, rate / 2, GRID)
    frequency = numpy.concatenate([passband, stopband])
    target = numpy.concatenate([numpy.ones(GRID), numpy.zeros(GRID)])
    emphasis = numpy.concatenate([numpy.ones(GRID), numpy.full(GRID, stop_weight)])

    half = count // 2
    basis = numpy.column_stack([numpy.ones_like(frequency)]
                               + [2 * numpy.cos(2 * numpy.pi * k * frequency / rate) for k in range(1, half + 1)])
    basis *= cic_response(frequency)[:, None]

    weights = numpy.ones_like(frequency)
    for _ in range(iterations):
        root = numpy.sqrt(weights * emphasis)
        solution = numpy.linalg.lstsq(basis * root[:, None], target * root, rcond=None)[0]
        error = numpy.abs(basis @ solution - target) * emphasis
        weights = weights * error / numpy.sum(weights * error)
    return numpy.concatenate([solution[:0:-1], solution])


def quantize(taps, shift):
    """Integer taps whose sum puts all ones (216 from the CIC) at 2^14 after the shift."""
    total = round(FULL_SCALE * 2 ** shift / cic_kernel().sum())
    integers = numpy.round(taps / taps.sum() * total).astype(numpy.int64)
    integers[integers.size // 2] += total - integers.sum()
    return integers


def figures(taps, shift):
    passband = 20 * numpy.log10(response(taps, numpy.linspace(0, PASS_EDGE, 2001)))
    stopband = 20 * numpy.log10(response(taps, numpy.linspace(STOP_EDGE, BIT_RATE / CIC_RATIO / 2, 2001)))
    cic_sum = int(cic_kernel().sum())
    top, _ = worst_words(taps, shift)
    return {
        "ripple_db": passband.max() - passband.min(),
        "passband_min_db": passband.min(),
        "passband_max_db": passband.max(),
        "stop_db": -stopband.max(),
        "reject_3m1_db": -20 * math.log10(response(taps, [3.1e6])[0]),
        "all_ones_word": (cic_sum * int(taps.sum()) + (1 << (shift - 1))) >> shift,
        "all_zeros_word": (-cic_sum * int(taps.sum()) + (1 << (shift - 1))) >> shift,
        "worst_fs": top,
        "fir_bound": cic_sum * int(numpy.abs(taps).sum()) + (1 << (shift - 1)),
    }


def block(taps, shift, indent="    "):
    half = taps[:taps.size // 2 + 1]
    width = int(numpy.abs(taps).max()).bit_length() + 1
    lines = [BEGIN,
             f"localparam int TAPS = {taps.size};",
             f"localparam int SHIFT = {shift};",
             f"localparam int COEFFICIENT_WIDTH = {width};",
             "",
             "function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(input int index);",
             f"{indent}case (index)"]
    for index, value in enumerate(half):
        lines.append(f"{indent * 2}{index}: return {'-' if value < 0 else ''}{width}'sd{abs(int(value))};")
    lines += [f"{indent * 2}default: return '0;", f"{indent}endcase", "endfunction", END]
    return [indent + line if line else line for line in lines]


def write(path, lines):
    text = path.read_text().split("\n")
    starts = [number for number, line in enumerate(text) if line.strip() == BEGIN]
    ends = [number for number, line in enumerate(text) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        sys.exit(f"{path} has no single pair of '{BEGIN}' and '{END}' lines")
    path.write_text("\n".join(text[:starts[0]] + lines + text[ends[0] + 1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--taps", type=int, default=15)
    parser.add_argument("--shift", type=int, default=9)
    parser.add_argument("--stop-weight", type=float, default=2.0)
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl" / "ocadelta_decimator.sv")
    parser.add_argument("--dry-run", action="store_true", help="print the taps and figures, write nothing")
    args = parser.parse_args()
    # The RTL sums a word over phases 0 to taps/2 and writes it in the next, all within the 12 clocks.
    if args.taps % 2 == 0 or not 3 <= args.taps <= 21:
        sys.exit("the tap count must be odd and from 3 to 21")

    taps = quantize(design(args.taps, args.stop_weight), args.shift)
    result = figures(taps, args.shift)
    print("taps = " + " ".join(str(value) for value in taps))
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # The accumulator is SHIFT + 16 bits wide, so every word that the FIR alone can reach must fit 16 bits.
    problems = []
    if result["ripple_db"] > RIPPLE_DB or result["stop_db"] < STOP_DB:
        problems.append(f"ripple {result['ripple_db']:.4f} dB or stopband {result['stop_db']:.1f} dB misses the limits")
    if result["all_ones_word"] != FULL_SCALE or result["all_zeros_word"] != -FULL_SCALE:
        problems.append("all ones or all zeros misses full scale")
    if result["fir_bound"] >= 2 ** (args.shift + WORD_BITS - 1):
        problems.append("the FIR's worst sum overflows the accumulator")
    if problems:
        sys.exit("; ".join(problems))
    if not args.dry_run:
        write(args.rtl, block(taps, args.shift))


if __name__ == "__main__":
    main()
