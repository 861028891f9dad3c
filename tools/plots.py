#!/usr/bin/env python3
"""Datasheet plots: ITEST against trim code at three pairings, the loop's waveforms at typical, integrator1's
settling at ss_hot, and the model's SNDR and spectrum at ss_hot, each with integrator1 extracted.

This is the make target plots; it writes the PNG files in doc/plots/, which are committed.
"""
import argparse
import os
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.density import read_wrdata, rising_edges  # noqa: E402
from measure.sndr import bin_frequency, read_bits  # noqa: E402
from model import loop  # noqa: E402
from model.parameters import measure  # noqa: E402
from tools.kit import bench, cells, header, whole_folder  # noqa: E402
from trim import trim  # noqa: E402
from trim.tester import NgspiceTester  # noqa: E402

SLOW_HOT = {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 3.0, "hbt": "wcs"}
PAIRINGS = {"tt, typical rppd": ("tt", "typ"), "ff, wcs rppd": ("ff", "wcs"), "ss, bcs rppd": ("ss", "bcs")}
WAVE_CYCLES = 40


def trim_codes(work, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for label, (process, res) in PAIRINGS.items():
        folder = work / f"codes_{process}"
        folder.mkdir()
        (folder / "header.spice").write_text(header(process, res))
        (folder / "cells.spice").write_text(cells("tgate", "bias"))
        tester = NgspiceTester(folder / "header.spice", folder / "cells.spice", folder / "runs")
        currents = []
        for code in range(16):
            tester.set_code(code)
            currents.append(tester.read_itest() * 1e6)
        axes.plot(range(16), currents, marker="o", markersize=3, label=label)
    axes.axhspan(9.5, 10.5, color="0.85", label="target within 5 %")
    axes.set_xlabel("trim code")
    axes.set_ylabel("ITEST (uA)")
    axes.set_title("ITEST against trim code, 27 C, 3.3 V (schematic)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim_codes.png")


def loop_waves(work, out, vin, extracted):
    modulator = bench("modulator")
    folder = work / "waves"
    header_path, netlist_path, views = whole_folder(folder, header(), extracted)
    if not views:
        raise SystemExit(f"{extracted}: no extracted cell; run make extract")
    code = trim(NgspiceTester(header_path, netlist_path, folder / "trim")).code
    stop = modulator.COUNT_START + WAVE_CYCLES * modulator.PERIOD
    saves = {"waves.txt": "v(clk) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)"}
    deck, _ = modulator.write_deck(folder, header_path, netlist_path, 3.3, [vin], code, stop, saves)
    modulator.simulate(deck)
    time, (clock, dout, v1p, v1n, v2p, v2n) = read_wrdata(folder / "waves.txt", 6)
    keep = time >= modulator.COUNT_START
    time_ns = (time - modulator.COUNT_START) * 1e9
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5), dpi=100)
    axes[0].plot(time_ns[keep], (v1p - v1n)[keep], linewidth=0.8)
    axes[0].set_ylabel("v1 (V)")
    axes[1].plot(time_ns[keep], (v2p - v2n)[keep], linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("v2 (V)")
    axes[2].plot(time_ns[keep], dout[keep], linewidth=0.8, color="tab:green")
    edges = rising_edges(time, clock, 1.65)
    axes[2].plot((edges[edges >= modulator.COUNT_START] - modulator.COUNT_START) * 1e9,
                 numpy.interp(edges[edges >= modulator.COUNT_START], time, dout), "k.", markersize=3)
    axes[2].set_ylabel("DOUT (V)")
    axes[2].set_xlabel(f"time after {modulator.COUNT_START * 1e6:.1f} us (ns)")
    axes[0].set_title(f"Integrator outputs and DOUT at tt, {vin:+.1f} of full scale, code {code:04b}, {' and '.join(views)} extracted", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_waves.png")


def slow_hot_folder(work, name, extracted):
    """A run folder at ss_hot with the extracted cells, set up as sign-off sets up its own."""
    header_path, netlist_path, views = whole_folder(work / name, header(**SLOW_HOT), extracted)
    if not views:
        raise SystemExit(f"{extracted}: no extracted cell; run make extract")
    os.environ["SPICE_USERINIT_DIR"] = str(work / name)
    return header_path, netlist_path, views


def settling_wave(work, out, extracted):
    header_path, netlist_path, views = slow_hot_folder(work, "settling", extracted)
    folder = work / "settling"
    code = trim(NgspiceTester(header_path, netlist_path, folder / "trim")).code
    deck = (ROOT / "benches/settling.sp").read_text()
    deck = deck.replace(".endc", f"wrdata {folder}/settling.txt v(o1p) v(o1n) v(p2) v(dn)\n.endc", 1)
    (folder / "settling_waves.sp").write_text(deck)
    log = bench("trimmed").simulate(folder / "settling_waves.sp", folder / "run", header_path, netlist_path, code)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in log.splitlines()
               if " = " in line and line.split(" = ")[0] in ("t_settle_p2_ns", "window_p2_ns")}
    time, (v1p, v1n, p2, dn) = read_wrdata(folder / "settling.txt", 4)
    v1 = v1p - v1n

    # phase 2 of cycle 28, from the DAC switch closing, against the value that the bench takes 0.5 ns ahead
    # of the clock edge that ends the phase, stretched by 40 ns
    cycle = 150e-9 + 28 * 20.8333e-9
    start = rising_edges(time, dn, 1.5)
    start = start[start > cycle][0]
    final = numpy.interp(cycle + 20.8333e-9 + 40e-9 - 0.5e-9, time, v1)
    keep = (time >= start) & (time <= start + 14e-9)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.semilogy((time[keep] - start) * 1e9, numpy.maximum(abs(v1[keep] - final), 1e-6) * 1e3, linewidth=0.9)
    axes.axhline(1.0, color="tab:red", linewidth=0.8, label="0.1 % of full scale (1 mV)")
    axes.axvline(figures.get("t_settle_p2_ns", 0), color="0.4", linestyle="--", linewidth=0.8,
                 label=f"settled, {figures.get('t_settle_p2_ns', 0):.2f} ns")
    axes.axvline(figures.get("window_p2_ns", 0), color="0.6", linestyle=":", linewidth=0.8,
                 label=f"window ends, {figures.get('window_p2_ns', 0):.2f} ns")
    axes.set_xlabel("time from the DAC switch closing (ns)")
    axes.set_ylabel("|v1 - final| (mV)")
    axes.set_title(f"integrator1, phase 2 step, ss_hot, code {code:04b}, {' and '.join(views)} extracted", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "settling.png")


def spectrum_plot(record, signal_bin, title, path):
    """Hann-windowed amplitude spectrum of a record, in dB of full scale."""
    window = numpy.hanning(len(record) + 1)[:-1]
    spectrum = numpy.abs(numpy.fft.rfft(record * window)) / (window.sum() / 2)
    frequency = numpy.arange(len(spectrum)) * 48e6 / len(record)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.semilogx(frequency[1:] / 1e6, 20 * numpy.log10(numpy.maximum(spectrum[1:], 1e-12)), linewidth=0.5)
    axes.axvline(1.0, color="tab:red", linewidth=0.8, label="band edge, 1 MHz")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBFS, Hann window)")
    axes.set_title(title, fontsize=8)
    axes.set_ylim(-150, 5)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def sndr_curves(work, out, extracted):
    header_path, netlist_path, views = slow_hot_folder(work, "sndr", extracted)
    folder = work / "sndr"
    parameters, _ = measure(header_path, netlist_path, folder / "model", SLOW_HOT["temp"])
    sndr_bench = bench("sndr")
    image = loop.compile_model(folder / "model")
    signal_bin = sndr_bench.coherent_bin(sndr_bench.TONE, samples=sndr_bench.SAMPLES)
    modes = {cascade: sndr_bench.sweep(image, parameters, folder, signal_bin, cascade=cascade)
             for cascade in (False, True)}
    peaks = {cascade: sndr_bench.best(results)[:2] for cascade, results in modes.items()}

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for cascade, label in ((False, "second-order mode, DOUT"), (True, "cascade mode, Y")):
        level, figures = peaks[cascade]
        points = [(each, result.sndr_db) for each, result, _ in modes[cascade] if result]
        axes.plot(*zip(*points), marker="o", markersize=3,
                  label=f"{label}, peak {figures.sndr_db:.1f} dB at {level} dBFS")
    axes.axhline(56, color="tab:red", linewidth=0.8, label="specification, 56 dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 1 MHz (dB)")
    axes.set_title("model at ss_hot, parameters from the block benches, before decimation", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sndr_level.png")

    tone = f"{bin_frequency(signal_bin) / 1e3:.0f} kHz, ss_hot, 2^15 samples"
    level = peaks[False][0]
    spectrum_plot(read_bits(folder / f"record_{level:+.1f}.txt"), signal_bin,
                  f"DOUT in second-order mode at {level} dBFS, {tone}", out / "spectrum.png")
    level = peaks[True][0]
    cascade, _ = sndr_bench.output(image, parameters, folder / "cascade_peak.txt", level, signal_bin, cascade=True)
    spectrum_plot(cascade, signal_bin, f"Y in cascade mode at {level} dBFS, {tone}", out / "spectrum_cascade.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--vin", type=float, default=0.3)
    parser.add_argument("--only", choices=["trim", "waves", "settling", "sndr"])
    parser.add_argument("--extracted", default=str(ROOT / "build/merged"), help="extracted cells for the loop's waveforms")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as name:
        work = pathlib.Path(name)
        if args.only in (None, "trim"):
            trim_codes(work, out)
        if args.only in (None, "waves"):
            loop_waves(work, out, args.vin, pathlib.Path(args.extracted))
        if args.only in (None, "settling"):
            settling_wave(work, out, pathlib.Path(args.extracted))
        if args.only in (None, "sndr"):
            sndr_curves(work, out, pathlib.Path(args.extracted))


if __name__ == "__main__":
    main()
