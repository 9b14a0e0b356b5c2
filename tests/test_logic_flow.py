import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    head, *paths = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    return head + "".join(reversed(paths))


SLOW = case("logic_flow_slow.rpt")
FAST = case("logic_flow_fast_violated.rpt")
POWER = case("logic_flow_power.rpt")
ROUTE_LOG = case("logic_flow_route.log")


# timing

def test_met_report_gives_its_worst_setup_and_hold():
    # setup: recovery 36.988, reset bound 5.200, output 2.284; hold: removal 0.117, register 0.542
    assert flow.worst_slacks(SLOW) == (2.284, 0.117)


def test_violated_report_gives_negative_slacks():
    # setup: recovery -1.250 (edited), reset bound 5.039, output 4.391; hold: removal 0.078, register -0.031 (edited)
    assert flow.worst_slacks(FAST) == (-1.25, -0.031)


@pytest.mark.parametrize("text, expected", [(SLOW, (2.284, 0.117)), (FAST, (-1.25, -0.031))])
def test_worst_path_is_found_in_either_order(text, expected):
    assert reversed_paths(text) != text
    assert flow.worst_slacks(reversed_paths(text)) == expected


def test_figures_keep_corners_and_checks_apart():
    lines = flow.figure_lines({"slow": SLOW, "fast": FAST}, POWER, "", ROUTE_LOG)
    assert lines == [
        "setup_slack_slow_ns = 2.284",
        "setup_slack_fast_ns = -1.250",
        "hold_slack_slow_ns = 0.117",
        "hold_slack_fast_ns = -0.031",
        "route_violations = 0",
        "power_uw = 57.42",
    ]


def without_paths(text, kind):
    head, *paths = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    return head + "".join(path for path in paths if f"Path Type: {kind}" not in path)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    without_paths(SLOW, "min"),
    without_paths(SLOW, "max"),
    SLOW.replace("0.542   slack (MET)", "0.5A2   slack (MET)"),
    SLOW.replace("0.542   slack (MET)", "0.542   slack"),
    SLOW.replace("0.542   slack (MET)", "-0.542   slack (MET)"),
    SLOW.replace("            2.284   slack (MET)\n", ""),
    SLOW.replace("Path Type: max\n", "", 1),
    SLOW[:SLOW.rindex("slack (MET)")],
], ids=["empty", "no_paths", "no_hold", "no_setup", "garbled_number", "no_verdict", "sign_against_verdict",
        "slack_missing", "type_missing", "truncated"])
def test_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# power

def test_power_total_in_microwatts():
    assert flow.total_power_uw(POWER) == pytest.approx(57.419, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("5.7419e-05 100.0%", "5.7419e-O5 100.0%"),
    POWER.replace("5.7419e-05 100.0%", "100.0%"),
    POWER.replace("5.7419e-05 100.0%", "0.0000e+00 100.0%"),
    POWER + POWER,
], ids=["empty", "garbled", "short", "zero", "twice"])
def test_garbled_power_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_uw(text)


# route

def test_clean_route_counts_zero():
    assert flow.route_violations("", ROUTE_LOG) == 0


def test_open_route_counts_its_violations():
    assert flow.route_violations(case("logic_flow_route_drc.rpt"), case("logic_flow_route_open.log")) == 3


@pytest.mark.parametrize("report, log", [
    ("", case("logic_flow_route_open.log")),
    (case("logic_flow_route_drc.rpt"), ROUTE_LOG),
    ("", ""),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
], ids=["report_empty_log_open", "report_open_log_clean", "no_log", "no_count"])
def test_route_report_and_log_must_agree(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt", "route report")
    (tmp_path / "5_route.odb").write_bytes(b"")
    with pytest.raises(flow.FlowError):
        flow.require(tmp_path / "5_route.odb", "routed design")


# whole script

def run_script(tmp_path, **settings):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), **settings)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic_flow.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_missing_flow_fails_without_figures(tmp_path):
    done = run_script(tmp_path, FLOW_HOME=str(tmp_path / "noflow"))
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "logic_flow:" in done.stderr


def test_run_folder_inside_the_flow_fails(tmp_path):
    done = run_script(tmp_path, FLOW_HOME=str(tmp_path))
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "lies inside" in done.stderr
