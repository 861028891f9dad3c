"""The model's parameters from short block simulations at the corner being judged.

Every bench that runs the model calls `measure()` with its own $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Within
one sign-off run, the whole-circuit and SNDR benches share the block simulations of a corner through
`shared()`: the first to ask runs them, and the other reads its record, which holds only if the header, the
netlist and every file behind the decks are the same.
"""
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loopnets  # noqa: E402
import trimmed  # noqa: E402
from model.loop import TABLE_STEPS  # noqa: E402
from tools.netlist import NetlistError, number, subckt  # noqa: E402
from trim import TrimError, trim  # noqa: E402
from trim.tester import NgspiceTester  # noqa: E402

BOLTZMANN = 1.380649e-23

# files whose text decides the parameters, beside the header and the netlist
SOURCES = ("benches/noise.sp", "benches/ota.sp", "benches/range.sp", "benches/settling2.sp", "benches/threshold.sp",
           "benches/trimmed.py",
           "benches/loopnets.py", "model/parameters.py", "tools/netlist.py", "trim/__init__.py",
           "trim/procedure.py", "trim/tester.py")

# each capacitor role: cell and the nets of its units on the positive side (the negative side is equal)
ROLES = {"cs1": ("integrator1", {"RIGHTP", "LEFTP"}), "cint1": ("integrator1", {"SUMP", "OUTP"}),
         "cs2": ("integrator2", {"RIGHTP", "LEFTP"}), "cd2": ("integrator2", {"RIGHTP", "DACP"}),
         "cint2": ("integrator2", {"SUMP", "OUTP"}), "cs3": ("integrator3", {"RIGHTP", "LEFTP"}),
         "cy3": ("integrator3", {"RIGHTP", "YACP"}), "cd3": ("integrator3", {"RIGHTP", "DACP"}),
         "cint3": ("integrator3", {"SUMP", "OUTP"})}


class ParameterError(Exception):
    """A block simulation failed or printed no figure that a parameter needs."""


def figure(log, name):
    """The last value printed as `name = number` in an ngspice log."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        raise ParameterError(f"no {name} in the block simulation")
    try:
        value = float(found[-1])
    except ValueError:
        raise ParameterError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


def capacitors(netlist_text):
    """The units (w, l) of each capacitor role, read from the integrators in the netlist."""
    units = {}
    for role, (cell, nets) in ROLES.items():
        _, body = subckt(netlist_text, cell)
        found = []
        for line in body:
            words = line.split()
            if len(words) > 3 and words[3].lower() == "cap_cmim" and {words[1].upper(), words[2].upper()} == nets:
                sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                found.append((number(sizes["w"]), number(sizes["l"])))
        if not found:
            raise ParameterError(f"{cell} has no cap_cmim between {' and '.join(sorted(nets))}")
        units[role] = found
    return units


def capacitor_deck(units):
    """Each role's units on a 1 V AC source of its own, so the AC current gives the role's capacitance."""
    lines = []
    for role, found in units.items():
        lines.append(f"VC_{role} node_{role} 0 dc 0 ac 1")
        lines += [f"XC_{role}_{index} node_{role} 0 cap_cmim w={w:.4g} l={l:.4g}" for index, (w, l) in enumerate(found)]
    return "\n".join(lines) + "\n"


def measure(header, netlist, folder, temp, code=None):
    """Trim, unless the run has its trim code already, run the block decks, and return the model's parameters and
    the figures behind them."""
    folder = pathlib.Path(folder)
    netlist_text = pathlib.Path(netlist).read_text()
    try:
        if code is None:
            code = trim(NgspiceTester(header, netlist, folder / "trim")).code
        networks, _ = loopnets.networks(netlist_text)
        units = capacitors(netlist_text)
    except (TrimError, NetlistError, loopnets.NetlistError) as error:
        raise ParameterError(str(error)) from None

    def run(deck, files=None):
        try:
            return trimmed.simulate(ROOT / "benches" / deck, folder / pathlib.Path(deck).stem, header, netlist,
                                    code, files)
        except trimmed.DeckError as error:
            raise ParameterError(str(error)) from None

    noise = run("noise.sp", {"loopnets.spice": networks, "capacitors.spice": capacitor_deck(units)})
    ota = run("ota.sp", {"loopnets.spice": networks})
    ranges = run("range.sp")
    threshold = run("threshold.sp")
    settling = run("settling2.sp")

    # capacitor ratios
    caps = {role: figure(noise, f"cap_{role}_ff") * 1e-15 for role in ROLES}
    a1 = caps["cs1"] / caps["cint1"]
    a2 = caps["cs2"] / caps["cint2"]
    b2 = caps["cd2"] / caps["cint2"]
    kv, ky, k3 = (caps[role] / caps["cint3"] for role in ("cs3", "cy3", "cd3"))

    # integrating-phase DC gain of each OTA
    gain1_db, gain2_db, gain3_db = (figure(ota, f"gain_db_{state}") for state in ("12", "22", "32"))
    gain1, gain2, gain3 = (10 ** (value / 20) for value in (gain1_db, gain2_db, gain3_db))

    # What each phase 2 leaves unsettled: integrator1's first setup step from near zero in the range bench,
    # against ideal less the gain error of the DC gain above, integrator2's over step size and sign and
    # integrator3's from the second settling deck. Integrator2's error reaches the cascade's output without
    # cancellation, and slewing makes it grow faster than the step, so one figure can't stand for it.
    settle1 = 1 - figure(ranges, "ratio1_small") * (1 + (1 + a1) / gain1)
    settle3 = figure(settling, "settle3_pct") / 100
    table = {}
    for index, step in enumerate(TABLE_STEPS):
        label = f"{round(step * 1000):03d}"
        table[f"rise{index}"] = figure(settling, f"settle2_p{label}_mv") * 1e-3
        table[f"fall{index}"] = figure(settling, f"settle2_m{label}_mv") * 1e-3

    # output range a side, clipping the differential output at twice that; the range bench prints -1 where it
    # finds no knee
    clip1, clip2 = 2 * figure(ranges, "range1_v"), 2 * figure(ranges, "range2_v")
    if min(clip1, clip2) <= 0:
        raise ParameterError(f"the range bench found no output range (range1_v {clip1 / 2}, range2_v {clip2 / 2})")
    # OTA3 is OTA2's cell at OTA2's current and output common mode; no deck measures its own knee yet
    clip3 = clip2

    # comparator, in volts at its input; a negative hysteresis is a memory of the last decision that favours
    # the other one
    # comparator 2 is the same cell on the same current, so it takes comparator 1's figures
    offset = figure(threshold, "comparator_offset_mv") * 1e-3
    hysteresis = figure(threshold, "comparator_hysteresis_mv") * 1e-3

    # kT/C on both sides in both phases, and each OTA's phase 2 output noise, referred to the integrator inputs
    kelvin = temp + 273.15
    onoise1, onoise2, onoise3 = (figure(noise, f"onoise{stage}_uv") * 1e-6 for stage in (1, 2, 3))
    ktc = {role: 4 * BOLTZMANN * kelvin / caps[role] for role in ("cs1", "cs2", "cd2", "cs3", "cy3", "cd3")}
    ktc1 = ktc["cs1"]
    ktc2 = a2 ** 2 * ktc["cs2"] + b2 ** 2 * ktc["cd2"]
    ktc3 = kv ** 2 * ktc["cs3"] + ky ** 2 * ktc["cy3"] + k3 ** 2 * ktc["cd3"]
    noise1 = math.sqrt(ktc1 + (onoise1 / a1) ** 2)
    noise2 = math.sqrt(ktc2 + onoise2 ** 2)
    noise3 = math.sqrt(ktc3 + onoise3 ** 2)

    parameters = {"vref": 1.0, "a1": a1, "a2": a2, "b2": b2, "kv": kv, "ky": ky, "k3": k3, "gain1": gain1,
                  "gain2": gain2, "gain3": gain3, "settle1": settle1, "settle3": settle3, **table, "clip1": clip1,
                  "clip2": clip2, "clip3": clip3, "offset": offset, "hysteresis": hysteresis, "offset2": offset,
                  "hysteresis2": hysteresis, "noise1": noise1, "noise2": noise2, "noise3": noise3}
    pole1 = (1 + 1 / gain1) / (1 + (1 + a1) / gain1)
    pole2 = (1 + 1 / gain2) / (1 + (1 + a2 + b2) / gain2)
    pole3 = (1 + 1 / gain3) / (1 + (1 + kv + ky + k3) / gain3)
    figures = {
        "model_code": code, "model_a1": a1, "model_a2": a2, "model_b2": b2, "model_dac_ratio": b2 / (a1 * a2),
        "model_kv": kv, "model_ky": ky, "model_k3": k3, "model_kv_ky": kv / ky, "model_c": ky / k3,
        "model_gain1_db": gain1_db, "model_gain2_db": gain2_db, "model_gain3_db": gain3_db,
        "model_leak1_pct": (1 - pole1) * 100, "model_leak2_pct": (1 - pole2) * 100,
        "model_leak3_pct": (1 - pole3) * 100,
        "model_settle1_pct": settle1 * 100, "model_settle3_pct": settle3 * 100,
        **{f"model_settle2_{name}_mv": value * 1e3 for name, value in table.items()},
        "model_clip1_v": clip1, "model_clip2_v": clip2, "model_clip3_v": clip3,
        "model_offset_mv": offset * 1e3, "model_hysteresis_mv": hysteresis * 1e3,
        "model_noise1_uv": noise1 * 1e6, "model_noise2_uv": noise2 * 1e6, "model_noise3_uv": noise3 * 1e6,
        "model_ktc1_uv": math.sqrt(ktc1) * 1e6, "model_ktc3_uv": math.sqrt(ktc3) * 1e6,
        "model_onoise1_uv": onoise1 * 1e6, "model_onoise2_uv": onoise2 * 1e6, "model_onoise3_uv": onoise3 * 1e6,
        **{f"model_ibias_ota{stage}_ua": figure(noise, f"ibias_ota{stage}_ua") for stage in (1, 2, 3)},
        **{f"model_v{stage}_cm_v": figure(noise, f"v{stage}_cm_v") for stage in (1, 2, 3)},
    }
    return parameters, figures


def record_key(header, netlist):
    """A digest of what decides the parameters: the header and the netlist without their comment lines (sign-off
    names the bench there), and the sources."""
    digest = hashlib.sha256()
    for path in (header, netlist):
        for line in pathlib.Path(path).read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                digest.update(line.strip().encode() + b"\n")
        digest.update(b"--\n")
    for name in SOURCES:
        digest.update(name.encode() + (ROOT / name).read_bytes())
    return digest.hexdigest()[:20]


def run_folder():
    """The folder that the benches of one sign-off run share, beside its spec folder, or None outside one.

    Sign-off runs a command bench in OUT/spec/BENCH/RUN and empties OUT at every run."""
    place = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(place).resolve().parents[2] / "parameters" if place else None


def shared(header, netlist, folder, temp, code=None):
    """`measure()`, run once for all the benches of one sign-off run that ask with the same header and netlist.

    Returns the parameters, the figures, the folder where the block decks ran and whether they ran for an
    earlier bench. A record that can't be read, or whose trim code differs from `code`, fails."""
    share = run_folder()
    if share is None:
        return (*measure(header, netlist, folder, temp, code), pathlib.Path(folder), False)
    place = share / record_key(header, netlist)
    place.mkdir(parents=True, exist_ok=True)
    record = place / "record.json"
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            try:
                data = json.loads(record.read_text())
                parameters, figures = data["parameters"], data["figures"]
                found = figures["model_code"]
            except (ValueError, KeyError, TypeError):
                raise ParameterError(f"{record} can't be read") from None
            if code is not None and found != code:
                raise ParameterError(f"trim code {code} against {found} in {record}, from the same corner and netlist")
            return parameters, figures, place, True
        parameters, figures = measure(header, netlist, place, temp, code)
        partial = record.with_suffix(".partial")
        partial.write_text(json.dumps({"parameters": parameters, "figures": figures}, indent=1))
        os.replace(partial, record)
    return parameters, figures, place, False


def source(place, reused):
    """The log line that says where a bench's block decks ran."""
    return f"model parameters from the block decks in {place}" + (
        ", run there for an earlier bench of this sign-off run" if reused else "")
