import math

import numpy
import pytest

from measure.sndr import (MIN_SAMPLES, Figures, MeasureError, bin_frequency, coherent_bin, peak, read_bits, sndr)

RATE = 48e6
BAND = 1e6

# At 2^15 samples the in-band noise estimate spreads by about 0.23 dB rms, too much for a
# 0.2 dB check, so the known-answer cases run 2^18 samples with 5454 noise bins.
LONG = 2**18


def sine_in_noise(amplitude, sigma, samples=LONG, frequency=150e3, seed=7):
    signal_bin = coherent_bin(frequency, RATE, samples)
    time = numpy.arange(samples)
    noise = numpy.random.default_rng(seed).normal(0, sigma, samples)
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * time / samples) + noise, signal_bin


def expected_sndr(amplitude, sigma, figures, samples=LONG):
    # white noise of variance sigma^2 puts 2 sigma^2 / N in every one-sided bin
    noise = 2 * sigma**2 * figures.noise_bins / samples
    return 10 * math.log10(amplitude**2 / 2 / noise)


def test_coherent_bin_is_an_odd_prime_near_the_frequency():
    assert coherent_bin(150e3, RATE, 2**15) == 103
    signal_bin = coherent_bin(300e3, RATE, LONG)
    assert signal_bin % 2 == 1 and all(signal_bin % divisor for divisor in range(3, 50))
    assert abs(bin_frequency(signal_bin, RATE, LONG) - 300e3) < 2 * RATE / LONG
    with pytest.raises(MeasureError):
        coherent_bin(30e6, RATE, 2**15)


def test_band_holds_683_bins_at_the_minimum_record():
    record, signal_bin = sine_in_noise(0.5, 1e-3, samples=MIN_SAMPLES)
    figures = sndr(record, signal_bin)
    assert figures.last_bin == 682 and figures.noise_bins == 683 - 3 - 5


def test_sine_in_white_noise_gives_the_known_sndr():
    amplitude, sigma = 0.5, 0.005
    record, signal_bin = sine_in_noise(amplitude, sigma)
    figures = sndr(record, signal_bin, RATE, BAND)
    expected = expected_sndr(amplitude, sigma, figures)
    assert expected == pytest.approx(50.8, abs=0.05)
    assert figures.sndr_db == pytest.approx(expected, abs=0.2)
    assert figures.signal_dbfs == pytest.approx(20 * math.log10(amplitude), abs=0.02)
    assert figures.noise_dbfs == pytest.approx(figures.signal_dbfs - expected, abs=0.2)


def test_factor_of_two_moves_level_and_sndr_by_6_db():
    sigma = 0.005
    full = sndr(*sine_in_noise(0.5, sigma))
    half = sndr(*sine_in_noise(0.25, sigma))
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.05)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.05)
    assert full.noise_dbfs == pytest.approx(half.noise_dbfs, abs=0.05)

    # a scale wrong by 2 in the signal or the noise misses the 0.2 dB check
    assert abs(full.sndr_db - expected_sndr(1.0, sigma, full)) > 0.2
    assert abs(full.sndr_db - expected_sndr(0.5, 2 * sigma, full)) > 0.2
    assert abs(full.signal_dbfs - 20 * math.log10(1.0)) > 0.2


def test_wrong_signal_bin_fails():
    record, signal_bin = sine_in_noise(0.5, 0.05, samples=MIN_SAMPLES)
    sndr(record, signal_bin)
    for wrong in (signal_bin - 1, signal_bin + 1, signal_bin + 40):
        with pytest.raises(MeasureError):
            sndr(record, wrong)


def test_bin_outside_the_band_fails():
    record, signal_bin = sine_in_noise(0.5, 0.05, samples=MIN_SAMPLES, frequency=1.2e6)
    assert signal_bin > 682
    with pytest.raises(MeasureError):
        sndr(record, signal_bin)
    for wrong in (1, 4, 681, 683):
        with pytest.raises(MeasureError):
            sndr(record, wrong)


def test_short_or_bad_record_fails():
    record, signal_bin = sine_in_noise(0.5, 0.05, samples=MIN_SAMPLES)
    with pytest.raises(MeasureError):
        sndr(record[:-1], signal_bin)
    record[1000] = numpy.nan
    with pytest.raises(MeasureError):
        sndr(record, signal_bin)


def test_peak_picks_the_highest_sndr_in_either_order():
    sweep = [(-6.0, 48.1), (-3.0, 50.4), (0.0, 44.9)]
    assert peak(sweep) == (-3.0, 50.4)
    assert peak(reversed(sweep)) == (-3.0, 50.4)
    low = Figures(47.0, -9.0, -56.0, 103, 682, 675)
    high = Figures(50.0, -3.0, -53.0, 103, 682, 675)
    assert peak([(-9.0, low), (-3.0, high)])[0] == -3.0
    assert peak([(-3.0, high), (-9.0, low)])[0] == -3.0
    with pytest.raises(MeasureError):
        peak([])
    with pytest.raises(MeasureError):
        peak([(-3.0, 50.0), (0.0, float("nan"))])


def test_record_file_reads_ones_as_plus_full_scale(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(read_bits(path)) == [1.0, -1.0, -1.0, 1.0]
    path.write_text("0\n1\n\n")
    assert list(read_bits(path)) == [-1.0, 1.0]


def test_missing_empty_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "absent.txt")
    path = tmp_path / "record.txt"
    for text in ("", "\n", "0\n1\n2\n", "0\n1 \n", "0\n\n1\n", "0.5\n", "1\r\n0\r\n", "-1\n1\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_bits(path)
