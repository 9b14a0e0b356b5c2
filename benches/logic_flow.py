#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
RC_RULES = KIT / "libs.tech/openlane"
# signoff counts one core for each bench run, and the bench's own time limit stops a hung tool
CORES = 1

# slow with maximum wiring RC, fast with minimum, power at typical
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
POWER_CORNER = ("LIB_FILES", "nom")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$")
# internal, switching, leakage and total watts, then the share in percent
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\d+(?:\.\d+)?%\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


# report parsing

def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of an OpenSTA path report, in its own unit."""
    worst = {"max": None, "min": None}
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    if len(blocks) < 2:
        raise FlowError("the timing report holds no path")
    for block in blocks[1:]:
        kinds = [match[1] for match in map(PATH_TYPE.match, block.splitlines()) if match]
        slack_lines = [line for line in block.splitlines() if "slack" in line]
        if len(kinds) != 1 or len(slack_lines) != 1:
            raise FlowError(f"a path of the timing report has {len(kinds)} path types and {len(slack_lines)} slacks")
        match = SLACK.match(slack_lines[0])
        if not match:
            raise FlowError(f"unparsed slack line: {slack_lines[0].strip()}")
        slack = float(match[1])
        if (slack < 0) != (match[2] == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {slack_lines[0].strip()}")
        kind = kinds[0]
        worst[kind] = slack if worst[kind] is None else min(worst[kind], slack)
    for kind, name in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise FlowError(f"the timing report has no {name} path")
    return worst["max"], worst["min"]


def total_power_uw(text):
    totals = [line for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} total lines")
    match = POWER_TOTAL.match(totals[0])
    if not match:
        raise FlowError(f"unparsed power line: {totals[0].strip()}")
    try:
        watts = float(match[4])
    except ValueError:
        raise FlowError(f"unparsed power line: {totals[0].strip()}") from None
    if watts <= 0:
        raise FlowError(f"the power report gives {watts} W")
    return watts * 1e6


def route_violations(drc_report, route_log):
    """Violations in the detailed router's final report, which must agree with the last count in its log."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the detailed-route log counts {counts[-1]} violations and its report lists {listed}")
    return listed


def figure_lines(timing, power, drc_report, route_log):
    slacks = {name: worst_slacks(timing[name]) for name in CORNERS}
    lines = [f"setup_slack_{name}_ns = {slacks[name][0]:.3f}" for name in CORNERS]
    lines += [f"hold_slack_{name}_ns = {slacks[name][1]:.3f}" for name in CORNERS]
    lines.append(f"route_violations = {route_violations(drc_report, route_log)}")
    lines.append(f"power_uw = {total_power_uw(power):.2f}")
    return lines


# running

def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        code = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"{' '.join(map(str, command))} failed with exit code {code}, see {log}\n{tail}")


def require(path, what):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the {what} {path} is missing or empty")
    return path


# the router leaves its report empty when it has nothing to list
def read(path, what):
    if not path.is_file():
        raise FlowError(f"the {what} {path} is missing")
    return path.read_text(errors="replace")


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    if folder == flow_home or flow_home in folder.parents:
        raise FlowError(f"the run folder {folder} lies inside {flow_home}")
    folder.mkdir(parents=True, exist_ok=True)
    # make resumes from stale results, so every run starts from synthesis
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    return folder


def report_corner(name, library, rules, routed, folder, environment, dump=None):
    """Report of one corner from the routed design, with that corner's Liberty loaded alone."""
    libraries = library.split()
    if len(libraries) != 1:
        raise FlowError(f"the {name} corner has {len(libraries)} Liberty files, where one is timed alone")
    report = folder / f"{name}.rpt"
    report.unlink(missing_ok=True)
    values = dict(environment, CORNER_LIBERTY=libraries[0], ROUTED_ODB=str(routed),
                  CORNER_SDC=str(FLOW / "sar_ctrl.sdc"), CORNER_RC_RULES=str(RC_RULES / f"rules.openrcx.sky130A.{rules}.calibre"),
                  CORNER_SPEF=str(folder / f"{name}.spef"), CORNER_REPORT=str(report))
    if dump:
        values["CORNER_VCD"] = str(dump)
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner_timing.tcl")],
        folder / f"{name}.log", folder, values)
    return read(report, f"{name} report")


def main():
    folder = run_folder()
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    flow_home = environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES"]
    run(make + ["-s"] + [f"print-{name}" for name in names], folder / "settings.log", folder, environment)
    lines = read(folder / "settings.log", "settings").splitlines()
    settings = {name.strip(): value.strip() for name, value in (line.split(":", 1) for line in lines if ":" in line)}
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow does not give {', '.join(missing)}")

    # the logic bench's first 100 frames at 13 MHz (1 MS/s) set the ports' activity for power
    vcd = folder / "sar_ctrl.vcd"
    activity = folder / "sar_ctrl_activity.vvp"
    run(["iverilog", "-g2012", "-s", "sar_ctrl_tb", "-s", "sar_ctrl_activity", "-o", str(activity),
         str(ROOT / "rtl/sar_ctrl.sv"), str(ROOT / "tests/rtl/sar_ctrl_tb.sv"), str(FLOW / "sar_ctrl_activity.sv")],
        folder / "activity_build.log", folder)
    run(["vvp", "-n", str(activity), f"+vcd={vcd}"], folder / "activity.log", folder)
    require(vcd, "activity dump")

    run(make + ["route"], folder / "flow.log", folder, environment)

    routed = require(Path(settings["RESULTS_DIR"]) / "5_route.odb", "routed design")
    drc_report = read(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt", "route report")
    route_log = read(Path(settings["LOG_DIR"]) / "5_2_route.log", "route log")
    timing = {name: report_corner(name, settings[library], rules, routed, folder, environment)
              for name, (library, rules) in CORNERS.items()}
    library, rules = POWER_CORNER
    power = report_corner("typical_power", settings[library], rules, routed, folder, environment, vcd)

    print("\n".join(figure_lines(timing, power, drc_report, route_log)))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
