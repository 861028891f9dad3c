"""ngspice header and cell netlist for runs outside sign-off (make targets and plots)."""
import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def header(process="tt", res="typ", cap="typ", temp=27, vdd=3.3, seed=None):
    """Model sections of one corner; a seed draws one mismatch sample."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                "CAP": f"cap_{cap}", "HBT": "hbt_typ", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1} method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells(*names):
    """The schematics of the named cells, as one netlist."""
    return "".join((ROOT / "circuits" / f"{name}.spice").read_text() + "\n" for name in names)
