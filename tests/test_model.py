import math
import os
import re
import shutil
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = model_fit.ROOT

# straight log currents: the array falls 20 per volt from ln 1 nA, the clamp rises 10 per
# volt from ln 1 pA, so they meet at ln(1000) / 30 V. The array's source current is a signed
# fit, scale * sinh(c0 + c1 V), which is 1 nA * exp(-20 V) to within 1e-9 here.
ARRAY = (math.log(1e-9), -20.0)
CLAMP = (math.log(1e-12), 10.0)
CROSSING_V = math.log(1000.0) / 30.0
SCALE = 1e-15


def straight_params():
    params = {name: 0.0 for name in model_fit.NAMES}
    params.update(vdd=1.8, temp=27, sweep_min_v=0.1, sweep_max_v=0.7,
                  footer_on_g1=0.08, footer_on_g2=-0.06, vssv_cap_ff=1000, split_rate_v_per_ns=0.1,
                  sense_threshold_v=0.1, sae_to_so_ns=0.2, pre_far_ns=0.05, write_ns=2,
                  access_limit_v=0.05, hold_limit_v=0.9, awake_current_a=2e-9, awake_slope_per_v=-20.0)
    params["array_source_scale_a"] = SCALE
    params["array_source_c0"], params["array_source_c1"] = ARRAY[0] + math.log(2 / SCALE), ARRAY[1]
    params["clamp_c0"], params["clamp_c1"] = CLAMP
    # the supply current is twice the source current
    params["array_supply_c0"], params["array_supply_c1"] = ARRAY[0] + math.log(2), ARRAY[1]
    return params


def test_vsl_of_straight_log_currents():
    params = straight_params()
    vsl, sleep, footer_on = model_fit.sleep_point(params)
    assert vsl == pytest.approx(CROSSING_V, abs=1e-9)
    assert sleep == pytest.approx(2e-9 * math.exp(-20.0 * CROSSING_V), rel=1e-6)
    assert footer_on == pytest.approx(2e-9 * math.exp(-20.0 * 2e-9 / 0.08), rel=1e-9)


def test_vsl_needs_a_crossing():
    params = straight_params()
    params["clamp_c0"] = math.log(1e-6)
    with pytest.raises(FitError, match="do not cross"):
        model_fit.sleep_point(params)


def test_fit_recovers_known_log_polynomial():
    known = [-27.0, -8.0, 3.0, -1.5, 0.5]
    voltages = numpy.linspace(0, 0.7, 36)
    currents = numpy.exp(numpy.polyval(known[::-1], voltages))
    found = model_fit.fit_log_current(voltages, currents)
    assert found == pytest.approx(known, abs=1e-6)


def test_signed_fit_follows_a_current_through_zero():
    voltages = numpy.linspace(0.05, 0.35, 16)
    currents = 5e-12 * numpy.exp(-5 * voltages) - 2e-12
    scale = 1e-12
    found = model_fit.fit_signed_current(voltages, currents, scale)
    fitted = [model_fit.signed_current(scale, found, v) for v in voltages]
    assert fitted == pytest.approx(list(currents), rel=0.02, abs=0.02 * scale)
    crossing = math.log(2.5) / 5
    assert model_fit.solve_vsl(lambda v: model_fit.signed_current(scale, found, v), lambda v: 0.0,
                               0.05, 0.35) == pytest.approx(crossing, abs=1e-3)
    with pytest.raises(FitError, match="misses"):
        model_fit.fit_signed_current(voltages, numpy.where(voltages < 0.2, 1e-10, -1e-10), scale)


def test_fit_refuses_a_bad_shape_and_non_positive_currents():
    voltages = numpy.linspace(0, 0.7, 36)
    steps = numpy.where(voltages < 0.35, 1e-12, 1e-10)
    with pytest.raises(FitError, match="misses a point"):
        model_fit.fit_log_current(voltages, steps)
    currents = numpy.exp(-20 * voltages) * 1e-12
    currents[5] = 0.0
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit_log_current(voltages, currents)


def test_footer_on_fit():
    voltages = numpy.linspace(0, 0.5, 26)
    currents = 0.08 * voltages - 0.06 * voltages ** 2
    g1, g2 = model_fit.fit_footer_on(voltages, currents)
    assert g1 == pytest.approx(0.08, rel=1e-9)
    assert g2 == pytest.approx(-0.06, rel=1e-9)


def test_error_figure():
    assert model_fit.error_pct(2e-12, 1e-12) == pytest.approx(100.0)
    assert model_fit.error_pct(1e-12, 2e-12) == pytest.approx(50.0)
    assert model_fit.error_pct(1.1e-12, 1e-12) == pytest.approx(10.0)
    with pytest.raises(FitError):
        model_fit.error_pct(1e-12, 0.0)
    with pytest.raises(FitError):
        model_fit.error_pct(-1e-12, 1e-12)


def test_gmin_sweeps_must_agree_in_either_order():
    model_fit.agree([1.0, 2.0], [1.04, 2.0], "current")
    with pytest.raises(FitError, match="point 1"):
        model_fit.agree([1.0, 2.0], [1.0, 2.2], "current")
    with pytest.raises(FitError, match="point 1"):
        model_fit.agree([1.0, 2.2], [1.0, 2.0], "current")


# parameter file

def write_file(path, params, drop=None, replace=None):
    model_fit.write_params(str(path), params, "tt")
    lines = path.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        name, text = replace
        lines = [text if line.startswith(name + " ") else line for line in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parameter_file_round_trip(tmp_path):
    params = straight_params()
    path = write_file(tmp_path / "params.txt", params)
    assert path.read_text().startswith("# Generated by scripts/model_fit.py")
    assert model_fit.read_params(str(path)) == pytest.approx(params, rel=1e-8)


@pytest.mark.parametrize("drop, replace, message", [
    ("clamp_c3", None, "no value for clamp_c3"),
    (None, ("vdd", "vdd 1.8V"), "not a number"),
    (None, ("vdd", "vdd"), "a name and one value"),
    (None, ("vdd", "vdd nan"), "not finite"),
    (None, ("vdd", "voltage 1.8"), "unknown parameter"),
])
def test_parameter_file_faults(tmp_path, drop, replace, message):
    path = write_file(tmp_path / "params.txt", straight_params(), drop=drop, replace=replace)
    with pytest.raises(FitError, match=message):
        model_fit.read_params(str(path))


def test_parameter_file_missing(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        model_fit.read_params(str(tmp_path / "absent.txt"))
    assert model_fit.main([str(tmp_path / "absent.txt")]) == 1


# the model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def run_icarus(tmp_path, params_path):
    return model_bench.run_model(str(tmp_path), str(params_path))


@needs_icarus
def test_model_vsl_of_straight_log_currents(tmp_path):
    params = straight_params()
    figures = run_icarus(tmp_path, write_file(tmp_path / "params.txt", params))
    assert figures["model_vsl_mv"] == pytest.approx(CROSSING_V * 1e3, abs=1e-6)
    assert figures["model_sleep_na"] == pytest.approx(2 * math.exp(-20.0 * CROSSING_V), rel=1e-5)
    assert figures["model_errors"] == 0
    model_bench.check_model(figures, params)


@needs_icarus
def test_model_loses_data_below_hold_limit(tmp_path):
    params = straight_params()
    params["hold_limit_v"] = 1.8
    figures = run_icarus(tmp_path, write_file(tmp_path / "params.txt", params))
    assert figures["model_awake_errors"] == 0
    assert figures["model_errors"] == 256
    with pytest.raises(FitError, match="bits wrong"):
        model_bench.check_model(figures, params)


@needs_icarus
@pytest.mark.parametrize("drop, replace", [
    ("sae_to_so_ns", None),
    (None, ("clamp_c1", "clamp_c1 ten")),
    (None, ("clamp_c1", "clamp_c1 1.0 2.0")),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, drop, replace):
    path = write_file(tmp_path / "params.txt", straight_params(), drop=drop, replace=replace)
    with pytest.raises(FitError, match="stopped"):
        run_icarus(tmp_path, path)


@needs_icarus
def test_model_stops_without_its_parameter_file(tmp_path):
    with pytest.raises(FitError, match="cannot open"):
        run_icarus(tmp_path, tmp_path / "absent.txt")


def test_model_output_must_be_complete():
    text = "model_vsl_mv = 400\nmodel_sleep_na = 0.1\n"
    with pytest.raises(FitError, match="printed no"):
        model_bench.parse_model(text)
    with pytest.raises(FitError, match="printed model_vsl_mv"):
        model_bench.parse_model("model_vsl_mv = x4\n")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_wire_capacitance(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\nCw1 BL0 VSSV 2e-15\nCw2 VSSV VSS 3e-15\nCw3 BL0 BLB0 5e-15\n"
                       "X1 VSSV A B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert model_fit.wire_cap(str(netlist)) == pytest.approx(5e-15)
    netlist.write_text("Cw1 BL0 VSSV 2fF\n")
    with pytest.raises(FitError):
        model_fit.wire_cap(str(netlist))


def test_sweep_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vsrc)\n 0 1e-12\n 0.02 2e-12\n")
    waves = model_fit.read_sweep(str(path), ["i(vsrc)"])
    assert waves["time"] == [0.0, 0.02]
    assert waves["i(vsrc)"] == [1e-12, 2e-12]
    with pytest.raises(FitError, match="lacks"):
        model_fit.read_sweep(str(path), ["i(vgnd)"])
    path.write_text(" v-sweep i(vsrc)\n 0 1e-12\n 0.02 x\n")
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_sweep(str(path), ["i(vsrc)"])


@needs_icarus
def test_model_access_rules(tmp_path):
    params_path = write_file(tmp_path / "params.txt", straight_params())
    binary = tmp_path / "access.vvp"
    sources = [os.path.join(ROOT, "model/sram16x16.sv"), os.path.join(ROOT, "tests/model_access_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f'-DMODEL_PARAMS="{params_path}"',
                    "-s", "model_access_tb"] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    cases = dict(line.split()[1:3] for line in result.stdout.splitlines() if line.startswith("case "))
    assert len(cases) == 9
    assert [name for name, verdict in cases.items() if verdict != "right"] == []


def test_core_nodesets_follow_the_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt sram_core BL0 VSSV\nX0 xr0c0_q xr0c0_qb VDD VDD sky130_fd_pr__pfet_01v8_hvt\n.ends\n")
    lines = model_fit.core_nodesets(str(netlist))
    assert lines[1].startswith(".nodeset v(xcore.xr0c0_q)={vdd} v(xcore.xr0c0_qb)=0")
    netlist.write_text(".subckt sram_core BL0 VSSV\nXr0c0 BL0 BLB0 WL0 VDD VSSV VSS sram_cell\n.ends\n")
    assert model_fit.core_nodesets(str(netlist))[1].startswith(".nodeset v(xcore.xr0c0.q)")
    held = model_fit.core_nodesets(str(netlist), "benches/checkerboard_held.inc")
    assert held[1].startswith(".ic v(xcore.xr0c0.q)")
    assert sum(line.startswith(".ic ") for line in held) == 256
    netlist.write_text(".subckt sram_core BL0 VSSV\nX0 net_29_125 net_29_275 VDD VDD sky130_fd_pr__pfet_01v8_hvt\n.ends\n")
    with pytest.raises(FitError, match="names no cell node"):
        model_fit.core_nodesets(str(netlist))


# hold limit from the one-cell sweeps

def cell_sweep(levels, one_split, zero_split):
    """A one-cell sweep whose cells sit the given splits apart about the source line."""
    waves = {"time": list(levels)}
    waves["v(xone.q)"] = [level + split for level, split in zip(levels, one_split)]
    waves["v(xone.qb)"] = list(levels)
    waves["v(xzero.qb)"] = [level + split for level, split in zip(levels, zero_split)]
    waves["v(xzero.q)"] = list(levels)
    return waves


def test_cells_hold_while_split_by_most_of_their_supply():
    levels = [0.0, 0.5, 1.0, 1.5]
    full = [1.8 - level for level in levels]
    assert model_fit.holds(cell_sweep(levels, full, full), 1.8) == [True] * 4
    # the cell storing zero flips at 1.0 V, the one storing one falls short of 80 % at 1.5 V
    zero = full[:2] + [-0.8, -0.3]
    one = full[:3] + [0.7 * full[3]]
    assert model_fit.holds(cell_sweep(levels, one, full), 1.8) == [True, True, True, False]
    assert model_fit.holds(cell_sweep(levels, full, zero), 1.8) == [True, True, False, False]


def test_first_failure_needs_both_solves():
    levels = [0.0, 0.5, 1.0, 1.5]
    low = [True, False, False, False]
    high = [True, True, False, False]
    assert model_fit.first_failure(levels, low, high) == pytest.approx(1.0)
    assert model_fit.first_failure(levels, high, low) == pytest.approx(1.0)
    assert model_fit.first_failure(levels, [True, True, True, False], [True, False, True, False]) == pytest.approx(1.5)


def test_first_failure_refuses_a_sweep_that_always_holds():
    with pytest.raises(FitError, match="no hold limit"):
        model_fit.first_failure([0.0, 0.5], [True, True], [True, True])
    with pytest.raises(FitError, match="length"):
        model_fit.first_failure([0.0, 0.5], [True], [True, True])


def test_cell_points_stop_short_of_vdd():
    points = model_fit.cell_points(1.62)
    assert points[0] == 0 and points[1] == pytest.approx(model_fit.SWEEP_STEP)
    assert points[-1] == pytest.approx(1.60)
    assert len(points) == 81


# one-cell decks and their logs

def test_cell_deck_moves_every_source_with_its_reference():
    ground = model_fit.cell_deck("header.spice", (1e-22, 1e-21), 1.8)
    supply = model_fit.cell_deck("header.spice", (1e-22, 1e-21), 1.8, "supply")
    source = model_fit.cell_deck("header.spice", (1e-22, 1e-21), 1.8, "source")
    assert "Vdd vdd 0 1.8\n" in ground and "Vgnd_one vss_one 0 0\n" in ground
    assert "Vdd vdd 0 0\n" in supply and "Vgnd_zero vss_zero 0 -1.8\n" in supply
    assert ".nodeset v(xone.q)=0 v(xone.qb)=-1.8" in supply
    # the source line at 0.5 V: VDD 1.3 V above it and VSS 0.5 V below
    step = source[source.index("cell_point low 25"):source.index("cell_point low 26")]
    assert "alter vdd dc=1.3\n" in step and "alter vgnd_one dc=-0.5\n" in step and "alter vsl dc=0\n" in step
    step = supply[supply.index("cell_point high 25"):supply.index("cell_point high 26")]
    assert "alter vsl dc=-1.3\n" in step and "alter vbl dc=0\n" in step
    assert "cell_supply_high.txt" in step
    assert "ac lin" in ground and "ac lin" not in supply


def point_log(sections):
    return "".join(f"{model_fit.POINT_MARK} {label} {index}\n{text}" for label, index, text in sections)


def test_point_trouble_finds_the_operating_point_that_fell_back():
    sections = [("low", 0, ""), ("low", 1, "Note: Transient op started\n"),
                ("high", 0, "Warning: singular matrix\n"), ("high", 1, "")]
    log = "Circuit: cell\nNote: Transient op started\n" + point_log(sections)
    assert model_fit.point_trouble(log, ("low", "high"), 2) == {("low", 1), ("high", 0)}


@pytest.mark.parametrize("sections", [
    [("low", 0, ""), ("high", 0, ""), ("high", 1, "")],
    [("low", 1, ""), ("low", 0, ""), ("high", 0, ""), ("high", 1, "")],
    [],
])
def test_point_trouble_refuses_missing_or_shuffled_marks(sections):
    with pytest.raises(FitError, match="out of order or missing"):
        model_fit.point_trouble(point_log(sections), ("low", "high"), 2)


def test_cell_currents_come_from_the_run_that_grounds_their_node():
    names = [f"i({meter}_{cell})" for cell in ("one", "zero") for meter in model_fit.CELL_METERS]
    sweeps = {}
    for number, reference in enumerate(model_fit.REFERENCES, start=1):
        for label in ("low", "high"):
            # each reference carries its own current, 1, 2 or 3 aA on every meter
            sweeps[reference, label] = {name: [number * 1e-18] * 3 for name in names}
    currents = model_fit.cell_currents(sweeps, [1, 2])
    share = model_fit.CELLS / 2
    assert currents["supply_low"] == pytest.approx([share * 2 * 4 * 2e-18] * 2)
    assert currents["source_high"] == pytest.approx([share * 2 * 3e-18] * 2)
    assert currents["ground_low"] == pytest.approx([share * 2 * (3e-18 + 1e-18)] * 2)
    assert currents["awake_high"] == pytest.approx([share * 2 * 4 * 1e-18] * 2)


# signed fit's scale

def test_signed_fit_takes_a_small_scale_for_a_current_over_decades():
    voltages = numpy.linspace(0.59, 0.79, 11)
    currents = 1e-13 * numpy.exp(-(voltages - 0.59) / 0.025)
    with pytest.raises(FitError, match="misses"):
        model_fit.fit_signed_current(voltages, currents, 0.5 * 8e-15)
    scale, found = model_fit.fit_signed_scaled(voltages, currents, 8e-15)
    assert scale == pytest.approx(8e-15 * min(model_fit.SIGNED_SCALE_SHARES))
    fitted = [model_fit.signed_current(scale, found, v) for v in voltages]
    assert fitted == pytest.approx(list(currents), rel=0.005)


def test_signed_fit_keeps_a_large_scale_for_a_current_through_zero():
    voltages = numpy.linspace(0.05, 0.35, 16)
    currents = 5e-12 * numpy.exp(-5 * voltages) - 2e-12
    scale, found = model_fit.fit_signed_scaled(voltages, currents, 2e-12)
    assert scale == pytest.approx(1e-12)
    crossing = math.log(2.5) / 5
    assert model_fit.solve_vsl(lambda v: model_fit.signed_current(scale, found, v), lambda v: 0.0,
                               0.05, 0.35) == pytest.approx(crossing, abs=1e-3)
    with pytest.raises(FitError, match="best scale"):
        model_fit.fit_signed_scaled(voltages, numpy.where(voltages < 0.2, 1e-10, -1e-10), 2e-12)


# retention in the model

def test_parameter_file_without_hold_limit(tmp_path):
    path = write_file(tmp_path / "params.txt", straight_params(), drop="hold_limit_v")
    with pytest.raises(FitError, match="no value for hold_limit_v"):
        model_fit.read_params(str(path))


@needs_icarus
def test_model_stops_without_its_hold_limit(tmp_path):
    path = write_file(tmp_path / "params.txt", straight_params(), drop="hold_limit_v")
    with pytest.raises(FitError, match="no value for hold_limit_v"):
        run_icarus(tmp_path, path)


@needs_icarus
@pytest.mark.parametrize("past, unknown", [(0.01, 256), (-0.01, 0)])
def test_model_reads_unknown_past_its_hold_limit(tmp_path, past, unknown):
    # V_SL lies at CROSSING_V, so the cells keep 1.8 V - V_SL across them asleep
    params = straight_params()
    params["hold_limit_v"] = 1.8 - CROSSING_V + past
    figures = run_icarus(tmp_path, write_file(tmp_path / "params.txt", params))
    assert figures["model_vsl_mv"] == pytest.approx(CROSSING_V * 1e3, abs=1e-6)
    assert figures["model_awake_errors"] == 0
    assert figures["model_unknown_bits"] == unknown
    assert figures["model_errors"] == unknown


def test_core_holds_follow_the_netlist(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt sram_core BL0 VSSV\nX0 xr0c0_q xr0c0_qb VDD VDD sky130_fd_pr__pfet_01v8_hvt\n.ends\n")
    lines = model_fit.core_nodesets(str(netlist), "benches/checkerboard_hold.inc")
    hold = next(line for line in lines if line.startswith("Bhold_r0c0 "))
    assert hold.startswith("Bhold_r0c0 VDD xcore.xr0c0_q I = ")
    assert hold.endswith("- v(xcore.xr0c0_q))")
    assert "xcore.xr0c1_qb" in next(line for line in lines if line.startswith("Bhold_r0c1 "))
    assert not any(re.search(r"xcore\.xr\d+c\d+\.q", line) for line in lines)


# reference at the load line's level

def test_reference_deck_reuses_the_snm_bench(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt sram_core BL0 VSSV\nX0 xr0c0_q xr0c0_qb VDD VDD sky130_fd_pr__pfet_01v8_hvt\n.ends\n")
    sweeps = model_bench.reference_deck("header.spice", str(netlist))
    assert sweeps.splitlines()[1:3] == [".include header.spice", f".include {netlist}"]
    assert f".include {os.path.join(ROOT, 'benches/precharge.inc')}" in sweeps
    assert "Bhold_r15c15 VDD xcore.xr15c15_q I" in sweeps and ".include benches/" not in sweeps
    assert "wrdata sweep_low.txt all" in sweeps
    levels = model_bench.reference_deck("header.spice", str(netlist), (0.6875, 0.6912))
    assert "sweep_low" not in levels and levels.count(".control") == 1
    assert "option gmin=1e-20\nalter vforce dc=0.6875\nop\nwrdata level_low.txt all" in levels
    assert "option gmin=1e-19\nalter vforce dc=0.6912\nop\nwrdata level_high.txt all" in levels


def test_reference_gmins_are_the_snm_bench_ones():
    with open(os.path.join(ROOT, model_bench.SNM_DECK)) as handle:
        deck = handle.read()
    fine = deck[deck.index("fine sweeps at the two values of gmin"):]
    assert [float(value) for value in re.findall(r"option gmin=(\S+)", fine)] == list(
        model_bench.REFERENCE_GMINS)


def test_linear_crossing_of_a_load_line():
    import load_line
    # 1666 fA falling to -771 fA over 10 mV crosses 6.84 mV in; asinh over 1 fA says 5.1 mV
    level, index = load_line.crossing([0.50, 0.51], [1666e-15, -771e-15], scale=model_bench.LINEAR_SCALE)
    assert index == 0
    assert level == pytest.approx(0.50 + 0.01 * 1666 / (1666 + 771), abs=1e-9)
    level, _ = load_line.crossing([0.50, 0.51], [-771e-15, 1666e-15], scale=model_bench.LINEAR_SCALE)
    assert level == pytest.approx(0.50 + 0.01 * 771 / (1666 + 771), abs=1e-9)


def test_bench_lines_refuses_a_missing_deck_and_one_without_control(tmp_path, monkeypatch):
    monkeypatch.setattr(model_fit, "ROOT", str(tmp_path))
    with pytest.raises(model_fit.FitError, match="cannot read"):
        model_fit.bench_lines("benches/none.sp")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "plain.sp").write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(model_fit.FitError, match="no control section"):
        model_fit.bench_lines("benches/plain.sp")
    (tmp_path / "benches" / "good.sp").write_text("title\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert model_fit.bench_lines("benches/good.sp")[3] == "op"
