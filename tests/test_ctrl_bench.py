"""Tests of scripts/ctrl_bench.py, which reads the controller bench's logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "ctrl_bench.py"

sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_passing_log():
    assert ctrl_bench.parse_log(case("ctrl_log_pass.txt")) == {
        "checks": 57011, "unknown_outputs": 0, "failures": 0,
    }


def test_log_with_failures():
    counts = ctrl_bench.parse_log(case("ctrl_log_failures.txt"))
    assert counts["failures"] == 3
    assert counts["unknown_outputs"] == 2
    assert counts["checks"] == 41230


@pytest.mark.parametrize("name", [
    "ctrl_log_empty.txt",
    "ctrl_log_timeout.txt",
    "ctrl_log_garbled.txt",
    "ctrl_log_twice.txt",
    "ctrl_log_no_checks.txt",
])
def test_bad_log_fails(name):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_log(case(name))


def test_log_cut_before_the_end_fails():
    text = case("ctrl_log_pass.txt")
    with pytest.raises(ctrl_bench.BenchError, match="did not finish"):
        ctrl_bench.parse_log(text[: text.index("ctrl_tb finished")])


def canned_runs(monkeypatch, logs):
    def run_bench(label, design, model, params, work):
        text = logs[label]
        try:
            return ctrl_bench.parse_log(text), text
        except ctrl_bench.BenchError as error:
            raise ctrl_bench.BenchError(f"{label}: {error}")
    monkeypatch.setattr(ctrl_bench, "run_bench", run_bench)


@pytest.mark.parametrize("first, second", [
    ("ctrl_log_failures.txt", "ctrl_log_pass.txt"),
    ("ctrl_log_pass.txt", "ctrl_log_failures.txt"),
])
def test_both_runs_count(monkeypatch, capsys, tmp_path, first, second):
    canned_runs(monkeypatch, {"rtl": case(first), "netlist": case(second)})
    assert ctrl_bench.main(["--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 3\n" in out
    assert "unknown_outputs = 2\n" in out


def test_failures_add_up(monkeypatch, capsys, tmp_path):
    canned_runs(monkeypatch, {"rtl": case("ctrl_log_failures.txt"), "netlist": case("ctrl_log_failures.txt")})
    assert ctrl_bench.main(["--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 6\n" in out
    assert "unknown_outputs = 4\n" in out


def test_one_bad_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    canned_runs(monkeypatch, {"rtl": case("ctrl_log_pass.txt"), "netlist": case("ctrl_log_garbled.txt")})
    assert ctrl_bench.main(["--work", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "netlist" in captured.err


def test_missing_model_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--model", str(tmp_path / "absent.sv"),
         "--params", str(tmp_path / "absent.txt"), "--work", str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "absent.sv not found" in result.stderr
    assert " = " not in result.stdout


STOPPING_MODEL = """
module sram16x16_model #(parameter string PARAMS = "") (
    input  logic VDD_OK, input logic [15:0] WL, input logic PRE_N, input logic WE,
    input  logic [15:0] WD, input logic [15:0] WDB, input logic SAE, input logic FOOT_EN,
    output logic [15:0] SO, output logic PRE_N_FAR
);
  initial $fatal(1, "cannot read %0s", PARAMS);
endmodule
"""


def test_model_that_stops_fails(tmp_path):
    model = tmp_path / "stopping_model.sv"
    model.write_text(STOPPING_MODEL)
    params = tmp_path / "params.txt"
    params.write_text("write_ns 2\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--model", str(model), "--params", str(params), "--work", str(tmp_path)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "simulation exited" in result.stderr
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout
