#!/usr/bin/env python3
"""Each bench's cheaper settings beside the ones they replaced, at every corner, with figures and CPU time.

This is the make target settings-check; it writes a CSV that is committed with the figures it holds. The
whole modulator's one run a corner (three inputs, 64 weighed cycles each) is run beside three runs of one
input with 128 weighed cycles, as the bench ran before; `--gear` adds the same sequence with gear at reltol
1e-3 beside its trapezoidal integration at reltol 2e-3. Every deck with a `reference` parameter is run
through signoff at reference=0 (its settings in CI) and reference=1 (the settings it was checked against).
"""
import argparse
import concurrent.futures
import csv
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import CYCLES, MeasureError  # noqa: E402
from model.parameters import ParameterError, figure  # noqa: E402
from tools.kit import bench, corners, extraction, header, whole_folder, write_csv  # noqa: E402

CONFIG = "signoff/ocadelta.toml"
INPUTS = (0.0, 0.3, -0.3)
OLD_CYCLES = 128

# deck benches with a reference setting, the figures compared, and the samples each runs
DECKS = {
    "clocks": (("window_ns", "nonoverlap_ns", "nonoverlap_max_ns", "early_late_ns", "early_late_max_ns",
                "decision_margin_ns"), None),
    "settling": (("t_settle_ns", "t_settle_p2_ns", "t_settle_p1_ns"), None),
    "range": (("range1_v", "range2_v", "range1_half_v", "range2_half_v", "ratio1_small", "ratio2_start"), None),
    "offset": (("offset_mv",), 5),
    "trim": (("code", "itest_trimmed_ua", "error_pct", "untrimmed_error_pct", "drift_pct"), None),
    "comparator": (("t_resolve_ns", "comparator_ua"), None),
    "hold": (("held_a_high_cycles", "held_b_high_cycles", "free_c_high_cycles", "held_dac_max_v"), None),
}
THRESHOLD = ("comparator_offset_mv", "comparator_hysteresis_mv")
AGAINST = {("modulator", "old"): f"one input a run, {OLD_CYCLES} weighed cycles",
           ("modulator", "reference"): "the same sequence with gear at reltol 1e-3"}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures_of(log, names):
    """The last value printed under each name in a log; a missing or garbled one is None."""
    found = {}
    for name in names:
        try:
            found[name] = figure(log, name)
        except ParameterError:
            found[name] = None
    return found


def deck_job(name, corner, reference, folder):
    """One signoff sim of a deck bench at one corner and setting: one row a figure and sample."""
    names, samples = DECKS[name]
    out = pathlib.Path(folder) / f"{name}_{corner}_{reference}"
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "--at", f"reference={reference}", "-j", "1",
               "--out", str(out)]
    command += ["--samples", str(samples or 0)]
    before = cpu_seconds()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = cpu_seconds() - before
    logs = sorted((out / "spec" / name).glob("*/run.log")) + sorted((out / "spec" / name).glob("*/command.log"))
    rows = []
    for log in logs:
        # each run folder is named by its corner and its `at` values, such as ss_hot_vdd_3.6_reference_1.0
        case = re.sub(rf"^{corner}_?|_?reference_[0-9.]+", "", log.parent.name).replace("_", " ")
        for figure, value in figures_of(log.read_text(), names).items():
            rows.append({"part": name, "corner": corner, "case": case, "figure": figure,
                         "setting": "reference" if reference else "bench", "value": value,
                         "cpu_s": seconds / len(logs)})
    if not logs:
        rows.append({"part": name, "corner": corner, "case": "", "figure": "", "setting": str(reference), "value": None,
                     "cpu_s": seconds, "note": f"no run log; signoff said {done.stdout[-300:]!r}"})
    return rows


def threshold_job(corner, arguments, reference, folder, extracted):
    """The model's threshold deck at one corner and setting, trimmed as the parameter script trims."""
    from trim import trim
    from trim.tester import NgspiceTester
    trimmed = bench("trimmed")
    folder = pathlib.Path(folder) / f"threshold_{corner}_{reference}"
    header_path, netlist_path, _ = whole_folder(folder, header(**arguments), extracted)
    before = cpu_seconds()
    code = trim(NgspiceTester(header_path, netlist_path, folder / "trim")).code
    trimmed_seconds = cpu_seconds() - before
    # the deck runs in the folder that holds the kit's models for ngspice
    try:
        log = trimmed.simulate(ROOT / "benches/threshold.sp", folder, header_path, netlist_path, code,
                               parameters={"reference": reference})
    except trimmed.DeckError as error:
        log = str(error)
    seconds = cpu_seconds() - before - trimmed_seconds
    return [{"part": "threshold", "corner": corner, "case": "", "figure": figure,
             "setting": "reference" if reference else "bench", "value": value, "cpu_s": seconds}
            for figure, value in figures_of(log, THRESHOLD).items()]


def modulator_job(corner, arguments, setting, folder, extracted, vin=None):
    """The whole modulator at one corner: the bench's sequence, one input as it ran before, or the sequence at
    gear."""
    modulator = bench("modulator")
    folder = pathlib.Path(folder) / f"modulator_{corner}_{setting}{'' if vin is None else f'_{vin:+.1f}'}"
    header_path, netlist_path, views = whole_folder(folder, header(**arguments), extracted)
    rows, before = [], cpu_seconds()
    try:
        if setting == "old":
            _, results = modulator.run(header_path, netlist_path, folder, arguments["vdd"], [vin], cycles=OLD_CYCLES)
        else:
            options = modulator.REFERENCE if setting == "reference" else modulator.FAST
            _, results = modulator.run(header_path, netlist_path, folder, arguments["vdd"], list(INPUTS),
                                       options=options)
        note = ""
    except (modulator.BenchError, MeasureError) as error:
        results, note = [], str(error)
    seconds = cpu_seconds() - before
    for result in results:
        for figure in ("density", "density_error"):
            rows.append({"part": "modulator", "corner": corner, "case": f"input {result['vin']:+.1f}",
                         "figure": figure, "setting": setting, "value": result[figure],
                         "cpu_s": seconds / len(results)})
    if note:
        rows.append({"part": "modulator", "corner": corner, "case": "", "figure": "", "setting": setting,
                     "value": None, "cpu_s": seconds, "note": note})
    return rows


def pair(rows):
    """One line a part, corner, case, figure and check, with the bench's value beside the one it is checked against."""
    def key(row):
        return row["part"], row["corner"], row["case"], row["figure"]

    def value(row):
        return "" if row is None or row["value"] is None else f"{row['value']:.5g}"

    bench_rows = {key(row): row for row in rows if row["setting"] == "bench" and row["figure"]}
    checked = [row for row in rows if row["setting"] != "bench" or not row["figure"]]
    lines = []
    for row in checked:
        base = bench_rows.get(key(row))
        line = {"part": row["part"], "corner": row["corner"], "case": row["case"], "figure": row["figure"],
                "against": AGAINST.get((row["part"], row["setting"]), "reference=1"), "bench": value(base),
                "checked": value(row), "bench_cpu_s": f"{base['cpu_s']:.0f}" if base else "",
                "checked_cpu_s": f"{row['cpu_s']:.0f}", "note": row.get("note", "") or (base or {}).get("note", "")}
        if line["bench"] and line["checked"]:
            line["difference"] = f"{float(line['bench']) - float(line['checked']):+.4g}"
        lines.append(line)
    paired = {key(row) for row in checked}
    lines += [{"part": row["part"], "corner": row["corner"], "case": row["case"], "figure": row["figure"],
               "bench": value(row), "note": "no run to check it against"}
              for row in bench_rows.values() if key(row) not in paired]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", default="modulator,threshold," + ",".join(DECKS))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--gear", action="store_true", help="also the whole modulator with gear at reltol 1e-3")
    parser.add_argument("--extracted", default=str(ROOT / "build/merged"))
    parser.add_argument("--out", default="doc/settings_check.csv")
    args = parser.parse_args()
    extracted = extraction(args.extracted)
    parts = args.parts.split(",")
    found = corners()
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        jobs = []
        if "modulator" in parts:
            jobs += [pool.submit(modulator_job, corner, arguments, setting, folder, extracted)
                     for corner, arguments in found.items()
                     for setting in ("bench",) + (("reference",) if args.gear else ())]
            jobs += [pool.submit(modulator_job, corner, arguments, "old", folder, extracted, vin)
                     for corner, arguments in found.items() for vin in INPUTS]
        if "threshold" in parts:
            jobs += [pool.submit(threshold_job, corner, arguments, reference, folder, extracted)
                     for corner, arguments in found.items() for reference in (0, 1)]
        for name in DECKS:
            if name in parts:
                chosen = ["tt"] if DECKS[name][1] else list(found)
                jobs += [pool.submit(deck_job, name, corner, reference, folder)
                         for corner in chosen for reference in (0, 1)]
        rows = [row for job in jobs for row in job.result()]
    lines = pair(rows)
    fields = ["part", "corner", "case", "figure", "bench", "checked", "against", "difference", "bench_cpu_s",
              "checked_cpu_s", "note"]

    # the lines of the parts not run this time stay as they were
    out = pathlib.Path(args.out)
    if out.exists():
        kept = csv.DictReader(line for line in out.read_text().splitlines() if not line.startswith("#"))
        if kept.fieldnames == fields:
            lines += [line for line in kept if line["part"] not in parts]
    write_csv(out, "generated by tools/settings_check.py (make settings-check): each bench's settings in CI (bench) "
              f"beside those it was checked against (checked), each part run with up to {args.jobs} workers; "
              "difference is bench minus checked; CPU seconds are user plus system of the runs of each, "
              "trim included except for threshold", fields,
              sorted(lines, key=lambda line: (line["part"], line["corner"], line["case"], line["figure"])))
    failed = [line for line in lines if line["note"] or not line.get("bench") or not line.get("checked")]
    for line in failed:
        print(f"{line['part']} {line['corner']} {line['case']} {line['figure']}: no pair {line['note']}")
    print(f"{len(lines)} pairs written to {args.out}, {len(failed)} without both figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
