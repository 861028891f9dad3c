#!/usr/bin/env python3
"""Extracted netlists for simulation, with the fingers of each device merged back into one instance.

Magic gives every finger of a drawn device as its own transistor, which costs the whole-circuit run about
half again its time. Fingers that share all four nets, the model and the length become one instance with
the summed width, ng set to their count and the summed junction areas and perimeters, which is how the kit's
model takes a multi-finger device. Dummy devices and capacitors, whose terminals are all on one net, are
left out. Every wiring capacitor is kept as extracted.
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tools.netlist import NetlistError, number  # noqa: E402

SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(NetlistError):
    """A netlist that the merge can't read."""


def merge(text):
    """The netlist `text` with parallel fingers merged and dummies dropped."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            if words and words[0].lower() == ".ends":
                out += [render(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        if len(set(nets)) == 1:
            continue
        if not model.startswith("sg13_") or len(nets) != 4:
            out.append(line)
            continue
        drain, gate, source, body = nets
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (drain, gate, source, body, model, params.get("l"), params.get("w"))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": [drain, gate, source, body], "model": model,
                           "params": dict(params), "sums": {name: 0.0 for name in SUMMED}, "count": 0}
            order.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += number(params.get(name, "0"))
        group["count"] += int(params.get("ng", "1"))
    if order:
        raise MergeError("devices after the last .ends")
    return "\n".join(out) + "\n"


def render(group):
    params = dict(group["params"])
    for name, value in group["sums"].items():
        params[name] = f"{value * 1e6:.6g}u" if name == "w" else f"{value:.6g}"
    params["ng"] = str(group["count"])
    return " ".join([group["name"]] + group["nets"] + [group["model"]] + [f"{name}={value}" for name, value in params.items()])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for path in map(pathlib.Path, args.netlists):
        text = path.read_text()
        try:
            merged = merge(text)
        except NetlistError as error:
            sys.exit(f"{path}: {error}")
        header = f"* {path.name} with the fingers of each device merged by layout/merge.py\n"
        (folder / path.name).write_text(header + merged)
        print(f"{folder / path.name}: {sum(1 for line in text.splitlines() if line.startswith('X'))} devices into "
              f"{sum(1 for line in merged.splitlines() if line.startswith('X'))}")


if __name__ == "__main__":
    main()
