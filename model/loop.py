"""Runs the real-number model of the loop in Icarus and reads its record."""
import pathlib
import re
import subprocess

import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.density import MeasureError  # noqa: E402
from measure.sndr import read_bits  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "ocadelta.sv", ROOT / "model" / "ocadelta_tb.sv"]

# the loop as drawn in the plan: capacitor ratios alone, no leak, settling error, clipping, offset or noise
IDEAL = {"vref": 1.0, "a1": 0.5, "a2": 0.5, "b2": 0.5, "gain1": 1e9, "gain2": 1e9, "settle1": 0.0,
         "settle2": 0.0, "clip1": 1e9, "clip2": 1e9, "offset": 0.0, "hysteresis": 0.0, "noise1": 0.0,
         "noise2": 0.0}
NAMES = tuple(IDEAL)
PEAKS = ("v1_peak", "v2_peak", "clips1", "clips2")


class ModelError(Exception):
    """The model did not compile or run, or left a record that can't be read."""


def compile_model(folder):
    """Compile the model and its stimulus into `folder`; returns the vvp image."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ocadelta_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return image


def run(image, parameters, record, level=0.0, amplitude=0.0, cycles=0.0, samples=1024, warmup=0, seed=1,
        levels=None):
    """One run of `samples` cycles after `warmup`; returns the bits (-1 or +1) and the integrators' peaks.

    `levels`, where given, is the DC input of each of the `samples` cycles in place of `level`.
    """
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    record = pathlib.Path(record)
    arguments = [f"+{name}={float(parameters[name]):.9g}" for name in NAMES]
    arguments += [f"+level={level:.9g}", f"+amplitude={amplitude:.9g}", f"+cycles={cycles:.9g}",
                  f"+samples={samples}", f"+warmup={warmup}", f"+seed={seed}", f"+record={record}"]
    if levels is not None:
        if len(levels) != samples:
            raise ModelError(f"{len(levels)} stimulus levels for {samples} samples")
        stimulus = record.with_suffix(".stimulus")
        stimulus.write_text("".join(f"{value:.9g}\n" for value in levels))
        arguments.append(f"+stimulus={stimulus}")
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if done.returncode or "$finish called" not in done.stdout + done.stderr:
        raise ModelError(f"vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")

    peaks = {}
    for name in PEAKS:
        found = re.search(rf"(?m)^{name} = (\S+)$", done.stdout)
        if not found:
            raise ModelError(f"the model printed no {name}")
        peaks[name] = float(found[1])
    try:
        bits = read_bits(record)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if len(bits) != samples:
        raise ModelError(f"{record}: {len(bits)} samples, expected {samples}")
    return bits, peaks
