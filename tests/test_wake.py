import pathlib

import numpy
import pytest

from measure.density import MeasureError
from measure.wake import cycle_means, running_mean, settled_after, settled_cycle

PERIOD = 1e-8
CASES = pathlib.Path(__file__).parent / "cases"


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


def square_ripple(count, amplitude=0.005, period=10):
    """The cycle-to-cycle ripple that a bit pattern leaves on a level, a square wave of `period` cycles."""
    return amplitude * numpy.sign(numpy.sin(2 * numpy.pi * numpy.arange(count) / period + 0.3))


@pytest.mark.parametrize("case", ["v2_cm_tt_m08.txt", "v2_cm_ff_cold_p08.txt"])
def test_settled_cycle_holds_against_the_bit_pattern_ripple(case):
    # At -0.8 of full scale (tt) and +0.8 (ff_cold) v2's common mode dips by 50 to 80 mV near cycle 30 and is
    # back by cycle 40, after which the bit pattern makes it wander by 10 to 15 mV over 20 cycles or more.
    # Against a 10 mV band alone those runs settled at cycles 76 and 54, after their count began at 45.
    series = numpy.loadtxt(CASES / case)
    assert series.size == 109 and series[25:35].min() < series[-64:].mean() - 0.04
    assert settled_after(running_mean(series, 8), 0.01) + 8 > 45
    assert 36 <= settled_cycle(series, 0.01, 8) <= 45


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step_at", [45, 60, 75, 90, 100])
def test_settled_cycle_still_sees_a_late_level(sign, step_at):
    # a level that moves by 30 mV anywhere in the last 64 of 109 cycles has not settled before it
    series = numpy.where(numpy.arange(109) < step_at, 0.0, sign * 0.03) + square_ripple(109)
    assert settled_cycle(series, 0.01, 8) >= step_at


def test_settled_cycle_of_a_quiet_level_is_one_window():
    assert settled_cycle(numpy.full(80, 1.5), 0.01, 8) == 8
    assert settled_cycle(1.5 + square_ripple(80), 0.01, 8) == 8


def test_settled_cycle_refuses_bad_input():
    with pytest.raises(MeasureError):
        settled_cycle(numpy.ones(70), 0.01, 8)
    with pytest.raises(MeasureError):
        settled_cycle(numpy.append(numpy.ones(80), numpy.nan), 0.01, 8)
    with pytest.raises(MeasureError):
        settled_cycle(numpy.ones(80), 0.0, 8)
