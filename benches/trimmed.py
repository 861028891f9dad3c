#!/usr/bin/env python3
"""Run a block bench that holds the bias block with the code the trim procedure finds for this corner.

The deck sets its trim pins from the parameters trim0 to trim3. The part is trimmed first at 27 C and
3.3 V, as the tester trims it, and the deck then runs at the corner with that code.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from trim import TrimError, trim  # noqa: E402
from trim.tester import NgspiceTester  # noqa: E402


def absolute_includes(text, folder):
    def place(match):
        name = match[2]
        path = folder / name if (folder / name).exists() else ROOT / name
        return f'{match[1]} "{path.resolve()}"'

    return re.sub(r"""(?im)^(\.include)\s+['"]?([^'"\s]+)['"]?""", place, text)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: trimmed.py DECK")
    deck = pathlib.Path(sys.argv[1]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()

    try:
        code = trim(NgspiceTester(header, netlist, folder / "trim")).code
    except TrimError as error:
        sys.exit(f"trim failed: {error}")

    title, *body = deck.read_text().split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', absolute_includes("\n".join(body), deck.parent),
                      ".param " + " ".join(f"trim{bit}={code >> bit & 1}" for bit in range(4)), ".end", ""])
    run = folder / deck.name
    run.write_text(text)
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    print(f"code = {code}")
    if done.returncode or re.search(r"(?m)^Error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed on {run}")


if __name__ == "__main__":
    main()
