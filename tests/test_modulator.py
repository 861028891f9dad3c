import numpy
import pytest

from measure.density import density
from model import loop
from tools.kit import bench

modulator = bench("modulator")


def test_inputs_are_read_in_order():
    assert modulator.inputs("0 0.3 -0.3") == [0.0, 0.3, -0.3]
    assert modulator.inputs("-0.8") == [-0.8]
    assert modulator.inputs("0.3,-0.3") == [0.3, -0.3]


@pytest.mark.parametrize("text", ["", "   ", "0 x -0.3", "0 nan", "0 1.2", "0.3 -1"])
def test_a_list_that_cant_be_read_fails(text):
    with pytest.raises(modulator.BenchError):
        modulator.inputs(text)


def test_each_input_steps_in_the_phase_2_ahead_of_its_segment():
    inp, inn = modulator.input_waves([0.0, 0.3, -0.3])
    points = numpy.array(inp.split(), dtype=float).reshape(-1, 2)
    negative = numpy.array(inn.split(), dtype=float).reshape(-1, 2)
    # ramp from zero with the supply to the first input, then a 1 ns step before each later segment
    assert points[0].tolist() == [0.0, 0.0] and points[1].tolist() == [modulator.RAMP, 1.5]
    for index, (before, after) in enumerate([(1.5, 1.65), (1.65, 1.35)], start=1):
        first_edge = modulator.CLOCK_START + modulator.segment_start(index) * modulator.PERIOD
        step = points[2 * index]
        assert first_edge - modulator.PERIOD / 2 < step[0] < first_edge
        assert step[1] == pytest.approx(before) and points[2 * index + 1][1] == pytest.approx(after)
    # INN mirrors INP about VCM, so +0.3 of full scale is INP above INN
    assert numpy.allclose(points[1:, 1] + negative[1:, 1], 3.0)


def test_segments_follow_each_other():
    assert modulator.segment_start(1) - modulator.segment_start(0) == 16 + 64
    assert modulator.segment_start(1, cycles=128) - modulator.segment_start(0, cycles=128) == 16 + 128
    first_edge = modulator.CLOCK_START + modulator.FIRST_EDGE * modulator.PERIOD
    assert modulator.COUNT_START < first_edge < modulator.COUNT_START + modulator.PERIOD


def test_the_model_runs_the_inputs_and_modes_in_turn(tmp_path):
    image = loop.compile_model(tmp_path)
    levels, modes = modulator.stimulus([0.0, 0.3, -0.3])
    first, rise = modulator.FIRST_EDGE, modulator.RISE_CYCLES
    assert len(levels) == len(modes) == first + 4 * 80 + rise
    assert levels[first + 80] == 0.3 and levels[first + 240] == -0.3 and levels[-1] == -0.3
    assert all(modes[:first + 240]) and not any(modes[first + 240:first + 320]) and all(modes[first + 320:])
    (bits, bits2), _ = loop.run(image, loop.IDEAL, tmp_path / "record.txt", samples=len(levels), levels=levels,
                                modes=modes, stage2=True)
    ones, ones2 = (bits + 1) / 2, (bits2 + 1) / 2
    found = [density(ones[first + 80 * index:first + 80 * (index + 1)]) for index in range(4)]
    assert found == pytest.approx([0.5, 0.65, 0.35, 0.35], abs=0.0023)
    # stage 2 converts in cascade mode, and DOUT2 stays low through the second-order stretch
    assert 0 < ones2[first + 16:first + 240].mean() < 1
    assert ones2[first + 241:first + 320].sum() == 0 and ones2[first + 320:].sum() > 0


def test_the_casc_pin_falls_for_the_stretch_and_rises_after_it():
    points = numpy.array(modulator.casc_wave([0.0, 0.3, -0.3], 3.3).split(), dtype=float).reshape(-1, 2)
    fall, rise = modulator.change_time(3), modulator.change_time(4)
    assert points[:, 1].tolist() == [0.0, 3.3, 3.3, 0.0, 0.0, 3.3]
    assert points[2, 0] == pytest.approx(fall) and points[4, 0] == pytest.approx(rise)
    assert rise - fall == pytest.approx(80 * modulator.PERIOD)


def test_a_stimulus_of_the_wrong_length_or_garbled_fails(tmp_path):
    image = loop.compile_model(tmp_path)
    with pytest.raises(loop.ModelError):
        loop.run(image, loop.IDEAL, tmp_path / "record.txt", samples=100, levels=[0.1] * 99)
    with pytest.raises(loop.ModelError):
        loop.run(image, loop.IDEAL, tmp_path / "record.txt", samples=3, levels=[0.1, float("nan"), 0.1])


def test_the_header_loses_only_the_list_of_inputs(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* tt vin_dc=0 0.3 -0.3\n.temp 27\n.param vdd=3.3\n.param vin_dc=0 0.3 -0.3\n")
    copy = modulator.readable_header(source, tmp_path)
    assert copy.read_text() == "* tt vin_dc=0 0.3 -0.3\n.temp 27\n.param vdd=3.3\n"


@pytest.mark.parametrize("stream", [None, "0 1 2\n", "0 0 0 3.3\n1e-9 nan 1e-9 3.3\n"])
def test_missing_or_garbled_records_fail_as_the_bench(tmp_path, monkeypatch, stream):
    monkeypatch.setattr(modulator, "write_deck", lambda *arguments, **options: (tmp_path / "modulator.sp", []))
    monkeypatch.setattr(modulator, "simulate", lambda deck: "")
    if stream is not None:
        (tmp_path / "stream.txt").write_text(stream)
    with pytest.raises(modulator.BenchError):
        modulator.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, [0.0], code=9)


def test_stage_2_density_against_its_input():
    bits = numpy.array([0] * 16 + [1, 1, 1, 0] * 16)
    found, mean, error = modulator.stage2_density(bits, numpy.full(80, 0.5))
    assert found == pytest.approx(0.75, abs=0.01) and mean == pytest.approx(0.5) and error < 0.01
    # a wrong sign or a factor of 2 in u2 reads far off
    assert modulator.stage2_density(bits, numpy.full(80, -0.5))[2] > 0.4
    assert modulator.stage2_density(bits, numpy.full(80, 1.0))[2] > 0.2
    # warm-up inputs don't count
    assert modulator.stage2_density(bits, numpy.r_[numpy.full(16, numpy.nan), numpy.full(64, 0.5)])[2] < 0.01
    with pytest.raises(modulator.MeasureError):
        modulator.stage2_density(bits[:-1], numpy.full(80, 0.5))


def test_start_counts_cycles_until_both_values():
    assert modulator.start_cycles([0, 0, 0, 1, 0, 1]) == 4
    assert modulator.start_cycles([1, 0, 1]) == 2
    assert modulator.start_cycles([0] * 24) == 25


def test_the_lag_between_dout_and_the_decisions():
    decisions = numpy.where(numpy.random.default_rng(1).random(200) > 0.5, 1.0, -1.0)
    bits = ((decisions + 1) / 2).astype(int)
    assert modulator.align(bits[1:], decisions) == 1
    assert modulator.align(bits, decisions[1:]) == -1
    assert modulator.align(bits, decisions) == 0
    with pytest.raises(modulator.MeasureError):
        modulator.align(1 - bits, decisions)


def test_v2_is_sampled_where_stage_2s_phase_1_falls():
    time = numpy.linspace(0, 100e-9, 10001)
    phase = numpy.where((time % 20e-9) < 10e-9, 3.3, 0.0)
    v2p = 1.5 + 0.1 * numpy.floor(time / 20e-9)
    levels = [numpy.ones(time.size), numpy.ones(time.size), numpy.ones(time.size), v2p, numpy.full(time.size, 1.5),
              numpy.ones(time.size), numpy.ones(time.size), phase, numpy.where(time > 40e-9, 3.3, 0.0)]
    v2, y = modulator.stage2_samples(time, levels, 3.3, 0.0)
    # falls at 10, 30, 50, 70 and 90 ns: v2 is 0.1 V higher every cycle and y rises at 40 ns
    assert v2 == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4], abs=1e-9)
    assert y.tolist() == [-1, -1, 1, 1, 1]
