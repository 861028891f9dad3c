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


def absolute_includes(text, folders):
    """Include lines with absolute paths, each name looked up in `folders` in order and then in the root."""
    def place(match):
        name = match[2]
        path = next((folder / name for folder in folders if (folder / name).exists()), ROOT / name)
        return f'{match[1]} "{path.resolve()}"'

    return re.sub(r"""(?im)^(\.include)\s+['"]?([^'"\s]+)['"]?""", place, text)


class DeckError(Exception):
    """A deck that did not run to its end."""


def simulate(deck, folder, header, netlist, code, files=None, parameters=None):
    """Run `deck` in `folder` with trim code `code`; `files` are written there first, and `parameters` are set
    after the deck's own. Returns the log."""
    deck = pathlib.Path(deck).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    title, *body = deck.read_text().split("\n")
    body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                      absolute_includes("\n".join(body), [folder, deck.parent]),
                      ".param " + " ".join(f"trim{bit}={code >> bit & 1}" for bit in range(4)),
                      *(f".param {name}={value}" for name, value in (parameters or {}).items()), ".end", ""])
    path = folder / deck.name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if done.returncode or re.search(r"(?m)^Error", log):
        raise DeckError(f"ngspice failed on {path}")
    return log


def run(deck, files=None):
    """Trim the bias, then run `deck` at the corner with that code; `files` are written to the run folder first."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        code = trim(NgspiceTester(header, netlist, folder / "trim")).code
    except TrimError as error:
        sys.exit(f"trim failed: {error}")

    # `--at reference=1` runs a deck at the tighter settings that its cheaper ones were checked against
    parameters = {"reference": os.environ["SIGNOFF_REFERENCE"]} if "SIGNOFF_REFERENCE" in os.environ else None
    try:
        log = simulate(deck, folder, header, netlist, code, files, parameters)
    except DeckError as error:
        print((folder / (pathlib.Path(deck).stem + ".log")).read_text())
        sys.exit(str(error))
    print(log)
    print(f"code = {code}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: trimmed.py DECK")
    run(sys.argv[1])


if __name__ == "__main__":
    main()
