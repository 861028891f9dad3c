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


def test_the_model_runs_the_inputs_in_turn(tmp_path):
    image = loop.compile_model(tmp_path)
    levels = modulator.stimulus([0.0, 0.3, -0.3])
    assert len(levels) == modulator.FIRST_EDGE + 3 * 80
    assert levels[modulator.FIRST_EDGE + 80] == 0.3 and levels[-1] == -0.3
    bits, _ = loop.run(image, loop.IDEAL, tmp_path / "record.txt", samples=len(levels), levels=levels)
    ones = (bits + 1) / 2
    found = [density(ones[modulator.FIRST_EDGE + 80 * index:modulator.FIRST_EDGE + 80 * (index + 1)])
             for index in range(3)]
    assert found == pytest.approx([0.5, 0.65, 0.35], abs=0.0023)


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
    monkeypatch.setattr(modulator, "write_deck", lambda *arguments, **options: tmp_path / "modulator.sp")
    monkeypatch.setattr(modulator, "simulate", lambda deck: "")
    if stream is not None:
        (tmp_path / "stream.txt").write_text(stream)
    with pytest.raises(modulator.BenchError):
        modulator.run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 3.3, [0.0], code=9)
