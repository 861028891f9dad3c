import numpy
import pytest

from measure.cascade import combine
from measure.density import MeasureError
from measure.sndr import coherent_bin, sndr
from model import loop

SAMPLES = 2 ** 15


def test_known_record():
    first = [1, -1, 1, 1, -1]
    second = [1, 1, -1, 1, -1]
    # y1[n-1] + 4 (y2[n] - 2 y2[n-1] + y2[n-2]) from n = 2
    assert combine(first, second).tolist() == [-9, 17, -15]
    assert combine(first, second, inverse_c=8).tolist() != [-9, 17, -15]
    assert combine(second, first).tolist() != [-9, 17, -15]


def test_constant_stage_2_gives_the_first_stream_a_cycle_late():
    first = numpy.array([1, -1, -1, 1, 1, -1, 1])
    for level in (-1, 1):
        assert combine(first, numpy.full(7, level)).tolist() == first[1:-1].tolist()


@pytest.fixture(scope="module")
def streams(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cascade")
    image = loop.compile_model(folder)
    signal_bin = coherent_bin(150e3, samples=SAMPLES)
    (first, second), _ = loop.run(image, dict(loop.IDEAL, b2=0.5625), folder / "record.txt", amplitude=10 ** (-2 / 20),
                                  cycles=signal_bin, samples=SAMPLES, warmup=1024, history=2, stage2=True)
    return first, second, signal_bin


def test_ideal_cascade_reaches_third_order_and_each_error_loses_it(streams):
    first, second, signal_bin = streams
    right = sndr(combine(first, second), signal_bin).sndr_db
    assert right > 64
    # second-order stream alone, for scale
    assert sndr(first[2:], signal_bin).sndr_db < 52
    assert sndr(combine(first, second, inverse_c=8), signal_bin).sndr_db < right - 6
    assert sndr(combine(first, second, inverse_c=2), signal_bin).sndr_db < right - 6
    # A cycle off between the streams leaves E1 shaped to third order, so it costs only 0.9 to 2 dB here.
    for shift in (-1, 1):
        assert sndr(combine(numpy.roll(first, shift), second), signal_bin).sndr_db < right - 0.5


def test_swapped_streams_are_caught(streams):
    first, second, signal_bin = streams
    try:
        swapped = sndr(combine(second, first), signal_bin).sndr_db
    except MeasureError:
        return
    assert swapped < 40


@pytest.mark.parametrize("first, second", [
    ([1, -1, 1], [1, -1]),
    ([1, 0, 1, 1], [1, -1, 1, 1]),
    ([1, -1, float("nan"), 1], [1, -1, 1, 1]),
    ([1, -1], [1, -1]),
    ([], []),
    ([[1, -1, 1]], [[1, -1, 1]]),
])
def test_a_short_or_garbled_stream_fails(first, second):
    with pytest.raises(MeasureError):
        combine(first, second)


def test_a_missing_stage_2_record_fails(tmp_path, monkeypatch):
    image = loop.compile_model(tmp_path)
    original = loop.read_bits

    def without_stage_2(path):
        if str(path).endswith(".stage2"):
            raise loop.MeasureError(f"can't read {path}")
        return original(path)

    monkeypatch.setattr(loop, "read_bits", without_stage_2)
    with pytest.raises(loop.ModelError):
        loop.run(image, loop.IDEAL, tmp_path / "record.txt", samples=64, stage2=True)
