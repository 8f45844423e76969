#!/usr/bin/env python3
"""Model bench: block runs and fit, the real-number model asleep in Icarus, and the core at DC."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402
import load_line  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = model_fit.ROOT
METER = "vmeter#branch"
MODEL_SOURCES = ("model/sram16x16.sv", "model/sram16x16_sleep_tb.sv")

# the model's own V_SL and current against the fit's equations in Python
AGREEMENT_SHARE = 1e-3
SETTLED_V = 1e-3


SNM_DECK = "benches/snm.sp"
# the fine sweeps' step and the two values of gmin in the snm bench
FINE_STEP = 0.01
REFERENCE_GMINS = (1e-20, 1e-19)
# a scale for load_line's asinh far above any current here, which makes it linear
LINEAR_SCALE = 1.0


def reference_deck(header, netlist, levels=None):
    """The snm bench's circuit, holds and sweeps, with the kit and the extracted core from signoff.

    With levels given, the control section is ours: the source line is held at each gmin's
    level above VSS, which sits at ground, and the core's VSS pin is read.
    """
    source = model_fit.bench_lines(SNM_DECK)
    body = source[1:] if levels is None else source[1:source.index(".control")]
    lines = ["sram16x16 model reference: the core asleep, its source line swept for the DC sleep level",
             f".include {header}", f".include {netlist}"]
    for line in body:
        include = re.match(r"^\.include\s+(benches/\S+)$", line.strip())
        if include and include.group(1) == "benches/checkerboard_hold.inc":
            lines += model_fit.core_nodesets(netlist, "benches/checkerboard_hold.inc")
        elif include:
            lines.append(f".include {os.path.join(ROOT, include.group(1))}")
        else:
            lines.append(line)
    if levels is not None:
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"option abstol={model_fit.ABSTOL:g}",
                  "* the source line from above, VSS at ground: the rail stays at 0 V"]
        for label, gmin, level in zip(("low", "high"), REFERENCE_GMINS, levels):
            lines += [f"option gmin={gmin:g}", f"alter vforce dc={level:.9g}", "op",
                      f"wrdata level_{label}.txt all"]
        lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(directory, header, netlist, vdd):
    """Sleep current and V_SL of the transistors: the level as the snm bench finds it, where
    the source line's current crosses zero, and the current at that level from VSS at ground."""
    # The sweeps' first points may need a transient operating point (fs_hot). As in the snm
    # bench, every point up to the crossing is judged instead: cells, holds and a current
    # that moves one way.
    model_fit.run_deck(directory, "reference", reference_deck(header, netlist), judge=False)
    paths = [os.path.join(directory, name) for name in ("sweep_low.txt", "sweep_high.txt")]
    try:
        load_line.sleep_levels(*paths, vdd, max_step=FINE_STEP, held=True)
        # Taken again on the current itself between the same two points. Where the current
        # near the level is tens of femtoamps or more, the asinh form put the level 3.2 mV
        # high at tt and 2.7 mV at sf_cold, against 0.03 mV for a cubic through the sweep.
        levels = [load_line.crossing(sweep[load_line.SWEEP], sweep[load_line.FORCE], scale=LINEAR_SCALE)[0]
                  for sweep in map(load_line.read_sweep, paths)]
    except load_line.LoadLineError as error:
        raise FitError(f"reference: {error}")
    if abs(levels[1] - levels[0]) > load_line.AGREEMENT:
        raise FitError(f"reference: the two gmin sweeps cross at {levels[0] * 1e3:.1f} and {levels[1] * 1e3:.1f} mV")

    # Only a meter at ground reads femtoamps here: with the rail 0.69 V below VSSV at
    # ss_cold the VSS meter swung by 2 pA between sweep points, some 300 times the current.
    model_fit.run_deck(directory, "reference_level", reference_deck(header, netlist, levels))
    currents = []
    for label, level in zip(("low", "high"), levels):
        try:
            values = dc_check.read_solve(os.path.join(directory, f"level_{label}.txt"))
            dc_check.check_cells(values, vdd, source_line="vssv")
        except dc_check.DcError as error:
            raise FitError(f"reference at {level * 1e3:.1f} mV, {label} gmin: {error}")
        if abs(values.get(load_line.HELD, math.inf)) > load_line.HOLD_LIMIT:
            raise FitError(f"reference at {level * 1e3:.1f} mV, {label} gmin: the cells' holds carry "
                           f"{values.get(load_line.HELD, math.inf):.3g} A")
        currents.append(values[METER])
    if not currents[0] > 0 or abs(currents[1] - currents[0]) > dc_check.CURRENT_SHARE * currents[0]:
        raise FitError(f"reference: the sleep current is {currents[0]:.4e} A at the low gmin and "
                       f"{currents[1]:.4e} A at the high one")
    return currents[0], levels[0]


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
              "model_awake_errors", "model_errors", "model_unknown_bits")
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
        transistors, transistor_vsl = reference(directory, header, netlist, vdd)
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
    for name, gmin in gmins.items():
        print(f"model_bench: {name} DC runs at gmin {gmin:g} and {10 * gmin:g}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_bench: {usage.ru_utime + usage.ru_stime:.0f} s CPU in simulations", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
