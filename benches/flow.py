#!/usr/bin/env python3
"""Decimator through the stock ORFS flow on ihp-sg13g2, then violations and slack of the final layout."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ocadelta_decimator.sv"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN, PLATFORM, VARIANT = "ocadelta_decimator", "ihp-sg13g2", "base"
CORES = 2

# Each corner is timed with its own Liberty. The platform's extraction rules are nominal only, so we scale
# the wire capacitance by 12 % up at the slow corner and down at the fast one, as worst and best RC corners.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
DERATE_LATE, DERATE_EARLY = 1.05, 0.95

STA = r"""
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(CORNER_SPEF)
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late $::env(DERATE_LATE)
set_timing_derate -early $::env(DERATE_EARLY)

# reports
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# nets without parasitics
# The tree builder's dummy loads (clkload*) drive no net and are never annotated, so only drivers
# with a net count.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set driver [get_pins -quiet $name]
  if {$driver eq ""} { set driver [get_ports -quiet $name] }
  if {$driver eq "" || [get_nets -quiet -of_objects $driver] ni {"" NULL}} { incr unannotated }
}

puts "FIGURE setup_slack_ns [worst_slack -max]"
puts "FIGURE hold_slack_ns [worst_slack -min]"
puts "FIGURE slew_violations [sta::max_slew_violation_count]"
puts "FIGURE capacitance_violations [sta::max_capacitance_violation_count]"
puts "FIGURE fanout_violations [sta::max_fanout_violation_count]"
puts "FIGURE unannotated_nets $unannotated"
puts "FIGURE constraint_warnings [expr {[check_setup -verbose] ? 0 : 1}]"
"""

ANTENNA = """
read_db $::env(FINAL_ODB)
puts "FIGURE antenna_nets [check_antennas -verbose]"
"""


class FlowError(Exception):
    pass


def route_violations(report, log):
    """Violations left after detailed routing: entries of the router's report, or its log's last count if higher."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    return max(len(re.findall(r"^\s*violation type:", report, re.M)), int(counts[-1]))


def figures(text, names):
    """The 'FIGURE name value' lines of a timing session, all of names, each a finite number."""
    values = {}
    for name, value in re.findall(r"^FIGURE (\w+) (\S+)$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} reads {value!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    # OpenSTA's slack is 1e39 or so where no path is timed
    unbounded = [name for name in names if not math.isfinite(values[name]) or abs(values[name]) >= 1e20]
    if unbounded:
        raise FlowError(f"no timed path behind {', '.join(unbounded)}")
    return {name: values[name] for name in names}


def worst(per_corner, name):
    return min(values[name] for values in per_corner.values())


def scaled_spef(text, scale):
    """SPEF text with every capacitance scaled, by its unit line."""
    text, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {scale} PF", text, count=1, flags=re.M)
    if not count:
        raise FlowError("the SPEF has no '*C_UNIT 1 PF' line to scale")
    return text


def run_flow(work, rtl, log):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"DECIMATOR_RTL={rtl}", f"NUM_CORES={CORES}"]
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if code:
        raise FlowError(f"the flow failed (make exit {code}); see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def openroad(folder, name, script, variables, names):
    """Run a Tcl script in openroad and return the figures that it prints."""
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(path)],
                                stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, **variables))
    text = read(log)
    if result.returncode or re.search(r"^(\[ERROR|Error)", text, re.M):
        raise FlowError(f"{name} failed; see {log}")
    return figures(text, names)


def time_corner(folder, name, results):
    lib, scale = CORNERS[name]
    spef = folder / f"{name}.spef"
    spef.write_text(scaled_spef(read(results / "6_final.spef"), scale))
    variables = {"CORNER_LIB": str(FLOW_HOME / "platforms" / PLATFORM / "lib" / lib),
                 "FINAL_ODB": str(results / "6_final.odb"), "CORNER_SPEF": str(spef), "DECIMATOR_SDC": str(SDC),
                 "DERATE_LATE": str(DERATE_LATE), "DERATE_EARLY": str(DERATE_EARLY)}
    return openroad(folder, f"sta_{name}", STA, variables,
                    ["setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations",
                     "fanout_violations", "unannotated_nets", "constraint_warnings"])


def design_size(text):
    """Placed standard cells (fill left out) and the core area in um2, from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        cells, area = metrics["finish__design__instance__count__stdcell"], metrics["finish__design__core__area"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"can't read the cell count and core area in the final metrics ({error})") from None
    if not all(isinstance(value, (int, float)) and value > 0 for value in (cells, area)):
        raise FlowError(f"the final metrics give {cells!r} cells on {area!r} um2")
    return cells, area


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="decimator RTL (default: the project's)")
    arguments = parser.parse_args()
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR must name the run folder")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    rtl = arguments.rtl.resolve()
    if not rtl.is_file():
        raise FlowError(f"missing {rtl}")
    start = time.monotonic()

    # stock flow
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run_flow(folder / "orfs", rtl, folder / "flow.log")
    results = folder / "orfs" / "results" / PLATFORM / DESIGN / VARIANT
    reports = folder / "orfs" / "reports" / PLATFORM / DESIGN / VARIANT
    read(results / "6_final.gds")

    # routing and antennas
    logs = folder / "orfs" / "logs" / PLATFORM / DESIGN / VARIANT
    drc = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antenna = openroad(folder, "antenna", ANTENNA, {"FINAL_ODB": str(results / "6_final.odb")},
                       ["antenna_nets"])["antenna_nets"]

    # timing at each corner
    per_corner = {name: time_corner(folder, name, results) for name in CORNERS}
    electrical = sum(values[key] for values in per_corner.values()
                     for key in ("slew_violations", "capacitance_violations", "fanout_violations"))
    for name, values in per_corner.items():
        if values["unannotated_nets"] or values["constraint_warnings"]:
            raise FlowError(f"the {name} corner has nets without parasitics or unconstrained paths; "
                            f"see {folder / f'sta_{name}.log'}")

    cells, area = design_size(read(logs / "6_report.json"))
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna:.0f}")
    for name, values in per_corner.items():
        for key in ("slew_violations", "capacitance_violations", "fanout_violations"):
            print(f"{key}_{name} = {values[key]:.0f}")
    print(f"violations = {drc + antenna + electrical:.0f}")
    for name, values in per_corner.items():
        print(f"setup_slack_{name}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {values['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {worst(per_corner, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold_slack_ns'):.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"runtime_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
