#!/usr/bin/env python3
"""SNDR bench: the model's parameters from the block decks at this corner, then the model over input level, in
second-order mode (DOUT alone) and in cascade mode (Y from DOUT and DOUT2)."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.cascade import combine  # noqa: E402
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


def output(image, parameters, record, level, signal_bin, seed=SEED, cascade=False):
    """One model run at `level` dBFS: DOUT with CASC low, or the cascade's Y with CASC high, and the peaks."""
    if not cascade:
        return loop.run(image, parameters, record, amplitude=10 ** (level / 20), cycles=signal_bin, samples=SAMPLES,
                        warmup=WARMUP, seed=seed, casc=False)
    (first, second), peaks = loop.run(image, parameters, record, amplitude=10 ** (level / 20), cycles=signal_bin,
                                      samples=SAMPLES, warmup=WARMUP, seed=seed, casc=True, stage2=True, history=2)
    return combine(first, second), peaks


def sweep(image, parameters, folder, signal_bin, levels=LEVELS, seed=SEED, cascade=False):
    """SNDR figures and the integrators' peaks at each level (dBFS)."""
    results = []
    for level in levels:
        name = f"{'cascade' if cascade else 'record'}_{level:+.1f}.txt"
        bits, peaks = output(image, parameters, folder / name, level, signal_bin, seed, cascade)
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
    quiet = dict(parameters, noise1=0.0, noise2=0.0, noise3=0.0)
    # the same capacitor ratios with ideal OTAs and comparators and no noise: each mode's own ceiling
    ideal = dict(loop.IDEAL, **{name: parameters[name] for name in ("a1", "a2", "b2", "kv", "ky", "k3")})
    modes = {}
    try:
        image = loop.compile_model(folder / "model")
        for cascade in (False, True):
            results = sweep(image, parameters, folder, signal_bin, cascade=cascade)
            level, found, peaks = best(results)
            quiet_bits, _ = output(image, quiet, folder / f"quiet_{int(cascade)}.txt", level, signal_bin,
                                   cascade=cascade)
            ideal_level, ideal_figures, _ = best(sweep(image, ideal, folder / "spread", signal_bin, cascade=cascade))
            modes[cascade] = (results, level, found, peaks, sndr(quiet_bits, signal_bin), ideal_level, ideal_figures)
        spread = [best(sweep(image, parameters, folder / "spread", coherent_bin(tone, samples=SAMPLES),
                             SPREAD_LEVELS, seed))[1].sndr_db for tone in SPREAD_TONES for seed in SPREAD_SEEDS]
    except (loop.ModelError, MeasureError) as error:
        sys.exit(f"model run: {error}")

    print(f"tone {bin_frequency(signal_bin, samples=SAMPLES) / 1e3:.2f} kHz (bin {signal_bin} of {SAMPLES}), "
          f"{WARMUP} cycles of warm-up, seed {SEED}")
    for cascade, prefix in ((False, ""), (True, "cascade_")):
        results, level, found, peaks, quiet_figures, ideal_level, ideal_figures = modes[cascade]
        print("cascade mode, Y = y1[n-1] + 4 (y2[n] - 2 y2[n-1] + y2[n-2])" if cascade
              else "second-order mode, CASC low, DOUT")
        print("level_dbfs  sndr_db  noise_dbfs  v1_peak_v  v2_peak_v  v3_peak_v  clips1  clips2  clips3")
        for each, result, each_peaks in results:
            text = f"{result.sndr_db:7.2f}  {result.noise_dbfs:9.2f}" if result else "   overload        "
            print(f"{each:10.1f}  {text}  {each_peaks['v1_peak']:9.3f}  {each_peaks['v2_peak']:9.3f}  "
                  f"{each_peaks['v3_peak']:9.3f}  {each_peaks['clips1']:6.0f}  {each_peaks['clips2']:6.0f}  "
                  f"{each_peaks['clips3']:6.0f}")
        print(f"{prefix}peak_db = {found.sndr_db:.3f}")
        print(f"{prefix}peak_level_dbfs = {level:.1f}")
        print(f"{prefix}noise_dbfs = {found.noise_dbfs:.3f}")
        print(f"{prefix}quiet_noise_dbfs = {quiet_figures.noise_dbfs:.3f}")
        print(f"{prefix}quiet_peak_db = {quiet_figures.sndr_db:.3f}")
        for name in ("v1_peak", "v2_peak", "v3_peak"):
            print(f"{prefix}{name}_v = {peaks[name]:.4f}")
        print(f"{prefix}ideal_peak_db = {ideal_figures.sndr_db:.3f}")
        print(f"{prefix}ideal_level_dbfs = {ideal_level:.1f}")
    print(f"spread_mean_db = {sum(spread) / len(spread):.3f}")
    print(f"spread_min_db = {min(spread):.3f}")
    print(f"spread_max_db = {max(spread):.3f}")


if __name__ == "__main__":
    main()
