#!/usr/bin/env python3
"""Datasheet plots: ITEST against trim code at three pairings, and the loop's waveforms at typical with
integrator1 extracted.

This is the make target plots; it writes the PNG files in doc/plots/, which are committed.
"""
import argparse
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
from tools.kit import cells, header, modulator_bench, whole_folder  # noqa: E402
from trim import trim  # noqa: E402
from trim.tester import NgspiceTester  # noqa: E402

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
    bench = modulator_bench()
    folder = work / "waves"
    header_path, netlist_path, views = whole_folder(folder, header(), extracted)
    if not views:
        raise SystemExit(f"{extracted}: no extracted cell; run make extract")
    code = trim(NgspiceTester(header_path, netlist_path, folder / "trim")).code
    stop = bench.COUNT_START + WAVE_CYCLES * bench.PERIOD
    saves = {"waves.txt": "v(clk) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)"}
    bench.simulate(bench.write_deck(folder, header_path, netlist_path, 3.3, vin, code, stop, saves))
    time, (clock, dout, v1p, v1n, v2p, v2n) = read_wrdata(folder / "waves.txt", 6)
    keep = time >= bench.COUNT_START
    time_ns = (time - bench.COUNT_START) * 1e9
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5), dpi=100)
    axes[0].plot(time_ns[keep], (v1p - v1n)[keep], linewidth=0.8)
    axes[0].set_ylabel("v1 (V)")
    axes[1].plot(time_ns[keep], (v2p - v2n)[keep], linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("v2 (V)")
    axes[2].plot(time_ns[keep], dout[keep], linewidth=0.8, color="tab:green")
    edges = rising_edges(time, clock, 1.65)
    axes[2].plot((edges[edges >= bench.COUNT_START] - bench.COUNT_START) * 1e9,
                 numpy.interp(edges[edges >= bench.COUNT_START], time, dout), "k.", markersize=3)
    axes[2].set_ylabel("DOUT (V)")
    axes[2].set_xlabel(f"time after {bench.COUNT_START * 1e6:.1f} us (ns)")
    axes[0].set_title(f"Integrator outputs and DOUT at tt, {vin:+.1f} of full scale, code {code:04b}, {' and '.join(views)} extracted", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_waves.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--vin", type=float, default=0.3)
    parser.add_argument("--only", choices=["trim", "waves"])
    parser.add_argument("--extracted", default=str(ROOT / "build/merged"), help="extracted cells for the loop's waveforms")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as name:
        work = pathlib.Path(name)
        if args.only != "waves":
            trim_codes(work, out)
        if args.only != "trim":
            loop_waves(work, out, args.vin, pathlib.Path(args.extracted))


if __name__ == "__main__":
    main()
