#!/usr/bin/env python3
"""Trim bench: the product's trim procedure on the bias block at 27 C and 3.3 V, then the trimmed part at the corner's supply."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from trim import TrimError, trim  # noqa: E402
from trim.tester import OUTPUTS, REFERENCE_WINDOW, WINDOW, NgspiceTester, output_errors  # noqa: E402

TRIM_VDD, TRIM_TEMP = 3.3, 27.0


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # `--at reference=1` reads every output over the window that the shorter one was checked against
    window = REFERENCE_WINDOW if float(os.environ.get("SIGNOFF_REFERENCE", "0")) > 0 else WINDOW

    # trim as the tester does
    tester = NgspiceTester(header, netlist, folder / "trim", vdd=TRIM_VDD, temp=TRIM_TEMP, window=window)
    try:
        result = trim(tester)
    except TrimError as error:
        sys.exit(f"trim failed: {error}")
    print(f"code = {result.code}")
    print(f"itest_trimmed_ua = {result.after_a * 1e6:.4f}")

    # every output at the corner's supply, trimmed code
    part = NgspiceTester(header, netlist, folder / "check", vdd=vdd, temp=TRIM_TEMP, window=window)
    part.set_code(result.code)
    values = part.read_all()
    errors = output_errors(values)
    for name, error in errors.items():
        print(f"{name}_error_pct = {error:.3f}")
    print(f"error_pct = {max(abs(error) for error in errors.values()):.3f}")

    # untrimmed, code 1000
    part.set_code(0b1000)
    print(f"untrimmed_error_pct = {100 * (part.read_itest() / OUTPUTS['itest'] - 1):.3f}")

    # drift over temperature at the trimmed code
    drifts = []
    for temp in (-40.0, 125.0):
        hot = NgspiceTester(header, netlist, folder / f"drift{temp:g}", vdd=vdd, temp=temp, window=window)
        hot.set_code(result.code)
        drift = 100 * (hot.read_itest() / values["itest"] - 1)
        drifts.append(drift)
        print(f"drift_{'cold' if temp < 0 else 'hot'}_pct = {drift:.3f}")
    print(f"drift_pct = {max(drifts, key=abs):.3f}")


if __name__ == "__main__":
    main()
