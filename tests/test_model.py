import pathlib

import numpy
import pytest

from measure.density import density
from model import loop
from model.parameters import ParameterError, capacitors, figure

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return loop.compile_model(tmp_path_factory.mktemp("model"))


def ones(image, tmp_path, parameters=loop.IDEAL, **stimulus):
    bits, peaks = loop.run(image, parameters, tmp_path / "record.txt", **stimulus)
    return (bits + 1) / 2, peaks


def test_dc_density_follows_the_input_and_its_sign(image, tmp_path):
    up, _ = ones(image, tmp_path, level=0.3, samples=400)
    down, _ = ones(image, tmp_path, level=-0.3, samples=400)
    assert density(up, warmup=16, count=256) == pytest.approx(0.65, abs=0.003)
    assert density(down, warmup=16, count=256) == pytest.approx(0.35, abs=0.003)


def test_reference_scales_the_input(image, tmp_path):
    bits, _ = ones(image, tmp_path, dict(loop.IDEAL, vref=2.0), level=0.3, samples=400)
    assert density(bits, warmup=16, count=256) == pytest.approx(0.575, abs=0.003)


def test_ideal_loop_follows_the_difference_equations(image, tmp_path):
    bits, peaks = ones(image, tmp_path, level=0.2, samples=64)
    v1, v2, y, expected, v2_peak = 0.0, 0.0, -1.0, [], 0.0
    for _ in range(64):
        y = 1.0 if v2 > 0 else -1.0
        expected.append((y + 1) / 2)
        v1, v2 = v1 + 0.5 * (0.2 - y), v2 + 0.5 * v1 - 0.5 * y
        v2_peak = max(v2_peak, abs(v2))
    assert list(bits) == expected
    assert peaks["v2_peak"] == pytest.approx(v2_peak, abs=1e-5)


def test_clipping_is_counted_and_holds_the_output(image, tmp_path):
    _, free = ones(image, tmp_path, level=0.5, samples=200)
    _, clipped = ones(image, tmp_path, dict(loop.IDEAL, clip2=0.4), level=0.5, samples=200)
    assert free["clips2"] == 0 and free["v2_peak"] > 0.4
    assert clipped["clips2"] > 0 and clipped["v2_peak"] == pytest.approx(0.4)


def test_noise_is_seeded(image, tmp_path):
    noisy = dict(loop.IDEAL, noise1=0.05)
    first, _ = ones(image, tmp_path, noisy, level=0.1, samples=300, seed=3)
    again, _ = ones(image, tmp_path, noisy, level=0.1, samples=300, seed=3)
    other, _ = ones(image, tmp_path, noisy, level=0.1, samples=300, seed=4)
    quiet, _ = ones(image, tmp_path, level=0.1, samples=300)
    assert numpy.array_equal(first, again)
    assert not numpy.array_equal(first, other) and not numpy.array_equal(first, quiet)


def test_missing_parameter_fails(image, tmp_path):
    parameters = dict(loop.IDEAL)
    del parameters["b2"]
    with pytest.raises(loop.ModelError):
        loop.run(image, parameters, tmp_path / "record.txt")


def test_figures_are_read_from_the_log():
    log = "gain_db_12 = 61.5\n  gain_db_12 = 62.0\ngain_db_22 = 59.1\nrange1_v = nan\npm = abc\n"
    assert figure(log, "gain_db_12") == 62.0
    assert figure(log, "gain_db_22") == 59.1
    for name in ("range1_v", "pm", "gain_db_11"):
        with pytest.raises(ParameterError):
            figure(log, name)


def test_capacitor_units_by_role():
    units = capacitors((CASES / "integrators.spice").read_text())
    assert units["cs1"] == [(12.9e-6, 12.9e-6)]
    assert len(units["cint1"]) == 2 and len(units["cint2"]) == 1
    assert units["cd2"] == [(14.42e-6, 14.42e-6)]
    assert units["cs2"] == [(12.9e-6, 12.9e-6)]
    assert units["cy3"] == [(4.564e-6, 4.564e-6)] and len(units["cint3"]) == 4
    assert units["cs3"] == units["cd3"] == [(9.13e-6, 9.13e-6)]


def test_missing_capacitor_fails():
    text = (CASES / "integrators.spice").read_text().replace("XCDP RIGHTP DACP", "XCDP RIGHTP DACX")
    with pytest.raises(ParameterError):
        capacitors(text)
