#!/usr/bin/env python3
"""Controller bench: benches/ctrl_tb.sv in Icarus on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCH_FILES = [Path("benches/ctrl_tb.sv"), Path("benches/sram16x16_rnm.sv")]
DESIGNS = {"rtl": Path("rtl/sram_ctrl.sv"), "netlist": Path("build/ctrl/sram_ctrl.v")}
FIGURES = ("checks", "unknown_outputs", "failures")
DONE = "ctrl_tb finished"
TIMEOUT_S = 600
SHOWN = 20


class BenchError(Exception):
    pass


def parse_log(text):
    """Counts of one bench run, from its log; a log that is not whole raises BenchError."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"'{name}' printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name}' is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError("no " + ", ".join(missing) + " in the log")
    if DONE not in text:
        raise BenchError("the bench did not finish")
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    return counts


def run_bench(label, design, model, params, work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp not found")
    sources = [ROOT / path for path in BENCH_FILES + [design]] + [model]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{label}: {path} not found")
    if not params.is_file():
        raise BenchError(f"{label}: model parameters {params} not found")

    binary = work / f"ctrl_{label}.vvp"
    log_path = work / f"ctrl_{label}.log"
    command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
        "-s", "ctrl_tb", f'-DMODEL_PARAMS="{params}"', "-o", str(binary),
        *map(str, sources),
        str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
    ]
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if compiled.returncode != 0:
        log_path.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{label}: compile failed\n{compiled.stderr.strip()}")

    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT_S,
                             cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: simulation ran past {TIMEOUT_S} s")
    log_path.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{label}: simulation exited with {run.returncode}\n{tail}")
    try:
        counts = parse_log(run.stdout)
    except BenchError as error:
        raise BenchError(f"{label}: {error} (see {log_path})")
    return counts, run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path,
                        default=Path(os.environ.get("CTRL_MODEL", ROOT / "model/sram16x16.sv")))
    parser.add_argument("--params", type=Path,
                        default=Path(os.environ.get("CTRL_MODEL_PARAMS", ROOT / "build/model/params_tt.txt")))
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/ctrl_bench")))
    args = parser.parse_args(argv)

    model, params, work = (path.resolve() for path in (args.model, args.params, args.work))
    work.mkdir(parents=True, exist_ok=True)
    total = {name: 0 for name in FIGURES}
    try:
        for label, design in DESIGNS.items():
            counts, log = run_bench(label, design, model, params, work)
            reports = [line for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
            for line in reports[:SHOWN]:
                print(f"{label}: {line}")
            print(f"{label}: {counts['failures']} failures, {counts['unknown_outputs']} unknown outputs "
                  f"in {counts['checks']} checks")
            for name in FIGURES:
                total[name] += counts[name]
    except BenchError as error:
        print(f"ctrl bench: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {total['unknown_outputs']}")
    print(f"failures = {total['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
