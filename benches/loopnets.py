"""Loop networks of the OTA bench, built from the integrators' own netlists at run time.

Each network is an integrator with its OTA's gates and CMC input brought out for the loop-gain probes, and
with DC fixtures that give the switched-capacitor nodes an operating point. Wiring capacitance comes from
the extraction of integrator1 where the netlist holds one.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.netlist import NetlistError, number, subckt  # noqa: E402

# integrator nets that the OTA cell reaches, by the OTA's port names
OTA_PORTS = {"SUMN": "INP", "SUMP": "INN", "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "CMREF": "CMREF",
             "IBIAS": "IBIAS"}
# nets driven by the bench's sources, whose wiring loads only the source
DRIVEN = {"VDD", "VSS", "VREFP", "VREFN", "VCM", "VCMI", "INP", "INN", "DP", "DN", "DPB", "DNB", "P1", "P1B",
          "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB"}


def net_capacitance(body):
    """Total capacitance of plain capacitor elements on each net of a subcircuit body."""
    totals = {}
    for line in body:
        words = line.split()
        if not words or words[0][0].upper() != "C" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise NetlistError(f"can't read the capacitor line {line!r}")
        farads = number(words[3])
        for net in words[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + farads
    return totals


def wiring(netlist_text):
    """Capacitance of integrator1's extracted wiring outside its OTA cell, per integrator net, in farads.

    The extraction of integrator1 is flat and carries the OTA's own wiring, which the extracted OTA cell
    in the networks carries again, so the OTA cell's total on each of its ports is taken off. A schematic
    netlist has no capacitor elements and gives no wiring.
    """
    ports, body = subckt(netlist_text, "integrator1")
    _, ota_body = subckt(netlist_text, "ota")
    outer = net_capacitance(body)
    inner = net_capacitance(ota_body)
    schematic_nets = set(word.upper() for word in ports) | {"SUMP", "SUMN", "CMC", "CMREF", "LEFTP", "LEFTN",
                                                            "RIGHTP", "RIGHTN"}
    result = {}
    for net in sorted(schematic_nets - DRIVEN):
        farads = outer.get(net, 0.0) - inner.get(OTA_PORTS.get(net, ""), 0.0)
        if farads < -1e-18:
            raise NetlistError(f"the OTA cell has more capacitance on {net} than integrator1's whole net")
        result[net] = max(farads, 0.0)
    return result


def loop_network(cell, name, caps):
    """An integrator as a loop network: OTA gates GATEP/GATEN and CMC input CMCO brought out, CMFB output CMCF."""
    ports, body = subckt((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    lines = [f".subckt {name} {' '.join(ports)} SUMP SUMN GATEP GATEN CMCF CMCO"]
    found = set()
    for line in body:
        words = line.split()
        if words and words[0].upper() == "XOTA":
            if [word.upper() for word in words[1:6]] != ["SUMN", "SUMP", "OUTP", "OUTN", "CMC"]:
                raise NetlistError(f"{cell}: the OTA is not wired as the networks expect: {line}")
            line = " ".join([words[0], "GATEP", "GATEN", words[3], words[4], "CMCO"] + words[6:])
            found.add("ota")
        elif words and words[0].upper() == "XCMFB":
            if words[3].upper() != "CMC":
                raise NetlistError(f"{cell}: the CMFB is not wired as the networks expect: {line}")
            line = " ".join(words[:3] + ["CMCF"] + words[4:])
            found.add("cmfb")
        lines.append(line)
    if found != {"ota", "cmfb"}:
        raise NetlistError(f"{cell} has no OTA or no CMFB instance")
    lines.append("* extracted wiring; the CMC wire is put on the CMFB's side of the probe")
    lines += [f"CW{net} {'CMCF' if net == 'CMC' else net} VSS {farads:.4e}" for net, farads in caps.items() if farads > 0]
    # The summing nodes sit at VCMI and servo the differential output to zero. Tied to VCMI alone, they
    # left the output's DC to the OTA's open-loop gain, and the operating point failed at the sf corners.
    lines += ["* DC fixtures, open at AC", "LSP SUMP SUMPX 1e12", "LSN SUMN SUMNX 1e12",
              "ESP SUMPX VSS vol='v(VCMI) + (v(OUTP) - v(OUTN)) / 2'",
              "ESN SUMNX VSS vol='v(VCMI) - (v(OUTP) - v(OUTN)) / 2'", "LCM CMCF CMCX 1e12",
              "ECM CMCX VSS vol='v(CMREF) + (v(OUTP) + v(OUTN)) / 2 - v(VCM)'", ".ends"]
    return "\n".join(lines)


def load_network(cell, name):
    """The next stage's sampling network alone: `cell` without its OTA and CMFB, summing nodes on VCMI."""
    ports, body = subckt((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        words = line.split()
        if words and words[0].upper() in ("XOTA", "XCMFB"):
            continue
        lines.append(" ".join("VCMI" if word.upper() in ("SUMP", "SUMN") else word for word in words))
    lines.append(".ends")
    return "\n".join(lines)


def networks(netlist_text):
    """Text of the three networks and the wiring figures that went into them."""
    caps = wiring(netlist_text)
    # integrator2 is not drawn yet, so its network takes integrator1's wiring as the nearest estimate
    text = "\n\n".join([loop_network("integrator1", "loopnet1", caps), load_network("integrator2", "cs2load"),
                        loop_network("integrator2", "loopnet2", caps)])
    return text + "\n", caps
