#!/usr/bin/env python3
"""SNDR bench: the model's parameters from the block decks at this corner, then the model over input level."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import MeasureError  # noqa: E402
from measure.sndr import bin_frequency, coherent_bin, peak, sndr  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import ParameterError, shared, source  # noqa: E402

SAMPLES = 2 ** 15
WARMUP = 1024
TONE = 150e3
SEED = 1
LEVELS = (-40, -30, -20, -12, -8, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1, -0.5, 0)

# The peak moves by about half a dB with the noise draw and the tone, more than the designs that we compare
# differ, so the peak is also taken over three tones and four seeds near the peak level.
SPREAD_TONES = (60e3, 150e3, 300e3)
SPREAD_SEEDS = (1, 2, 3, 4)
SPREAD_LEVELS = (-5, -4, -3.5, -3, -2.5, -2, -1.5)


def sweep(image, parameters, folder, signal_bin, levels=LEVELS, seed=SEED):
    """SNDR figures and the integrators' peaks at each level (dBFS)."""
    results = []
    for level in levels:
        bits, peaks = loop.run(image, parameters, folder / f"record_{level:+.1f}.txt", amplitude=10 ** (level / 20),
                               cycles=signal_bin, samples=SAMPLES, warmup=WARMUP, seed=seed)
        try:
            figures = sndr(bits, signal_bin)
        except MeasureError:
            # an overloaded loop puts its largest in-band bin elsewhere; it can't be the peak
            figures = None
        results.append((level, figures, peaks))
    return results


def best(results):
    measured = [(level, figures) for level, figures, _ in results if figures is not None]
    if not measured:
        raise MeasureError("the loop overloaded at every level")
    level, figures = peak(measured)
    peaks = next(peaks for each, _, peaks in results if each == level)
    return level, figures, peaks


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        parameters, figures, place, reused = shared(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                    folder, float(os.environ["SIGNOFF_TEMP"]))
    except ParameterError as error:
        sys.exit(f"model parameters: {error}")
    print(source(place, reused))
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "model_code" else f"{name} = {value:.6g}")

    signal_bin = coherent_bin(TONE, samples=SAMPLES)
    (folder / "spread").mkdir(exist_ok=True)
    try:
        image = loop.compile_model(folder / "model")
        results = sweep(image, parameters, folder, signal_bin)
        quiet = dict(parameters, noise1=0.0, noise2=0.0)
        level, figures, peaks = best(results)
        quiet_bits, _ = loop.run(image, quiet, folder / "record_quiet.txt", amplitude=10 ** (level / 20),
                                 cycles=signal_bin, samples=SAMPLES, warmup=WARMUP, seed=SEED)
        quiet_figures = sndr(quiet_bits, signal_bin)
        # the same capacitor ratios with ideal OTAs and comparator and no noise: the loop's own ceiling
        ideal = dict(loop.IDEAL, a1=parameters["a1"], a2=parameters["a2"], b2=parameters["b2"])
        ideal_level, ideal_figures, _ = best(sweep(image, ideal, folder, signal_bin))
        spread = [best(sweep(image, parameters, folder / "spread", coherent_bin(tone, samples=SAMPLES),
                             SPREAD_LEVELS, seed))[1].sndr_db for tone in SPREAD_TONES for seed in SPREAD_SEEDS]
    except (loop.ModelError, MeasureError) as error:
        sys.exit(f"model run: {error}")

    print(f"tone {bin_frequency(signal_bin, samples=SAMPLES) / 1e3:.2f} kHz (bin {signal_bin} of {SAMPLES}), "
          f"{WARMUP} cycles of warm-up, seed {SEED}")
    print("level_dbfs  sndr_db  noise_dbfs  v1_peak_v  v2_peak_v  clips1  clips2")
    for each, result, each_peaks in results:
        text = f"{result.sndr_db:7.2f}  {result.noise_dbfs:9.2f}" if result else "   overload        "
        print(f"{each:10.1f}  {text}  {each_peaks['v1_peak']:9.3f}  {each_peaks['v2_peak']:9.3f}  "
              f"{each_peaks['clips1']:6.0f}  {each_peaks['clips2']:6.0f}")

    print(f"peak_db = {figures.sndr_db:.3f}")
    print(f"peak_level_dbfs = {level:.1f}")
    print(f"noise_dbfs = {figures.noise_dbfs:.3f}")
    print(f"quiet_noise_dbfs = {quiet_figures.noise_dbfs:.3f}")
    print(f"quiet_peak_db = {quiet_figures.sndr_db:.3f}")
    print(f"v1_peak_v = {peaks['v1_peak']:.4f}")
    print(f"v2_peak_v = {peaks['v2_peak']:.4f}")
    print(f"ideal_peak_db = {ideal_figures.sndr_db:.3f}")
    print(f"ideal_level_dbfs = {ideal_level:.1f}")
    print(f"spread_mean_db = {sum(spread) / len(spread):.3f}")
    print(f"spread_min_db = {min(spread):.3f}")
    print(f"spread_max_db = {max(spread):.3f}")


if __name__ == "__main__":
    main()
