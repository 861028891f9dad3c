"""Bit-true reference of the decimator, and the gain and tone figures of its bench."""
import math
import pathlib
import re

import numpy

from .density import MeasureError

BIT_RATE = 48e6
CIC_RATIO = 6
CIC_ORDER = 3
FIR_RATIO = 2
WORD_RATIO = CIC_RATIO * FIR_RATIO
FULL_SCALE = 2 ** 14
WORD_BITS = 16

# RTL timing, counted in clk edges from the first edge with reset low (edge 0): CIC sample n holds the bits
# up to edge 6n + 1, and word m, made from CIC samples up to 2m - 1, is on data from edge 12m + 8. Word 0
# comes from the cleared delay line alone.
SAMPLE_BIT = 1
WORD_EDGE = 8

# generated block in the RTL
TAP_LINE = re.compile(r"(?m)^\s*(\d+)\s*:\s*return\s+(-?)\s*\d+'sd(\d+)\s*;")
SHIFT_LINE = re.compile(r"localparam\s+int\s+SHIFT\s*=\s*(\d+)\s*;")
BEGIN, END = "// begin generated taps", "// end generated taps"


def cic_kernel():
    """Impulse response of the CIC at the bit rate, 16 integers that sum to 6^3 = 216."""
    kernel = numpy.ones(1, dtype=numpy.int64)
    for _ in range(CIC_ORDER):
        kernel = numpy.convolve(kernel, numpy.ones(CIC_RATIO, dtype=numpy.int64))
    return kernel


def cic_response(frequency):
    """Magnitude of the CIC at `frequency` in Hz, 1 at DC."""
    frequency = numpy.asarray(frequency, dtype=float)
    angle = numpy.pi * frequency / BIT_RATE
    with numpy.errstate(invalid="ignore", divide="ignore"):
        ratio = numpy.sin(CIC_RATIO * angle) / (CIC_RATIO * numpy.sin(angle))
    return numpy.abs(numpy.where(angle == 0, 1.0, ratio)) ** CIC_ORDER


def fir_response(taps, frequency):
    """Zero-phase amplitude of the odd symmetric FIR at the CIC's output rate, 1 at DC."""
    taps = numpy.asarray(taps, dtype=float)
    offsets = numpy.arange(taps.size) - (taps.size - 1) / 2
    angle = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)[..., None] * CIC_RATIO / BIT_RATE
    return numpy.cos(angle * offsets) @ taps / taps.sum()


def response(taps, frequency):
    """Magnitude of the whole decimator at `frequency` in Hz, before the rate drops to 4 MS/s."""
    return cic_response(frequency) * numpy.abs(fir_response(taps, frequency))


def read_taps(path):
    """The full symmetric tap set and the output shift from the generated block of the RTL."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasureError(f"{path} has no single block of generated taps")
    block = text[text.index(BEGIN):text.index(END)]
    shift = SHIFT_LINE.findall(block)
    pairs = {int(index): (-1 if sign else 1) * int(value) for index, sign, value in TAP_LINE.findall(block)}
    if len(shift) != 1 or not pairs or sorted(pairs) != list(range(len(pairs))):
        raise MeasureError(f"the generated block in {path} lacks SHIFT or holds a broken tap list")
    half = numpy.array([pairs[index] for index in range(len(pairs))], dtype=numpy.int64)
    return numpy.concatenate([half, half[-2::-1]]), int(shift[0])


def check_taps(taps, shift):
    taps = numpy.asarray(taps)
    if taps.ndim != 1 or taps.size % 2 == 0 or not numpy.array_equal(taps, taps[::-1]):
        raise MeasureError(f"{taps.size} taps, not an odd symmetric set")
    if not 1 <= shift < 40:
        raise MeasureError(f"shift {shift} is out of range")
    return taps.astype(numpy.int64)


def check_bits(bits):
    bits = numpy.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not numpy.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bit record is empty or holds values other than 0 and 1")
    return bits.astype(numpy.int64)


def reference(bits, taps, shift):
    """Edges and words that the RTL gives for `bits` fed from reset, one bit an edge.

    The arithmetic is exact, so a word that the RTL would wrap or clip never matches.
    """
    bits = check_bits(bits)
    taps = check_taps(taps, shift)
    kernel = cic_kernel()
    stream = numpy.convolve(bits, kernel)[:bits.size]
    samples = 2 * stream[SAMPLE_BIT::CIC_RATIO] - kernel.sum()
    filtered = numpy.concatenate([[0], numpy.convolve(samples, taps)[:samples.size]])
    words = (filtered[::FIR_RATIO] + (1 << (shift - 1))) >> shift
    edges = WORD_RATIO * numpy.arange(words.size) + WORD_EDGE
    keep = edges < bits.size
    return edges[keep], words[keep]


def impulse_response(taps):
    """Weights of the bits (as +-1) in a word before the shift, the newest bit first."""
    taps = check_taps(taps, 1)
    spread = numpy.zeros(CIC_RATIO * (taps.size - 1) + 1, dtype=numpy.int64)
    spread[::CIC_RATIO] = taps
    return numpy.convolve(cic_kernel(), spread)


def worst_pattern(taps, sign, length=120):
    """Bits that drive one word to its extreme (`sign` +1 for the top, -1 for the bottom).

    The pattern is fed from an edge that is a multiple of 12. The extreme word is made from the bits up to
    the pattern's bit 103 and is set 13 edges after it, at the pattern's edge 116.
    """
    weights = impulse_response(taps)
    last = 103
    if sign not in (1, -1) or weights.size > last + 1 or length <= last:
        raise MeasureError(f"can't place {weights.size} weights in a pattern of {length} bits with sign {sign}")
    pattern = numpy.full(length, 1 if sign > 0 else 0, dtype=numpy.int64)
    pattern[last + 1 - weights.size:last + 1] = (sign * weights[::-1] > 0).astype(numpy.int64)
    return pattern


def worst_words(taps, shift):
    """Top and bottom words over every bit pattern, as fractions of full scale."""
    taps = check_taps(taps, shift)
    peak = numpy.abs(impulse_response(taps)).sum() / 2 ** shift
    return peak / FULL_SCALE, -peak / FULL_SCALE


def tone_amplitude(record, cycles):
    """Amplitude of the tone with a whole number of `cycles` over the record (a coherent record)."""
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 or not numpy.all(numpy.isfinite(record)):
        raise MeasureError(f"a record of {record.size} values, or not finite, can't give a tone")
    if cycles != int(cycles) or int(cycles) % record.size == 0 or 2 * (int(cycles) % record.size) == record.size:
        raise MeasureError(f"{cycles} cycles in {record.size} samples is not a coherent tone")
    phase = 2 * numpy.pi * (int(cycles) * numpy.arange(record.size) % record.size) / record.size
    return 2 * abs(numpy.dot(record, numpy.exp(-1j * phase))) / record.size


def signed_bits(bits):
    return 2.0 * check_bits(bits) - 1.0


def dc_gain(words, bits):
    """Mean word against the mean of the bits (as +-1), 1 for a filter that keeps full scale at 2^14."""
    words = numpy.asarray(words, dtype=float)
    level = signed_bits(bits).mean()
    if words.size == 0 or abs(level) < 1e-3:
        raise MeasureError(f"{words.size} words, or a bit level of {level:.2g}, can't give a gain")
    return float(words.mean() / FULL_SCALE / level)


def dc_offset(words, bits):
    """Mean word less the mean of the bits at full scale, in LSB."""
    words = numpy.asarray(words, dtype=float)
    if words.size == 0:
        raise MeasureError("no words")
    return float(words.mean() - FULL_SCALE * signed_bits(bits).mean())


def tone_gain_db(words, bits, cycles):
    """Tone in the words against the same tone in the bits, in dB.

    The two records span the same time, so a tone of `cycles` in the bits appears at `cycles` in the words,
    folded when it lies above 2 MHz.
    """
    if numpy.size(bits) != WORD_RATIO * numpy.size(words):
        raise MeasureError(f"{numpy.size(bits)} bits don't span {numpy.size(words)} words")
    into = tone_amplitude(signed_bits(bits), cycles)
    out = tone_amplitude(numpy.asarray(words, dtype=float) / FULL_SCALE, cycles)
    if into <= 0:
        raise MeasureError(f"the bits hold no tone at {cycles} cycles")
    return 20 * math.log10(max(out, 1e-300) / into)


def read_bits(path):
    """Bits as the testbench writes them, one character 0 or 1 an edge, white space ignored."""
    try:
        text = re.sub(r"\s", "", pathlib.Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not text or set(text) - {"0", "1"}:
        raise MeasureError(f"{path} is empty or holds characters other than 0 and 1")
    return numpy.frombuffer(text.encode(), dtype=numpy.uint8) - ord("0")


def read_words(path):
    """Edges and words as the testbench writes them, one `edge word` pair a line."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    pairs = [line.split() for line in lines if line.strip()]
    if not pairs or any(len(pair) != 2 or not all(re.fullmatch(r"-?\d+", item) for item in pair) for pair in pairs):
        raise MeasureError(f"{path} is empty or has a line that is not two integers")
    table = numpy.array(pairs, dtype=numpy.int64)
    return table[:, 0], table[:, 1]
