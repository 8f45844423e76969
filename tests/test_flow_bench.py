"""Tests of the report parsing in scripts/flow_bench.py."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_bench.py"
DERATE_TCL = ROOT / "flow" / "corner_derate.tcl"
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


# Liberty and derate of each corner

KIT_LIB = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/"


def test_liberty_and_derate_by_corner():
    report = flow_bench.corner_report(case("flow_slack.rpt"))
    assert report["slow"]["liberty"] == KIT_LIB + "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert report["cold"]["liberty"] == KIT_LIB + "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert report["fast"]["liberty"] == KIT_LIB + "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert report["cold"]["derate"] == {
        ("early", "cell"): 0.95, ("early", "net"): 0.95, ("late", "cell"): 1.05, ("late", "net"): 1.05,
    }
    flow_bench.check_settings(report)


def test_cell_and_net_derates_kept_apart():
    text = case("flow_slack.rpt").replace("derate late cell 1.0500 net 1.0500",
                                          "derate late cell 1.1000 net 1.0700", 1)
    report = flow_bench.corner_report(text)
    assert report["slow"]["derate"]["late", "cell"] == 1.1
    assert report["slow"]["derate"]["late", "net"] == 1.07
    assert report["cold"]["derate"]["late", "cell"] == 1.05
    # a stronger derate than 5 % passes
    flow_bench.check_settings(report)


def drop_line(text, corner, start):
    """text without the first line beginning with start in the block of corner."""
    lines = text.splitlines()
    begin = lines.index(f"corner {corner}")
    for index in range(begin + 1, len(lines)):
        if lines[index].startswith(start):
            del lines[index]
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no line {start} for corner {corner}")


def test_corner_without_liberty_fails():
    with pytest.raises(flow_bench.FlowError, match="no Liberty for corner cold"):
        flow_bench.corner_report(drop_line(case("flow_slack.rpt"), "cold", "liberty"))


@pytest.mark.parametrize("side, corner", [("early", "fast"), ("late", "slow")])
def test_corner_without_derate_fails(side, corner):
    with pytest.raises(flow_bench.FlowError, match=f"no {side} derate for corner {corner}"):
        flow_bench.corner_report(drop_line(case("flow_slack.rpt"), corner, f"derate {side}"))


@pytest.mark.parametrize("line", ["liberty none", "liberty", "liberty /tmp/a.lib /tmp/b.lib",
                                  "liberty sky130_fd_sc_hd__ss_100C_1v60.db"])
def test_garbled_liberty_line_fails(line):
    text = case("flow_slack.rpt").replace(
        "liberty " + KIT_LIB + "sky130_fd_sc_hd__ss_100C_1v60.lib", line)
    with pytest.raises(flow_bench.FlowError, match="line 2: not a Liberty line"):
        flow_bench.corner_report(text)


@pytest.mark.parametrize("line", ["derate early none", "derate early cell 0.9500",
                                  "derate early net 0.9500 cell 0.9500", "derate early cell 0.95 net x",
                                  "derate both cell 0.9500 net 0.9500"])
def test_garbled_derate_line_fails(line):
    text = case("flow_slack.rpt").replace("derate early cell 0.9500 net 0.9500", line, 1)
    with pytest.raises(flow_bench.FlowError, match="line 3: not a derate line"):
        flow_bench.corner_report(text)


def test_repeated_liberty_fails():
    text = case("flow_slack.rpt").replace("corner cold\n", "corner cold\nliberty /tmp/extra.lib\n")
    with pytest.raises(flow_bench.FlowError, match="Liberty of corner cold is reported twice"):
        flow_bench.corner_report(text)


def test_repeated_derate_fails():
    text = case("flow_slack.rpt").replace("corner fast\n", "corner fast\nderate late cell 1.0500 net 1.0500\n")
    with pytest.raises(flow_bench.FlowError, match="late derate of corner fast is reported twice"):
        flow_bench.corner_report(text)


def test_swapped_liberty_fails():
    # slow and fast timed with each other's Liberty
    text = case("flow_slack.rpt")
    text = text.replace("ss_100C_1v60", "SLOW").replace("ff_n40C_1v95", "ss_100C_1v60").replace("SLOW", "ff_n40C_1v95")
    with pytest.raises(flow_bench.FlowError,
                       match="corner fast was timed with .*ss_100C_1v60.lib, not sky130_fd_sc_hd__ff_n40C_1v95.lib"):
        flow_bench.check_settings(flow_bench.corner_report(text))


@pytest.mark.parametrize("old, new, message", [
    ("derate early cell 0.9500 net 0.9500", "derate early cell 1.0000 net 0.9500", "early cell derate"),
    ("derate early cell 0.9500 net 0.9500", "derate early cell 0.9500 net 0.9600", "early net derate"),
    ("derate late cell 1.0500 net 1.0500", "derate late cell 1.0000 net 1.0500", "late cell derate"),
    ("derate late cell 1.0500 net 1.0500", "derate late cell 1.0500 net 0.9500", "late net derate"),
])
def test_weak_derate_fails(old, new, message):
    # slow is checked last, so the other corners pass first
    text = case("flow_slack.rpt").replace(old, new, 1)
    with pytest.raises(flow_bench.FlowError, match=f"{message} of corner slow is .*, weaker than"):
        flow_bench.check_settings(flow_bench.corner_report(text))


def test_unknown_corner_has_no_liberty():
    report = flow_bench.corner_report(case("flow_slack.rpt"))
    report["typical"] = report.pop("cold")
    with pytest.raises(flow_bench.FlowError, match="no Liberty is known for corner typical"):
        flow_bench.check_settings(report)


# derates read back from the timer's constraints (flow/corner_derate.tcl)

def sdc_derates(path, tmp_path):
    script = tmp_path / "derates.tcl"
    script.write_text(f"source {{{DERATE_TCL}}}\nputs [join [sdc_derates {{{path}}}] \"\\n\"]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_global_derates_read_back(tmp_path):
    result = sdc_derates(CASES / "flow_derate_global.sdc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["derate early cell 0.9500 net 0.9500", "derate late cell 1.0500 net 1.0500"]


@pytest.mark.parametrize("name", ["flow_derate_split.sdc", "flow_derate_split_swapped.sdc"])
def test_weakest_split_derate_is_given(name, tmp_path):
    # clock 0.97 against data 0.93 early, rise 1.08 against fall 1.02 late, each in both orders
    result = sdc_derates(CASES / name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["derate early cell 0.9700 net 0.9000", "derate late cell 1.0200 net 1.0600"]


def test_derates_on_objects_are_not_global(tmp_path):
    result = sdc_derates(CASES / "flow_derate_objects.sdc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["derate early cell 0.9500 net 0.9500", "derate late cell 1.0500 net 1.0500"]


def test_unset_derate_is_refused(tmp_path):
    result = sdc_derates(CASES / "flow_derate_none.sdc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["derate early cell 1.0000 net 1.0000", "derate late cell 1.0000 net 1.0000"]
    text = case("flow_slack.rpt").replace("derate early cell 0.9500 net 0.9500", result.stdout.splitlines()[0])
    with pytest.raises(flow_bench.FlowError, match="early cell derate of corner cold is 1.0, weaker than 0.95"):
        flow_bench.check_settings(flow_bench.corner_report(text))


def test_garbled_derate_stops(tmp_path):
    result = sdc_derates(CASES / "flow_derate_garbled.sdc", tmp_path)
    assert result.returncode != 0
    assert "derate" not in result.stdout


def test_missing_constraints_stop(tmp_path):
    result = sdc_derates(tmp_path / "absent.sdc", tmp_path)
    assert result.returncode != 0
    assert "derate" not in result.stdout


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
    assert ("cold: " + KIT_LIB + "sky130_fd_sc_hd__ss_n40C_1v60.lib, derate early 0.9500 (cells) 0.9500 (nets), "
            "late 1.0500 (cells) 1.0500 (nets)") in lines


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


def test_run_without_liberty_fails(tmp_path):
    (tmp_path / "slack.rpt").write_text(drop_line(case("flow_slack.rpt"), "fast", "liberty"))
    result = run_folder(tmp_path, slack=tmp_path / "slack.rpt")
    assert result.returncode != 0
    assert "no Liberty for corner fast" in result.stderr
    assert "slack_ns =" not in result.stdout


def test_run_without_derate_fails(tmp_path):
    (tmp_path / "slack.rpt").write_text(drop_line(case("flow_slack.rpt"), "slow", "derate late"))
    result = run_folder(tmp_path, slack=tmp_path / "slack.rpt")
    assert result.returncode != 0
    assert "no late derate for corner slow" in result.stderr
    assert "slack_ns =" not in result.stdout


def test_garbled_report_fails(tmp_path):
    result = run_folder(tmp_path, slack="flow_slack_garbled.rpt")
    assert result.returncode != 0
    assert "not a slack line" in result.stderr
    assert "slack_ns =" not in result.stdout
