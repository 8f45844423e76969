import math
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import snm  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "snm.py")
STEPS = 1000


def inverter(low_in, high_in, floor=0.0, top=1.0):
    """Piecewise-linear inverter: top below low_in, falling straight to floor at high_in."""
    def output(x):
        share = (x - low_in) / (high_in - low_in)
        return min(top, max(floor, top - share * (top - floor)))
    return output


def sweep(curve_a, curve_b, vdd=1.0):
    inputs = [round(vdd * step / STEPS, 9) for step in range(STEPS + 1)]
    return inputs, [curve_a(x) for x in inputs], [curve_b(x) for x in inputs]


def write_butterfly(folder, inputs, out_a, out_b, level=None):
    header = " time v(in) v(out_a) v(out_b)" + (" v(sl)" if level is not None else "")
    tail = f" {level:.9e}" if level is not None else ""
    lines = [header]
    lines += [f" {step * 1e-9:.6e} {x:.9e} {a:.9e} {b:.9e}{tail}" for step, (x, a, b) in enumerate(zip(inputs, out_a, out_b))]
    (pathlib.Path(folder) / "butterfly.txt").write_text("\n".join(lines) + "\n")


def write_solve(path, vdd, level, leakage=-2e-9, flipped=()):
    names, values = ["v(vssv)", "vmeter#branch"], [level, leakage]
    for row in range(16):
        for column in range(16):
            high = (row + column) % 2 == 0
            if (row, column) in flipped:
                high = not high
            names += [f"v(xcore.xr{row}c{column}.q)", f"v(xcore.xr{row}c{column}.qb)"]
            values += [vdd, level] if high else [level, vdd]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n")


def run(monkeypatch, capsys, folder, mode, vdd="1.0"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = snm.main([mode])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# known answers
def test_symmetric_butterfly(tmp_path, monkeypatch, capsys):
    # rails 0 and 1 V, gain 5 around 0.5 V: the largest square reaches from (0, 0.6) to (0.4, 1)
    write_butterfly(tmp_path, *sweep(inverter(0.4, 0.6), inverter(0.4, 0.6)))
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert status == 0, err
    assert figures(out)["read_mv"] == pytest.approx(400, abs=0.5)


def test_unequal_lobes_both_orders():
    # trip points 0.4 and 0.6 V: the upper-left lobe is 0.3 V wide when A trips early
    early, late = inverter(0.3, 0.5), inverter(0.5, 0.7)
    upper_left, lower_right = snm.lobes(*sweep(early, late), 1.0)
    assert (upper_left, lower_right) == (pytest.approx(0.3, abs=5e-4), pytest.approx(0.5, abs=5e-4))
    upper_left, lower_right = snm.lobes(*sweep(late, early), 1.0)
    assert (upper_left, lower_right) == (pytest.approx(0.5, abs=5e-4), pytest.approx(0.3, abs=5e-4))
    assert snm.margin(*sweep(early, late), 1.0) == pytest.approx(0.3, abs=5e-4)
    assert snm.margin(*sweep(late, early), 1.0) == pytest.approx(0.3, abs=5e-4)


@pytest.mark.parametrize("weak_half", ["a", "b"])
def test_lost_lobe_is_negative(tmp_path, monkeypatch, capsys, weak_half):
    # the weak half never pulls below 0.6 V, so the state with its output low is gone; on the
    # diagonal the curves pass at (0.6, 0.6) and (0.5, 0.5), 0.1 V apart along each axis
    weak, strong = inverter(0.4, 0.6, floor=0.6), inverter(0.4, 0.6)
    write_butterfly(tmp_path, *sweep(*((weak, strong) if weak_half == "a" else (strong, weak))))
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert status == 0, err
    assert figures(out)["read_mv"] == pytest.approx(-100, abs=0.5)


def hold_butterfly():
    return sweep(inverter(0.5, 0.7, floor=0.2), inverter(0.5, 0.7, floor=0.2))


def sinh_line(levels, zero):
    return [1e-15 * math.sinh(60 * (zero - level)) for level in levels]


def write_sweep(path, levels, currents, vdd=1.0, flipped=(), held=()):
    """A sweep of the forced source line as the bench writes it, every cell's nodes and the holds' current included."""
    names = ["v-sweep", "vssv", "vforce#branch", "held"]
    names += [f"xcore.xr{row}c{column}.{node}" for row in range(16) for column in range(16) for node in ("q", "qb")]
    lines = [" ".join(names)]
    for index, (level, current) in enumerate(zip(levels, currents)):
        values = [level, level, current, 2e-12 if index in held else 0.0]
        for row in range(16):
            for column in range(16):
                high = ((row + column) % 2 == 0) != ((row, column, index) in flipped)
                values += [vdd, level] if high else [level, vdd]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_sweeps(folder, low_zero, high_zero, flipped_low=(), flipped_high=(), held_low=()):
    coarse = [0.05 + 0.05 * step for step in range(11)]
    write_sweep(folder / "sweep_coarse.txt", coarse, sinh_line(coarse, low_zero))
    fine = [round(low_zero - 0.02 + 0.01 * step, 6) for step in range(5)]
    write_sweep(folder / "sweep_low.txt", fine, sinh_line(fine, low_zero), flipped=flipped_low, held=held_low)
    write_sweep(folder / "sweep_high.txt", fine, sinh_line(fine, high_zero), flipped=flipped_high)


def halves_at(butterfly_level="given"):
    """A stand-in for the halves' ngspice run: the hold butterfly, its source line at the level asked for."""
    calls = []

    def fake(folder, level, vdd):
        calls.append(level)
        write_butterfly(folder, *hold_butterfly(), level=level if butterfly_level == "given" else butterfly_level)
    return fake, calls


def test_hold_at_raised_source_line(tmp_path, monkeypatch, capsys):
    # low level at V_SL = 0.2 V: the square runs from (0.2, 0.7) to (0.5, 1)
    write_sweeps(tmp_path, 0.2, 0.2012)
    fake, calls = halves_at()
    monkeypatch.setattr(snm, "run_halves", fake)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 0, err
    values = figures(out)
    assert values["hold_mv"] == pytest.approx(300, abs=0.5)
    assert values["vsl_mv"] == pytest.approx(201.2, abs=0.01)
    assert calls == [pytest.approx(0.2012, abs=1e-6)]


@pytest.mark.parametrize("low, high", [(0.200, 0.204), (0.204, 0.200)])
def test_hold_takes_the_higher_crossing_from_either_sweep(tmp_path, monkeypatch, capsys, low, high):
    write_sweeps(tmp_path, low, high)
    monkeypatch.setattr(snm, "run_halves", halves_at()[0])
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 0, err
    assert figures(out)["vsl_mv"] == pytest.approx(204, abs=0.01)


@pytest.mark.parametrize("level", [0.200, 0.1985])
def test_hold_refuses_a_butterfly_at_the_lower_level(tmp_path, monkeypatch, capsys, level):
    write_sweeps(tmp_path, 0.200, 0.2025)
    monkeypatch.setattr(snm, "run_halves", halves_at(level)[0])
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert (status, out) == (1, "")
    assert "not at the sleep level of 202.5 mV" in err


def test_hold_refuses_a_butterfly_without_its_source_line(tmp_path, monkeypatch, capsys):
    write_sweeps(tmp_path, 0.2, 0.2)
    monkeypatch.setattr(snm, "run_halves", lambda folder, level, vdd: write_butterfly(folder, *hold_butterfly()))
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert (status, out) == (1, "")
    assert "lacks sl" in err


# sweeps that must stop the figure, before the halves run
@pytest.mark.parametrize("fault, message", [
    ("flipped_low", "low gmin sweep at 200.0 mV (crossing at 200.0 mV): 1 cells do not hold"),
    ("flipped_high", "high gmin sweep at 210.0 mV (crossing at 200.0 mV)"),
    ("held_low", "low gmin sweep at 190.0 mV (crossing at 200.0 mV): the cells' holds carry 2e-12 A"),
    ("up_6mv", "cross at 200.0 and 206.0 mV, more than 5 mV apart"),
    ("down_6mv", "cross at 200.0 and 194.0 mV, more than 5 mV apart"),
    ("no_crossing", "does not cross zero between 50.0 and 550.0 mV"),
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("short", "values for"),
])
def test_hold_refuses_bad_sweeps(tmp_path, monkeypatch, capsys, fault, message):
    if fault == "flipped_low":
        write_sweeps(tmp_path, 0.2, 0.2, flipped_low=[(3, 7, 2)])
    elif fault == "flipped_high":
        write_sweeps(tmp_path, 0.2, 0.2, flipped_high=[(12, 0, 3)])
    elif fault == "held_low":
        write_sweeps(tmp_path, 0.2, 0.2, held_low=[1])
    elif fault == "up_6mv":
        write_sweeps(tmp_path, 0.2, 0.206)
    elif fault == "down_6mv":
        write_sweeps(tmp_path, 0.2, 0.194)
    else:
        write_sweeps(tmp_path, 0.2, 0.2)
    high = tmp_path / "sweep_high.txt"
    if fault == "no_crossing":
        coarse = [0.05 + 0.05 * step for step in range(11)]
        write_sweep(tmp_path / "sweep_coarse.txt", coarse, sinh_line(coarse, 0.8))
    elif fault == "missing":
        high.unlink()
    elif fault in ("garbled", "short"):
        lines = high.read_text().splitlines()
        fields = lines[2].split()
        if fault == "garbled":
            fields[5] = fields[5].replace("e", "x", 1)
        else:
            fields = fields[:-1]
        lines[2] = " ".join(fields)
        high.write_text("\n".join(lines) + "\n")
    fake, calls = halves_at()
    monkeypatch.setattr(snm, "run_halves", fake)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 1
    assert out == ""
    assert message in err
    assert calls == []


# the halves' deck
BENCH_DECK = """* run at ss, 1.62 V, -40 C
.param MC_MM_SWITCH=1
.include /kit/models_fet.spice
.include /kit/corners/ss/specialized_cells.spice
.option seed=12
.temp -40.0
.param vdd=1.62
.include cells.spice
Vdd vdd_src 0 {vdd}
"""


def test_halves_deck_takes_the_runs_header(tmp_path):
    (tmp_path / "run.sp").write_text(BENCH_DECK)
    header = snm.bench_header(str(tmp_path))
    assert header[-1] == ".param vdd=1.62" and ".option seed=12" in header
    assert ".include /kit/corners/ss/specialized_cells.spice" in header
    deck = snm.halves_deck(header, 0.7412, 1.62)
    assert deck.splitlines()[0].startswith("sram16x16 hold butterfly")
    assert ".option seed=12" in deck and ".include cells.spice" not in deck and "Vdd vdd_src" not in deck
    assert "Vsl sl_src 0 0.741200" in deck
    assert "dc vin 0 1.620000 0.002" in deck
    assert deck.count("sram_half") == 2


def test_halves_deck_needs_the_runs_header(tmp_path):
    (tmp_path / "run.sp").write_text(BENCH_DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(snm.ButterflyError, match="no line that includes the run's cells"):
        snm.bench_header(str(tmp_path))
    (tmp_path / "run.sp").write_text(BENCH_DECK.replace(".temp -40.0\n", ""))
    with pytest.raises(snm.ButterflyError, match="lacks .temp"):
        snm.bench_header(str(tmp_path))


def test_halves_without_ngspice(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(BENCH_DECK)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(snm.ButterflyError, match="ngspice is not on the path"):
        snm.run_halves(str(tmp_path), 0.7, 1.62)


# broken butterflies
def test_missing_butterfly(tmp_path, monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert (status, out) == (1, "")
    assert "cannot read" in err and "butterfly.txt" in err


def test_empty_butterfly(tmp_path, monkeypatch, capsys):
    (tmp_path / "butterfly.txt").write_text("")
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert (status, out) == (1, "")
    assert "is empty" in err


def test_garbled_line(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, *sweep(inverter(0.4, 0.6), inverter(0.4, 0.6)))
    path = tmp_path / "butterfly.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert (status, out) == (1, "")
    assert "butterfly.txt:301: not a number" in err


def test_short_line(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, *sweep(inverter(0.4, 0.6), inverter(0.4, 0.6)))
    path = tmp_path / "butterfly.txt"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    status, out, err = run(monkeypatch, capsys, tmp_path, "read")
    assert (status, out) == (1, "")
    assert "3 values for 4 names" in err


def test_sweep_short_of_vdd(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, *sweep(inverter(0.4, 0.6), inverter(0.4, 0.6)))
    status, out, err = run(monkeypatch, capsys, tmp_path, "read", vdd="1.8")
    assert (status, out) == (1, "")
    assert "not 0 to VDD" in err


def test_repeated_and_tiny_steps_are_dropped():
    inputs, out_a, out_b = sweep(inverter(0.4, 0.6), inverter(0.4, 0.6))
    inputs = [0.0, 1e-9, 2e-9] + inputs[1:]
    out_a = [1.0, 1.0 + 1e-7, 1.0] + out_a[1:]
    out_b = [1.0, 1.0, 1.0 + 1e-7] + out_b[1:]
    assert snm.margin(inputs, out_a, out_b, 1.0) == pytest.approx(0.4, abs=5e-4)


def test_falling_sweep_is_refused():
    inputs, out_a, out_b = sweep(inverter(0.4, 0.6), inverter(0.4, 0.6))
    inputs[500] = 0.2
    with pytest.raises(snm.ButterflyError, match="falls at point 501"):
        snm.lobes(inputs, out_a, out_b, 1.0)


def test_rising_curve_is_refused():
    inputs, out_a, out_b = sweep(inverter(0.4, 0.6), inverter(0.4, 0.6))
    with pytest.raises(snm.ButterflyError, match="not an inverting"):
        snm.lobes(inputs, [2 * x for x in inputs], out_b, 1.0)


# command line
@pytest.mark.parametrize("arguments, environment, message", [
    (["write"], {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.8"}, "usage"),
    ([], {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.8"}, "usage"),
    (["hold"], {"SIGNOFF_VDD": "1.8"}, "SIGNOFF_DIR"),
    (["read"], {"SIGNOFF_DIR": "."}, "SIGNOFF_VDD"),
    (["read"], {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "high"}, "not a positive voltage"),
])
def test_bad_invocation(arguments, environment, message):
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT, *arguments], env=clean | environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
