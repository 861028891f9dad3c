"""Trim one die and log its code: python3 -m trim --die ID --log FILE --header H --netlist N."""
import argparse
import csv
import os
import pathlib
import sys
import tempfile

from .procedure import TrimError, trim
from .tester import NgspiceTester

FIELDS = ["die", "code", "itest_before_ua", "itest_after_ua"]


def log_record(path, die, result):
    path = pathlib.Path(path)
    new = not path.exists() or path.stat().st_size == 0
    with path.open("a", newline="") as stream:
        writer = csv.writer(stream)
        if new:
            writer.writerow(FIELDS)
        writer.writerow([die, f"{result.code:04b}", f"{result.before_a * 1e6:.4f}", f"{result.after_a * 1e6:.4f}"])


def run(tester, die, log):
    try:
        result = trim(tester)
    except TrimError as error:
        print(f"die {die}: not trimmed: {error}", file=sys.stderr)
        return 1
    log_record(log, die, result)
    print(f"die {die}: code {result.code:04b}, ITEST {result.before_a * 1e6:.3f} uA before, "
          f"{result.after_a * 1e6:.3f} uA after ({100 * result.error:+.2f} %)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Trim the ocadelta master bias of one die.")
    parser.add_argument("--die", required=True)
    parser.add_argument("--log", required=True, help="CSV log; one record is appended on success")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="ngspice models and corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="ngspice cells, with bias")
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("the ngspice tester needs --header and --netlist")
    with tempfile.TemporaryDirectory() as folder:
        return run(NgspiceTester(args.header, args.netlist, folder, vdd=args.vdd, temp=27.0), args.die, args.log)


if __name__ == "__main__":
    sys.exit(main())
