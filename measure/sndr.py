"""In-band SNDR of the modulator's bitstream from a Hann-windowed FFT."""
import math
from typing import NamedTuple

import numpy

from .density import MeasureError

RATE = 48e6
BAND = 1e6
MIN_SAMPLES = 2**15
# A coherent sine fills one bin either side under Hann. We take two, so a source a
# hundredth of a bin off still reads within 1 dB at 58 dB (one either side loses 5 dB).
NEIGHBOURS = 2


class Figures(NamedTuple):
    """SNDR in dB, signal and in-band noise in dB of a full-scale sine, and the bins used."""
    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    signal_bin: int
    last_bin: int
    noise_bins: int


def read_bits(path):
    """A record as the model writes it, one 0 or 1 a line, returned as -1.0 and +1.0."""
    try:
        with open(path, encoding="ascii", newline="") as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    lines = text.split("\n")
    while lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} holds no samples")

    bad = [number for number, line in enumerate(lines, 1) if line not in ("0", "1")]
    if bad:
        raise MeasureError(f"{path} line {bad[0]} is {lines[bad[0] - 1]!r}, not 0 or 1 ({len(bad)} such lines)")
    return numpy.array([1.0 if line == "1" else -1.0 for line in lines])


def coherent_bin(frequency, rate=RATE, samples=MIN_SAMPLES):
    """The odd prime bin nearest `frequency`, with no factor in common with `samples`."""
    if not (math.isfinite(frequency) and 0 < frequency < rate / 2) or samples < 8:
        raise MeasureError(f"no bin for {frequency} Hz at {rate} S/s over {samples} samples")
    target = frequency * samples / rate

    def usable(candidate):
        if candidate < 3 or candidate >= samples // 2 or math.gcd(candidate, samples) != 1:
            return False
        return all(candidate % divisor for divisor in range(2, math.isqrt(candidate) + 1))

    # outward from the target, lower one first on a tie
    centre = round(target)
    for step in range(samples // 2):
        for candidate in sorted((centre - step, centre + step), key=lambda value: (abs(value - target), value)):
            if usable(candidate):
                return candidate
    raise MeasureError(f"no prime bin near {target:.1f} of {samples}")


def bin_frequency(signal_bin, rate=RATE, samples=MIN_SAMPLES):
    """Frequency in Hz of a bin."""
    return signal_bin * rate / samples


def sndr(record, signal_bin, rate=RATE, band=BAND, neighbours=NEIGHBOURS):
    """SNDR of a coherent sine at `signal_bin` in 0 to `band`, full scale being an amplitude of 1.0."""
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < MIN_SAMPLES:
        raise MeasureError(f"the record holds {record.size} samples, fewer than {MIN_SAMPLES}")
    if not numpy.all(numpy.isfinite(record)):
        raise MeasureError("the record holds values that are not finite")
    samples = record.size

    last_bin = math.floor(band * samples / rate)
    if last_bin >= samples // 2:
        raise MeasureError(f"a band of {band} Hz does not fit below half of {rate} S/s")
    lowest, highest = 2 * neighbours + 1, last_bin - neighbours
    if not isinstance(signal_bin, (int, numpy.integer)) or not lowest <= signal_bin <= highest:
        raise MeasureError(f"signal bin {signal_bin} is not in band, bins {lowest} to {highest}")
    signal_bin = int(signal_bin)

    # one-sided power per bin
    # Scaling by the window's power gain makes white noise read its variance summed over
    # all bins, and a coherent sine its A^2/2 summed over its main lobe.
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(samples) / samples)
    spectrum = numpy.fft.rfft(record * window)
    power = 2 * numpy.abs(spectrum[:last_bin + 1]) ** 2 / (samples * numpy.sum(window**2))

    # signal against the rest of the band
    lobe = slice(signal_bin - neighbours, signal_bin + neighbours + 1)
    noise = power.copy()
    noise[:neighbours + 1] = 0
    largest = int(numpy.argmax(noise))
    if largest != signal_bin:
        raise MeasureError(f"the largest in-band bin is {largest}, not the signal bin {signal_bin}")
    signal_power = power[lobe].sum()
    noise[lobe] = 0
    noise_power = noise.sum()
    if not noise_power > 0:
        raise MeasureError("no noise in band, so the SNDR is unbounded")

    full_scale_power = 0.5
    return Figures(sndr_db=10 * math.log10(signal_power / noise_power),
                   signal_dbfs=10 * math.log10(signal_power / full_scale_power),
                   noise_dbfs=10 * math.log10(noise_power / full_scale_power),
                   signal_bin=signal_bin,
                   last_bin=last_bin,
                   noise_bins=last_bin + 1 - (neighbours + 1) - (2 * neighbours + 1))


def peak(levels_and_results):
    """The (level, result) pair with the highest SNDR; a result is a Figures or an SNDR in dB."""
    pairs = list(levels_and_results)
    if not pairs:
        raise MeasureError("no levels to pick a peak from")

    def figure(pair):
        value = pair[1].sndr_db if isinstance(pair[1], Figures) else float(pair[1])
        if not math.isfinite(value):
            raise MeasureError(f"the SNDR at level {pair[0]} is {value}")
        return value

    values = [figure(pair) for pair in pairs]
    return pairs[values.index(max(values))]
