"""ngspice header and cell netlist for runs outside sign-off (make targets and plots)."""
import csv
import importlib.util
import os
import pathlib
import tomllib

from trim.tester import write_spiceinit

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/ocadelta.limits.toml"


def header(process="tt", res="typ", cap="typ", temp=27, vdd=3.3, seed=None, hbt="typ"):
    """Model sections of one corner; a seed draws one mismatch sample."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                "CAP": f"cap_{cap}", "HBT": f"hbt_{hbt}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells(*names):
    """The schematics of the named cells, as one netlist."""
    return "".join((ROOT / "circuits" / f"{name}.spice").read_text() + "\n" for name in names)


# the leaf cells of the top, in the order of the schematic netlist
LEAVES = ("tgate", "cmswitch", "clockgen", "daclogic", "outreg", "ota", "cmfb", "integrator1", "integrator2", "integrator3", "dacbuffer", "comparator", "bias")


def whole_netlist(extracted):
    """Schematics of the leaf cells, with those that `extracted` holds in their place, and the extracted names."""
    extracted = pathlib.Path(extracted)
    parts = []
    for name in LEAVES:
        path = extracted / f"{name}.spice"
        parts.append(path.read_text() + "\n" if path.exists() else cells(name))
    return "".join(parts), [name for name in LEAVES if (extracted / f"{name}.spice").exists()]


def bench(name):
    """A command bench of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def extraction(folder):
    """The folder of merged extractions that `make extract` writes, which must hold integrator1's."""
    folder = pathlib.Path(folder)
    if not (folder / "integrator1.spice").exists():
        raise SystemExit(f"{folder}: no extraction of integrator1; run make extract")
    return folder


def whole_folder(folder, header_text, extracted):
    """A run folder for the whole-circuit bench: the kit's models, the header and the netlist of whole_netlist.

    Returns the header's and the netlist's paths and the names of the extracted cells."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(header_text)
    text, views = whole_netlist(extracted)
    (folder / "cells.spice").write_text(text)
    return folder / "header.spice", folder / "cells.spice", views


def corners():
    """The specification's corners, each as the arguments of `header`."""
    found = tomllib.loads(LIMITS.read_text()).get("corner")
    if not found:
        raise SystemExit(f"{LIMITS}: no corners")
    return {corner["name"]: dict(process=corner["process"], res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
                                 hbt=corner.get("hbt", "typ"), temp=corner["temp"], vdd=corner["vdd"])
            for corner in found}


def write_csv(path, comment, fields, rows):
    """A generated table: one comment line that names its generator, then the header and the rows."""
    with open(path, "w", newline="") as stream:
        stream.write(f"# {comment}\n")
        writer = csv.DictWriter(stream, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)
