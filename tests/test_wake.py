import numpy
import pytest

from measure.density import MeasureError
from measure.wake import cycle_means, settled_after

PERIOD = 1e-8


def test_cycle_means_of_a_ramp_and_a_square():
    time = numpy.linspace(0, 10 * PERIOD, 10001)
    ramp = time / PERIOD
    square = numpy.where(time % PERIOD < PERIOD / 4, 1.0, 0.0)
    means = cycle_means(time, [ramp, square], 2 * PERIOD, PERIOD, 3)
    assert means[:, 0] == pytest.approx([2.5, 3.5, 4.5], abs=1e-3)
    assert means[:, 1] == pytest.approx([0.25] * 3, abs=0.02)


def test_cycle_means_outside_the_record_fail():
    time = numpy.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        cycle_means(time, [time], 8 * PERIOD, PERIOD, 5)


def test_settled_after_an_exponential():
    # 1 - exp(-k/10) enters a band of 0.01 after k = 10 ln(100), about 46 cycles
    series = 1 - numpy.exp(-numpy.arange(200) / 10)
    assert settled_after(series, 0.01) == 47
    assert settled_after(series, 0.02) == 40


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_after_sees_a_late_glitch_either_way(sign):
    series = numpy.ones(100)
    series[60] += sign * 0.5
    assert settled_after(series, 0.1) == 61


def test_settled_after_refuses_bad_input():
    with pytest.raises(MeasureError):
        settled_after([1.0] * 10, 0.1)
    with pytest.raises(MeasureError):
        settled_after([1.0] * 30 + [numpy.nan], 0.1)
    with pytest.raises(MeasureError):
        settled_after([1.0] * 40, 0.0)


def test_running_mean_of_a_step_and_its_edges():
    from measure.wake import running_mean
    assert list(running_mean([0, 0, 0, 8, 8, 8], 4)) == pytest.approx([2, 4, 6])
    assert list(running_mean([1, 2, 3], 1)) == [1, 2, 3]
    with pytest.raises(MeasureError):
        running_mean([1, 2], 3)
