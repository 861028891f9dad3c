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

# integrator2's settling table: step a side in volts, and the plusargs of its rising and falling points
TABLE_STEPS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
TABLE = tuple(f"{sign}{index}" for sign in ("rise", "fall") for index in range(len(TABLE_STEPS)))

# the cascade as drawn in the plan: capacitor ratios alone, no leak, settling error, clipping, offset or noise
IDEAL = {"vref": 1.0, "a1": 0.5, "a2": 0.5, "b2": 0.5, "kv": 0.25, "ky": 0.0625, "k3": 0.25, "gain1": 1e9,
         "gain2": 1e9, "gain3": 1e9, "settle1": 0.0, "settle3": 0.0, **{name: 0.0 for name in TABLE},
         "clip1": 1e9, "clip2": 1e9, "clip3": 1e9, "offset": 0.0, "hysteresis": 0.0, "offset2": 0.0,
         "hysteresis2": 0.0, "noise1": 0.0, "noise2": 0.0, "noise3": 0.0}
NAMES = tuple(IDEAL)
PEAKS = ("v1_peak", "v2_peak", "v3_peak", "clips1", "clips2", "clips3")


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
        levels=None, modes=None, casc=True, stage2=False, history=0):
    """One run of `samples` cycles after `warmup`; returns the bits (-1 or +1) and the integrators' peaks, and
    with `stage2` the bits of both stages.

    `levels`, where given, is the DC input of each of the `samples` cycles in place of `level`, and `modes` the
    CASC pin of each (cascade mode where not given); `casc` is the pin without a stimulus. `history` more bits,
    from the warm-up's last cycles, lead each record.
    """
    if not 0 <= history <= warmup:
        raise ModelError(f"a history of {history} bits needs at least as many warm-up cycles, not {warmup}")
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    record = pathlib.Path(record)
    arguments = [f"+{name}={float(parameters[name]):.9g}" for name in NAMES]
    arguments += [f"+level={level:.9g}", f"+amplitude={amplitude:.9g}", f"+cycles={cycles:.9g}",
                  f"+samples={samples}", f"+warmup={warmup}", f"+seed={seed}", f"+record={record}",
                  f"+casc={int(bool(casc))}", f"+history={history}"]
    if levels is not None:
        modes = [True] * len(levels) if modes is None else modes
        if len(levels) != samples or len(modes) != samples:
            raise ModelError(f"{len(levels)} stimulus levels and {len(modes)} modes for {samples} samples")
        stimulus = record.with_suffix(".stimulus")
        stimulus.write_text("".join(f"{value:.9g} {int(bool(mode))}\n" for value, mode in zip(levels, modes)))
        arguments.append(f"+stimulus={stimulus}")
    elif modes is not None:
        raise ModelError("modes need a stimulus of levels")
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if done.returncode or "$finish called" not in done.stdout + done.stderr:
        raise ModelError(f"vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")

    peaks = {}
    for name in PEAKS:
        found = re.search(rf"(?m)^{name} = (\S+)$", done.stdout)
        if not found:
            raise ModelError(f"the model printed no {name}")
        peaks[name] = float(found[1])
    streams = []
    for path in (record, pathlib.Path(f"{record}.stage2")):
        try:
            bits = read_bits(path)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        if len(bits) != samples + history:
            raise ModelError(f"{path}: {len(bits)} samples, expected {samples + history}")
        streams.append(bits)
    return (streams, peaks) if stage2 else (streams[0], peaks)
