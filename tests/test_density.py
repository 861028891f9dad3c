import numpy
import pytest

from measure.density import (MeasureError, density, ideal_density, read_wrdata, sample_bits, triangular_weights)

VDD = 3.3
PERIOD = 1 / 48e6


def waveform(bits, edge=0.2e-9, points=40):
    """CLK and DOUT as the modulator drives them: DOUT changes just after CLK falls."""
    time = numpy.linspace(0, len(bits) * PERIOD, len(bits) * points, endpoint=False)
    phase = (time % PERIOD) / PERIOD
    clock = numpy.where(phase < 0.5, VDD, 0.0)
    index = numpy.minimum(((time - 0.55 * PERIOD) // PERIOD).astype(int), len(bits) - 1)
    dout = numpy.where(index >= 0, numpy.array(bits)[numpy.maximum(index, 0)] * VDD, 0.0)
    return time, clock, dout


def test_weights_are_triangular_and_sum_to_one():
    weights = triangular_weights(128)
    assert weights.sum() == pytest.approx(1)
    assert weights[0] == pytest.approx(1 / 4160) and weights[63] == pytest.approx(64 / 4160)
    assert weights[64] == weights[63] and weights[127] == weights[0]


def test_known_streams():
    assert density([1, 0] * 80) == pytest.approx(0.5, abs=1e-3)
    stream = ([1, 1, 0] * 60)[:160]
    assert density(stream) == pytest.approx(2 / 3, abs=0.01)
    assert density([1] * 144) == 1 and density([0] * 144) == 0


def test_weighting_favours_the_middle():
    # ones only in the middle 64 of the 128 weighed bits: weight 3/4 of the total, not a plain 1/2
    bits = [0] * 16 + [0] * 32 + [1] * 64 + [0] * 32
    assert density(bits, count=128) == pytest.approx(0.75, abs=0.01)
    # the same with the bench's 64 weighed bits, and warm-up bits never count
    assert density([0] * 16 + [0] * 16 + [1] * 32 + [0] * 16) == pytest.approx(0.75, abs=0.02)
    assert density([1] * 16 + [0] * 64) == 0


def test_ideal_density_sign():
    assert ideal_density(0.3) == pytest.approx(0.65)
    assert ideal_density(-0.3) == pytest.approx(0.35)
    with pytest.raises(MeasureError):
        ideal_density(1.5)


def test_sampling_at_rising_edges_reads_the_stream():
    bits = [1, 1, 0, 1, 0, 0, 0, 1] * 20
    time, clock, dout = waveform(bits)
    sampled = sample_bits(time, clock, dout, VDD)
    # the first rising edge after bit n is set reads bit n
    assert list(sampled[:40]) == bits[:40]
    # sampling at falling edges, a swapped edge, would read the bits before they settle
    falling = sample_bits(time, VDD - clock, dout, VDD)
    assert list(falling[:40]) != bits[:40]


def test_too_short_a_stream_fails():
    with pytest.raises(MeasureError):
        density([1, 0] * 20)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0\n1e-9 x 3.3\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{n}e-9 0 {n}e-9" for n in range(20)))
    with pytest.raises(MeasureError):
        read_wrdata(short, 2)


def test_dout_between_rails_fails():
    time, clock, dout = waveform([1, 0] * 10)
    with pytest.raises(MeasureError):
        sample_bits(time, clock, dout * 0 + VDD / 2, VDD)


def test_a_repeated_time_point_keeps_the_later_one_and_a_backward_one_fails(tmp_path):
    rows = [f"{n}e-9 {n} {n}e-9 {2 * n}" for n in range(20)]
    rows.insert(8, "7e-9 70 7e-9 140")
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("\n".join(rows))
    time, (first, second) = read_wrdata(repeated, 2)
    assert time.size == 20 and first[7] == 70 and second[7] == 140 and first[8] == 8
    rows[8] = "6.5e-9 65 6.5e-9 130"
    backward = tmp_path / "backward.txt"
    backward.write_text("\n".join(rows))
    with pytest.raises(MeasureError):
        read_wrdata(backward, 2)
