import math
import os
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
