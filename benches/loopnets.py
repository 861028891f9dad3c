"""Loop networks of the OTA bench, built from the integrators' own netlists at run time.

Each network is an integrator with its OTA's gates and CMC input brought out for the loop-gain probes, and
with DC fixtures that give the switched-capacitor nodes an operating point. Wiring capacitance comes from
the extraction of integrator1 where the netlist holds one, and the wire on each integrator's output from the
top's estimate. Every network also carries a capacitor replica of itself, from which the bench derives the
feedback factor and the load of each state.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.netlist import NetlistError, number, subckt  # noqa: E402

# integrator nets that the OTA cell reaches, by the OTA's port names
OTA_PORTS = {"SUMN": "INP", "SUMP": "INN", "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "CMREF": "CMREF",
             "IBIAS": "IBIAS"}
# phase and DAC lines, which only switch
CONTROLS = {"DP", "DN", "DPB", "DNB", "DYP", "DYN", "DYPB", "DYNB", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D",
            "P2DB"}
# nets held by the bench's sources
HELD = {"VDD", "VSS", "VREFP", "VREFN", "VCM", "VCMI", "INP", "INN"}
# nets driven by the bench's sources, whose wiring loads only the source
DRIVEN = HELD | CONTROLS
# cells that a replica keeps as ideal switches (ports A B EN ENB VDD VSS, closed with EN high)
SWITCHES = {"tgate", "cmswitch"}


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


def top_wire(cell, top_text=None):
    """The top's estimated wire capacitance on the output of `cell`, in farads, equal on both sides."""
    if top_text is None:
        top_text = (ROOT / "circuits" / "ocadelta.spice").read_text()
    cell_ports, _ = subckt((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    _, body = subckt(top_text, "ocadelta")
    instances = [line.split() for line in body if line.split() and line.split()[0][0].upper() == "X"
                 and instance_cell(line.split()) == cell.lower()]
    if len(instances) != 1:
        raise NetlistError(f"the top holds {len(instances)} instances of {cell}")
    nets = dict(zip([port.upper() for port in cell_ports], [word.upper() for word in instances[0][1:-1]]))
    totals = {}
    for line in body:
        words = line.split()
        if len(words) > 3 and words[0][0].upper() == "C" and words[2].upper() == "VSS":
            totals[words[1].upper()] = totals.get(words[1].upper(), 0.0) + number(words[3])
    positive, negative = totals.get(nets["OUTP"], 0.0), totals.get(nets["OUTN"], 0.0)
    if abs(positive - negative) > 1e-18:
        raise NetlistError(f"the top's wires on the outputs of {cell} differ ({positive:.3g} and {negative:.3g} F)")
    return positive


def instance_cell(words):
    """Cell name of an X line: its last word that is not a parameter."""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def replica(body, rename, cmfb, prefix="Q"):
    """Capacitor replica of a subcircuit body, as lines: its cap_cmim and plain capacitors on renamed nets,
    its switch cells as ideal switches on the same controls, the CMFB flattened in, and the OTA left out.

    `rename` maps a net of the body to the replica's, and `cmfb` is the CMFB cell's ports and body.
    """
    lines = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise NetlistError(f"can't read the capacitor line {line!r}")
            nets = [rename(net) for net in words[1:3]]
            if nets[0] != nets[1]:
                lines.append(f"C{prefix}{words[0][1:]} {nets[0]} {nets[1]} {words[3]}")
        elif kind == "X":
            cell = instance_cell(words)
            nets = [word for word in words[1:] if "=" not in word][:-1]
            ends = [rename(net) for net in nets[:2]]
            if cell in SWITCHES | {"cap_cmim"} and ends[0] == ends[1]:
                continue
            if cell == "cap_cmim":
                sizes = [word for word in words if "=" in word]
                lines.append(f"X{prefix}{words[0][1:]} {ends[0]} {ends[1]} cap_cmim {' '.join(sizes)}")
            elif cell in SWITCHES:
                # ngspice 45's S element stayed open in AC analysis whatever its control, so a B-source
                # conductance of 1 S or 1e-12 S stands in for the switch
                lines.append(f"B{prefix}{words[0][1:]} {ends[0]} {ends[1]} i = v({ends[0]}, {ends[1]}) * "
                             f"(v({rename(nets[2])}) > 1.5 ? 1 : 1e-12)")
            elif cell == "cmfb":
                ports, inner = cmfb
                inside = dict(zip([port.upper() for port in ports], nets))
                lines += replica(inner, lambda net: rename(inside.get(net.upper(), f"{words[0]}_{net}")), cmfb,
                                 f"{prefix}{words[0][1:]}_")
            elif cell != "ota":
                raise NetlistError(f"a replica can't hold {words[0]}, an instance of {cell}")
    return lines


def replica_nets(held):
    """The renaming of a replica: controls kept, nets in `held` and the biases on VSS, and every other net
    given a Q in front."""
    def rename(net):
        net = net.upper()
        if net in CONTROLS:
            return net
        if net in held or net in ("CMREF", "IBIAS"):
            return "VSS"
        return "Q" + net

    return rename


def shunts(lines):
    """1e12 ohm from every Q net of replica lines to VSS, which gives the nets an operating point."""
    nets = sorted({word for line in lines for word in line.split()[1:3] if word.startswith("Q")})
    return [f"RS{net} {net} VSS 1e12" for net in nets]


def loop_network(cell, name, caps, netlist_text):
    """An integrator as a loop network: OTA gates GATEP/GATEN and CMC input CMCO brought out, CMFB output CMCF,
    and the replica's output and summing nodes QOUTP QOUTN QSUMP QSUMN."""
    ports, body = subckt((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    lines = [f".subckt {name} {' '.join(ports)} SUMP SUMN GATEP GATEN CMCF CMCO QOUTP QOUTN QSUMP QSUMN replica=1"]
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
    wire = top_wire(cell)
    lines += ["* the top's wire on the output", f"CTP OUTP VSS {wire:.4e}", f"CTN OUTN VSS {wire:.4e}"]
    # The summing nodes sit at VCMI and servo the differential output to zero. Tied to VCMI alone, they
    # left the output's DC to the OTA's open-loop gain, and the operating point failed at the sf corners.
    lines += ["* DC fixtures, open at AC", "LSP SUMP SUMPX 1e12", "LSN SUMN SUMNX 1e12",
              "ESP SUMPX VSS vol='v(VCMI) + (v(OUTP) - v(OUTN)) / 2'",
              "ESN SUMNX VSS vol='v(VCMI) - (v(OUTP) - v(OUTN)) / 2'", "LCM CMCF CMCX 1e12",
              "ECM CMCX VSS vol='v(CMREF) + (v(OUTP) + v(OUTN)) / 2 - v(VCM)'"]

    # replica: the same capacitors and phases with the bench's sources at AC ground, the OTA left out
    rename = replica_nets(HELD)
    copy = replica(body, rename, subckt(netlist_text, "cmfb"))
    copy += [f"CQW{net} {rename(net)} VSS {farads:.4e}" for net, farads in caps.items()
             if farads > 0 and rename(net) != "VSS"]
    copy += [f"CQTP QOUTP VSS {wire:.4e}", f"CQTN QOUTN VSS {wire:.4e}"]
    lines += ["* capacitor replica, switches ideal", ".if (replica == 1)"] + copy + shunts(copy) + [".endif", ".ends"]
    return "\n".join(lines)


def load_network(cell, name, netlist_text):
    """The next stage's sampling network alone: `cell` without its OTA and CMFB, summing nodes on VCMI, and its
    replica with the input QINP QINN."""
    ports, body = subckt((ROOT / "circuits" / f"{cell}.spice").read_text(), cell)
    lines = [f".subckt {name} {' '.join(ports)} QINP QINN replica=1"]
    kept = []
    for line in body:
        words = line.split()
        if words and words[0].upper() in ("XOTA", "XCMFB"):
            continue
        kept.append(" ".join("VCMI" if word.upper() in ("SUMP", "SUMN") else word for word in words))
    lines += kept

    # the outputs are tied to VCM in the benches
    rename = replica_nets((HELD - {"INP", "INN"}) | {"OUTP", "OUTN"})
    copy = replica(kept, rename, subckt(netlist_text, "cmfb"))
    lines += ["* capacitor replica, switches ideal", ".if (replica == 1)"] + copy + shunts(copy) + [".endif", ".ends"]
    return "\n".join(lines)


def networks(netlist_text):
    """Text of the networks and the wiring figures that went into them."""
    caps = wiring(netlist_text)
    # integrators 2 and 3 are not drawn yet, so their networks take integrator1's wiring as the nearest estimate
    parts = [loop_network("integrator1", "loopnet1", caps, netlist_text),
             load_network("integrator2", "cs2load", netlist_text),
             loop_network("integrator2", "loopnet2", caps, netlist_text),
             load_network("integrator3", "cs3load", netlist_text),
             loop_network("integrator3", "loopnet3", caps, netlist_text)]
    return "\n\n".join(parts) + "\n", caps
