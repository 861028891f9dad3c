"""Testers that the trim procedure drives: set a code, read ITEST in amperes."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUTS = {"itest": 10e-6, "iota1": 10e-6, "iota2": 10e-6 / 3, "icmp": 10e-6}

# Each reading averages the outputs over WINDOW (seconds) after a 1 us supply ramp. The bias has started within
# 0.3 us at every corner, and ITEST read from 3 us on equals the reading of REFERENCE_WINDOW, the window that
# the first benches used, to the printed digit at tt; `make settings-check` records both at every corner.
WINDOW = (8e-6, 10e-6)
REFERENCE_WINDOW = (25e-6, 30e-6)

# each bias output runs into the input diode of the block it feeds
LOADS = {"iota1": ("ota", "XMREF"), "iota2": ("ota", "XMREF"), "icmp": ("comparator", "XMB")}

DECK = """* bias reading, code {code:04b}
.include "{header}"
.include "{netlist}"

* supply and trim pins
VSUP vsup 0 pwl(0 0 1u {vdd})
RSUP vsup vdd 1
{trim_sources}
* CASC low: the second stage's two outputs are cut, and tied to the supply here
XBIAS t0 t1 t2 t3 0 itest iota1 iota2 vdd icmp vdd vcmi vdd 0 bias

* tester channel on ITEST, held at {vtest} V
VITEST itest 0 {vtest}

* the blocks' own bias input diodes
VAOTA1 iota1 d1 0
XDOTA1 d1 d1 0 0 {load_iota1}
VAOTA2 iota2 d2 0
XDOTA2 d2 d2 0 0 {load_iota2}
VACMP icmp d3 0
XDCMP d3 d3 0 0 {load_icmp}

.control
set num_threads=1
save i(vitest) i(vaota1) i(vaota2) i(vacmp)
option temp={temp}
tran 20n {stop:g}
meas tran itest avg i(vitest) from={start:g} to={stop:g}
meas tran iota1 avg i(vaota1) from={start:g} to={stop:g}
meas tran iota2 avg i(vaota2) from={start:g} to={stop:g}
meas tran icmp avg i(vacmp) from={start:g} to={stop:g}
.endc
.end
"""


def trim_sources(code, vdd, ramp):
    """Trim pins of `code`, driven through 1 kohm and ramped with the supply over `ramp` seconds."""
    if code not in range(16):
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return "\n".join(f"VT{bit} ts{bit} 0 pwl(0 0 {ramp:g} {vdd if code >> bit & 1 else 0})\nRT{bit} ts{bit} t{bit} 1k"
                     for bit in range(4))


def output_errors(values):
    """Each bias output's distance from its own target, in percent."""
    missing = set(OUTPUTS) - set(values)
    if missing:
        raise KeyError(f"no reading of {', '.join(sorted(missing))}")
    return {name: 100 * (values[name] / target - 1) for name, target in OUTPUTS.items()}


def input_device(cell, name):
    """Model and size of device `name` in circuits/CELL.spice, as the instance line gives them."""
    for line in (ROOT / "circuits" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == name.upper():
            return " ".join(words[5:])
    raise LookupError(f"no device {name} in circuits/{cell}.spice")


def write_spiceinit(folder):
    """The kit's compiled models for ngspice runs in `folder`, where sign-off has not set them up."""
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Tester:
    """A production tester: one channel sets the trim pins, one reads ITEST."""

    def set_code(self, code):
        raise NotImplementedError

    def read_itest(self):
        raise NotImplementedError


class NgspiceTester(Tester):
    """The bias block in ngspice, with the kit's models in `header` and the cells in `netlist`.

    The ITEST channel holds the pin at `vtest` and reads the current that flows into it. The other
    outputs run into copies of the input diodes of the blocks they feed and are read too.
    """

    def __init__(self, header, netlist, folder, vdd=3.3, temp=27.0, vtest=1.0, window=WINDOW):
        self.header, self.netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd, self.temp, self.vtest = vdd, temp, vtest
        self.window = window
        self.loads = {f"load_{output}": input_device(*device) for output, device in LOADS.items()}
        self.code = None
        self.runs = 0
        if "SPICE_USERINIT_DIR" not in os.environ:
            write_spiceinit(self.folder)

    def set_code(self, code):
        if code not in range(16):
            raise ValueError(f"trim code {code} is outside 0 to 15")
        self.code = code

    def read_itest(self):
        return self.read_all()["itest"]

    def read_all(self):
        """Every bias output in amperes, at the present code, supply and temperature."""
        if self.code is None:
            raise RuntimeError("no trim code set")
        self.runs += 1
        deck = self.folder / f"reading{self.runs}.sp"
        deck.write_text(DECK.format(code=self.code, header=self.header, netlist=self.netlist, temp=self.temp,
                                    vdd=self.vdd, vtest=self.vtest, trim_sources=trim_sources(self.code, self.vdd, 1e-6),
                                    start=self.window[0], stop=self.window[1], **self.loads))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              timeout=600, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
        log = done.stdout + done.stderr
        (self.folder / f"reading{self.runs}.log").write_text(log)
        if done.returncode or re.search(r"(?m)^Error", log):
            raise RuntimeError(f"ngspice failed on {deck}; see its log")
        values = {}
        for name in OUTPUTS:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
            if not match:
                raise RuntimeError(f"no reading of {name} in {deck}")
            values[name] = float(match[1])
        return values
