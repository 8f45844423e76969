#!/usr/bin/env python3
"""Model bench: block runs and fit, the real-number model asleep in Icarus, and the core at DC."""

import argparse
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = model_fit.ROOT
METER = "vmeter#branch"
MODEL_SOURCES = ("model/sram16x16.sv", "model/sram16x16_sleep_tb.sv")

# the model's own V_SL and current against the fit's equations in Python
AGREEMENT_SHARE = 1e-3
SETTLED_V = 1e-3


def reference_deck(header, netlist, gmin_pair):
    lines = [
        "sram16x16 model reference: the core asleep at DC, bit lines precharged",
        f".include {header}",
        f".include {netlist}",
    ] + model_fit.core_nodesets(netlist) + [
        "",
        "* supply; the core's ground pin through the leakage meter",
        "Vdd vdd 0 {vdd}",
        "Vmeter vss_core 0 0",
        "Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15",
        "+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15",
        "+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15",
        "+ foot_en vssv vdd vss_core sram_core",
        "",
        "* sleep: footer off, word lines low, precharge holding the bit lines",
        "Vfoot foot_drive 0 0",
        "Rfoot foot_drive foot_en 1k",
        "Vwl wl_src 0 0",
        f".include {os.path.join(ROOT, 'benches/sleep_rows.inc')}",
        "Vpre pre_drive 0 0",
        "Rpre pre_drive pre_n 1k",
        f".include {os.path.join(ROOT, 'benches/precharge.inc')}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option abstol={model_fit.ABSTOL:g}",
    ]
    for label, gmin in zip(("low", "high"), gmin_pair):
        lines += [f"option gmin={gmin:g}", "op", f"wrdata sleep_{label}.txt all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(directory, header, netlist, vdd):
    """Sleep current and V_SL of the transistors, both gmin solves checked cell by cell."""
    _, gmin = model_fit.run_lowest(directory, "reference", lambda pair: reference_deck(header, netlist, pair))
    try:
        low = dc_check.read_solve(os.path.join(directory, "sleep_low.txt"))
        high = dc_check.read_solve(os.path.join(directory, "sleep_high.txt"))
        vsl = dc_check.check_pair(low, high, vdd, currents=[METER])
    except dc_check.DcError as error:
        raise FitError(f"reference: {error}")
    return low[METER], vsl, gmin


def run_model(directory, params_path):
    """Compile and run the sleep scenario; returns the figures it printed."""
    binary = os.path.join(directory, "model.vvp")
    sources = [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    compile_command = ["iverilog", "-g2012", "-o", binary, f'-DMODEL_PARAMS="{params_path}"',
                       "-s", "sram16x16_sleep_tb"] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=directory)
    with open(os.path.join(directory, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError(f"the model stopped: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_model(result.stdout)


def parse_model(text):
    figures = {}
    for name, field in re.findall(r"^(model_\w+) = (\S+)$", text, re.MULTILINE):
        try:
            figures[name] = float(field)
        except ValueError:
            raise FitError(f"the model printed {name} = {field!r}")
    needed = ("model_vsl_mv", "model_vssv_mv", "model_sleep_na", "model_footer_on_na", "model_wake_ns",
              "model_awake_errors", "model_errors")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FitError(f"the model printed no {', '.join(missing)}")
    return figures


def check_model(figures, params):
    """The model must read back its data and agree with the fit's equations."""
    if figures["model_awake_errors"] != 0 or figures["model_errors"] != 0:
        raise FitError(f"the model read {figures['model_awake_errors']:g} bits wrong awake and "
                       f"{figures['model_errors']:g} in all")
    if abs(figures["model_vssv_mv"] - figures["model_vsl_mv"]) > SETTLED_V * 1e3:
        raise FitError(f"VSSV settled at {figures['model_vssv_mv']:g} mV, not at V_SL "
                       f"({figures['model_vsl_mv']:g} mV)")
    vsl, sleep, _ = model_fit.sleep_point(params)
    for name, expected in (("model_vsl_mv", vsl * 1e3), ("model_sleep_na", sleep * 1e9)):
        if abs(figures[name] - expected) > AGREEMENT_SHARE * abs(expected):
            raise FitError(f"{name} is {figures[name]:g} in the model against {expected:g} from the fit")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model_bench: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    directory = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        params, gmins = model_fit.fit(directory, header, netlist, pdk_root, vdd, temp)
        params_path = os.path.join(directory, "params.txt")
        model_fit.write_params(params_path, params, corner)

        figures = run_model(directory, params_path)
        check_model(figures, params)
        transistors, transistor_vsl, reference_gmin = reference(directory, header, netlist, vdd)
        model_current = figures["model_sleep_na"] * 1e-9
        error = model_fit.error_pct(model_current, transistors)
    except (FitError, ValueError) as error_text:
        print(f"model_bench: {error_text}", file=sys.stderr)
        return 1

    print(f"leak_error_pct = {error:.4g}")
    print(f"model_sleep_fa = {model_current * 1e15:.6g}")
    print(f"transistor_sleep_fa = {transistors * 1e15:.6g}")
    print(f"model_vsl_mv = {figures['model_vsl_mv']:.6g}")
    print(f"transistor_vsl_mv = {transistor_vsl * 1e3:.6g}")
    print(f"model_footer_on_fa = {figures['model_footer_on_na'] * 1e6:.6g}")
    print(f"model_wake_ns = {figures['model_wake_ns']:.4g}")
    print(f"split_rate_v_per_ns = {params['split_rate_v_per_ns']:.4g}")
    print(f"sae_to_so_ns = {params['sae_to_so_ns']:.4g}")
    for name, gmin in list(gmins.items()) + [("reference", reference_gmin)]:
        print(f"model_bench: {name} DC runs at gmin {gmin:g} and {10 * gmin:g}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_bench: {usage.ru_utime + usage.ru_stime:.0f} s CPU in simulations", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
