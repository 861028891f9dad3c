"""Reading SPICE netlists: numbers with scale suffixes and subcircuit bodies."""
import re

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """A netlist or a value in it that can't be read."""


def number(text):
    """A SPICE number such as 1.5f, 2e-15 or 3.33u, in SI units; a unit after the scale is not accepted."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"can't read the number {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def subckt(text, name):
    """Ports and body lines of subcircuit `name` in a netlist, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return [word for word in words[2:] if "=" not in word], body
                body.append(inner)
            raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name}")
