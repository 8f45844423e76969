"""Tests of the report parsing in scripts/flow_bench.py."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# routing

def test_clean_route_counts_last_iteration():
    assert flow_bench.route_violations(case("flow_route_clean.log"), "") == 0


def test_dirty_route_adds_antenna_nets():
    # 3 DRC violations after the last iteration and 2 antenna nets after repair
    assert flow_bench.route_violations(case("flow_route_dirty.log"), case("flow_drc_three.rpt")) == 5


def test_drc_report_must_agree_with_log():
    with pytest.raises(flow_bench.FlowError, match="counts 0 violations but its DRC report lists 3"):
        flow_bench.route_violations(case("flow_route_clean.log"), case("flow_drc_three.rpt"))


def test_route_log_without_count_fails():
    log = case("flow_route_clean.log").replace("DRT-0199", "DRT-0000")
    with pytest.raises(flow_bench.FlowError, match="router's count"):
        flow_bench.route_violations(log, "")


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow_bench.FlowError, match="antenna"):
        flow_bench.route_violations(log, "")


def test_garbled_route_count_fails():
    log = case("flow_route_clean.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(flow_bench.FlowError, match="not a count"):
        flow_bench.route_violations(log, "")


# slack

def test_slacks_by_corner():
    slacks = flow_bench.corner_slacks(case("flow_slack.rpt"))
    assert slacks == {
        "slow": {"max": 0.5014, "min": 0.5463},
        "cold": {"max": 0.3206, "min": 0.5139},
        "fast": {"max": 1.0972, "min": 0.1041},
    }
    assert flow_bench.worst(slacks, "max") == (0.3206, "cold")
    assert flow_bench.worst(slacks, "min") == (0.1041, "fast")


def test_worst_in_the_other_order():
    # fast listed first, worst setup at fast and worst hold at slow, both negative
    slacks = flow_bench.corner_slacks(case("flow_slack_swapped.rpt"))
    assert flow_bench.worst(slacks, "max") == (-0.25, "fast")
    assert flow_bench.worst(slacks, "min") == (-0.03, "slow")


def test_worst_hold_at_cold():
    text = case("flow_slack.rpt").replace("worst slack min 0.5139", "worst slack min -0.0200")
    assert flow_bench.worst(flow_bench.corner_slacks(text), "min") == (-0.02, "cold")


def test_report_without_cold_corner_fails():
    # the report of a flow that still times ss_100C_1v60 and ff_n40C_1v95 only
    with pytest.raises(flow_bench.FlowError, match="no slack for corner cold"):
        flow_bench.corner_slacks(case("flow_slack_without_cold.rpt"))


def test_cold_corner_without_setup_fails():
    text = case("flow_slack.rpt").replace("worst slack max 0.3206\n", "")
    with pytest.raises(flow_bench.FlowError, match="no max slack for corner cold"):
        flow_bench.corner_slacks(text)


def test_unbounded_slack_fails():
    with pytest.raises(flow_bench.FlowError, match="not a slack line"):
        flow_bench.corner_slacks(case("flow_slack_garbled.rpt"))


def test_huge_slack_fails():
    # what the timer gives a corner with no timed path
    text = case("flow_slack.rpt").replace("worst slack max 1.0972", "worst slack max 1e+30")
    with pytest.raises(flow_bench.FlowError, match="unbounded"):
        flow_bench.corner_slacks(text)


def test_missing_corner_fails():
    with pytest.raises(flow_bench.FlowError, match="no slack for corner cold"):
        flow_bench.corner_slacks(case("flow_slack_one_corner.rpt"))


def test_missing_side_fails():
    text = "\n".join(line for line in case("flow_slack.rpt").splitlines() if line != "worst slack min 0.1041")
    with pytest.raises(flow_bench.FlowError, match="no min slack for corner fast"):
        flow_bench.corner_slacks(text)


def test_empty_slack_report_fails():
    with pytest.raises(flow_bench.FlowError, match="no slack for corner slow"):
        flow_bench.corner_slacks("")


def test_repeated_corner_fails():
    with pytest.raises(flow_bench.FlowError, match="twice"):
        flow_bench.corner_slacks(case("flow_slack.rpt") + case("flow_slack_one_corner.rpt"))


# kit cells of the RTL

def test_rtl_cells_survive():
    # the synthesised nand2_1 _085_ was resized, which is allowed for synthesis's own cells
    assert flow_bench.lost_cells(case("flow_synth.v"), case("flow_final.v")) == []


def test_removed_or_resized_rtl_cell_is_lost():
    final = case("flow_final.v").replace("sky130_fd_sc_hd__buf_4 footer_driver", "sky130_fd_sc_hd__buf_2 footer_driver")
    final = final.replace("sky130_fd_sc_hd__and2_4 \\word_line[0].driver ", "sky130_fd_sc_hd__and2_4 _200_ ")
    assert flow_bench.lost_cells(case("flow_synth.v"), final) == [
        "footer_driver (sky130_fd_sc_hd__buf_4 became sky130_fd_sc_hd__buf_2)",
        "word_line[0].driver (sky130_fd_sc_hd__and2_4 became nothing)",
    ]


def test_synthesis_without_clock_gate_fails():
    synthesised = case("flow_synth.v").replace("sky130_fd_sc_hd__dlclkp_4 clock_gate", "sky130_fd_sc_hd__dfxtp_1 _300_")
    with pytest.raises(flow_bench.FlowError, match="no clock gate"):
        flow_bench.lost_cells(synthesised, case("flow_final.v"))


# whole reading of a run folder

def run_folder(tmp_path, slack="flow_slack.rpt", skip=None):
    stage = flow_bench.STAGE_DIR
    files = {
        Path("logs") / stage / "5_2_route.log": "flow_route_clean.log",
        Path("reports") / stage / "6_corner_slack.rpt": slack,
        Path("results") / stage / "1_2_yosys.v": "flow_synth.v",
        Path("results") / stage / "6_final.v": "flow_final.v",
    }
    for path, name in files.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        if path.name != skip:
            shutil.copy(CASES / name, tmp_path / path)
    drc = tmp_path / "reports" / stage / "5_route_drc.rpt"
    if drc.name != skip:
        drc.write_text("")
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--work", str(tmp_path), "--reports-only"],
        capture_output=True,
        text=True,
    )


def test_figures_printed(tmp_path):
    result = run_folder(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 0.3206" in lines
    assert "hold_slack_ns = 0.1041" in lines


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "6_corner_slack.rpt", "6_final.v"])
def test_missing_report_fails(tmp_path, missing):
    result = run_folder(tmp_path, skip=missing)
    assert result.returncode != 0
    assert missing in result.stderr
    assert "slack_ns =" not in result.stdout


def test_run_without_cold_corner_fails(tmp_path):
    result = run_folder(tmp_path, slack="flow_slack_without_cold.rpt")
    assert result.returncode != 0
    assert "no slack for corner cold" in result.stderr
    assert "slack_ns =" not in result.stdout


def test_garbled_report_fails(tmp_path):
    result = run_folder(tmp_path, slack="flow_slack_garbled.rpt")
    assert result.returncode != 0
    assert "not a slack line" in result.stderr
    assert "slack_ns =" not in result.stdout
