import math
import pathlib
import sys

import numpy
import pytest

from measure.decimator import (FULL_SCALE, MeasureError, cic_kernel, cic_response, dc_gain, dc_offset,
                               impulse_response, read_bits, read_taps, read_words, reference, response,
                               tone_amplitude, tone_gain_db, worst_pattern, worst_words)

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ocadelta_decimator.sv"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


@pytest.fixture(scope="module")
def design():
    return read_taps(RTL)


def registers(bits, taps, shift):
    """The RTL's registers clock by clock, as a second route to its words."""
    half = taps.size // 2
    phase = bit = accumulator = 0
    integrators, delays, line = [0, 0, 0], [0, 0, 0], [0] * (taps.size + 1)
    out = []
    for edge, value in enumerate(bits):
        step = min(phase, half)
        late = int(phase > 5)
        older = 0 if step == half else line[taps.size - 1 - step + late]
        product = (line[step + late] + older) * int(taps[step])
        if phase == half + 1:
            out.append((edge, accumulator >> shift))
        if phase == 0:
            accumulator = (1 << (shift - 1)) + product
        elif phase <= half:
            accumulator += product
        if phase in (5, 11):
            combs = [integrators[2]]
            for delay in delays:
                combs.append((combs[-1] - delay) % 256)
            delays = combs[:3]
            line = [2 * combs[3] - 216] + line[:-1]
        integrators = [(integrators[0] + bit) % 256, (integrators[1] + integrators[0]) % 256,
                       (integrators[2] + integrators[1]) % 256]
        bit = int(value)
        phase = (phase + 1) % 12
    return out


def test_cic_kernel_and_droop():
    kernel = cic_kernel()
    assert kernel.size == 16 and kernel.sum() == 216 and list(kernel) == list(kernel[::-1])
    assert cic_response(0.0) == 1.0
    assert 20 * math.log10(cic_response(1e6)) == pytest.approx(-0.655, abs=0.002)
    assert cic_response(8e6) < 1e-12 and cic_response(16e6) < 1e-12


def test_taps_from_the_rtl_put_full_scale_at_2_to_the_14(design):
    taps, shift = design
    assert taps.size == 15 and list(taps) == list(taps[::-1])
    assert (216 * int(taps.sum()) + (1 << (shift - 1))) >> shift == FULL_SCALE
    assert response(taps, [0.0])[0] == pytest.approx(1.0, abs=1e-4)


def test_reference_matches_the_registers_clock_by_clock(design):
    taps, shift = design
    rng = numpy.random.default_rng(3)
    bits = numpy.concatenate([rng.integers(0, 2, 600), numpy.ones(300, int), numpy.zeros(300, int),
                              (rng.random(600) < 0.9).astype(int)])
    edges, words = reference(bits, taps, shift)
    assert list(zip(edges.tolist(), words.tolist())) == registers(bits, taps, shift)


def test_reference_timing_and_levels(design):
    taps, shift = design
    bits = numpy.array([0] * 300 + [1] * 300)
    edges, words = reference(bits, taps, shift)
    assert edges[0] == 8 and words[0] == 0 and set(numpy.diff(edges)) == {12}
    levels = dict(zip(edges.tolist(), words.tolist()))
    # word m holds the bits up to edge 12m - 5: the word at 308 holds bit 295, the one at 320 bit 307
    assert levels[296] == levels[308] == -FULL_SCALE and levels[320] != -FULL_SCALE
    assert levels[584] == FULL_SCALE


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)])
def test_worst_patterns_reach_the_predicted_extremes(design, order):
    taps, shift = design
    top, bottom = worst_words(taps, shift)
    assert top == pytest.approx(1.396, abs=0.001) and bottom == -top
    bits = numpy.concatenate([numpy.zeros(240, int)] + [worst_pattern(taps, sign) for sign in order])
    edges, words = reference(bits, taps, shift)
    levels = dict(zip(edges.tolist(), words.tolist()))
    for index, sign in enumerate(order):
        extreme = levels[240 + 120 * index + 116]
        assert extreme == round(sign * top * FULL_SCALE)
        assert sign * extreme == max(sign * word for word in words)


def test_impulse_response_sums_to_the_dc_gain(design):
    taps, _ = design
    weights = impulse_response(taps)
    assert weights.size == 100 and weights.sum() == 216 * taps.sum()


def test_reference_refuses_bad_input(design):
    taps, shift = design
    with pytest.raises(MeasureError):
        reference([0, 1, 2], taps, shift)
    with pytest.raises(MeasureError):
        reference([], taps, shift)
    with pytest.raises(MeasureError):
        reference([0, 1] * 50, taps[:-1], shift)
    with pytest.raises(MeasureError):
        reference([0, 1] * 50, taps + numpy.arange(taps.size), shift)


def test_tone_amplitude_of_a_coherent_sine():
    count = 512
    index = numpy.arange(count)
    record = 0.3 * numpy.sin(2 * numpy.pi * 37 * index / count + 0.4) + 0.25
    assert tone_amplitude(record, 37) == pytest.approx(0.3, rel=1e-9)
    # the folded bin reads the same tone
    assert tone_amplitude(record, count - 37) == pytest.approx(0.3, rel=1e-9)
    assert tone_amplitude(record, 38) < 1e-12


@pytest.mark.parametrize("cycles", [37.5, 0, 512, 256])
def test_tone_amplitude_refuses_incoherent_or_edge_bins(cycles):
    with pytest.raises(MeasureError):
        tone_amplitude(numpy.zeros(512), cycles)


def test_tone_amplitude_refuses_garbled_records():
    with pytest.raises(MeasureError):
        tone_amplitude([1.0, numpy.nan] * 20, 3)
    with pytest.raises(MeasureError):
        tone_amplitude([1.0] * 8, 3)


def square_bits(words, cycles):
    """A +-1 square wave of `cycles` over 12 `words` as 0 and 1; its fundamental is 4/pi."""
    index = numpy.arange(12 * words)
    return (numpy.sin(2 * numpy.pi * (cycles * index + 0.5) / (12 * words)) > 0).astype(int)


def test_tone_gain_against_the_bits():
    words, cycles = 256, 11
    bits = square_bits(words, cycles)
    assert tone_amplitude(2.0 * bits - 1, cycles) == pytest.approx(4 / math.pi, rel=2e-3)
    into = tone_amplitude(2.0 * bits - 1, cycles)
    index = numpy.arange(words)
    half = 0.5 * into * FULL_SCALE * numpy.cos(2 * numpy.pi * cycles * index / words)
    assert tone_gain_db(half, bits, cycles) == pytest.approx(-6.0206, abs=1e-3)
    assert tone_gain_db(2 * half, bits, cycles) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(MeasureError):
        tone_gain_db(half[:-1], bits, cycles)


def test_dc_gain_and_offset():
    bits = numpy.array([1, 1, 1, 0] * 300)
    assert dc_gain(numpy.full(100, FULL_SCALE / 2), bits) == pytest.approx(1.0)
    assert dc_gain(numpy.full(100, FULL_SCALE), bits) == pytest.approx(2.0)
    assert dc_gain(numpy.full(100, -FULL_SCALE / 2), bits) == pytest.approx(-1.0)
    assert dc_gain(numpy.full(100, -FULL_SCALE / 2), 1 - bits) == pytest.approx(1.0)
    assert dc_offset(numpy.full(100, FULL_SCALE / 2 + 3), bits) == pytest.approx(3.0)
    assert dc_offset(numpy.full(100, -FULL_SCALE / 2), 1 - bits) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        dc_gain(numpy.full(100, 10.0), [0, 1] * 60)
    with pytest.raises(MeasureError):
        dc_offset([], bits)


def test_read_taps_refuses_a_broken_block(tmp_path, design):
    text = RTL.read_text()
    cases = {
        "missing": None,
        "no_block": text.replace("// begin generated taps", "// taps"),
        "no_shift": text.replace("localparam int SHIFT", "localparam int SHIFTED"),
        "gap": text.replace("            3: return", "            9: return"),
        "twice": text + "\n// begin generated taps\n// end generated taps\n",
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.sv"
        if body is not None:
            path.write_text(body)
        with pytest.raises(MeasureError):
            read_taps(path)


def test_read_bits_and_words(tmp_path):
    (tmp_path / "bits.txt").write_text("0110\n10")
    assert list(read_bits(tmp_path / "bits.txt")) == [0, 1, 1, 0, 1, 0]
    (tmp_path / "words.txt").write_text("8 0\n20 -16384\n")
    edges, words = read_words(tmp_path / "words.txt")
    assert list(edges) == [8, 20] and list(words) == [0, -16384]
    for name, text in {"bits.txt": "01x1", "words.txt": "8 0\n20\n"}.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "bits.txt")
    with pytest.raises(MeasureError):
        read_words(tmp_path / "words.txt")
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasureError):
        read_words(tmp_path / "empty.txt")


def test_bench_output_parsing():
    figures, records = logic.parse("all_ones_word = 16384\nrecord gain_p050 10 78 1024 0\nFAIL x\nfailures = 0\n",
                                   ["failures", "all_ones_word"])
    assert figures == {"all_ones_word": "16384", "failures": "0"}
    assert records == [("gain_p050", 10, 78, 1024, 0)]
    with pytest.raises(logic.BenchError):
        logic.parse("failures = nan\n", ["failures"])
    with pytest.raises(logic.BenchError):
        logic.parse("", ["reset_unknowns"])
