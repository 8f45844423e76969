import os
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
    (folder / "butterfly.txt").write_text("\n".join(lines) + "\n")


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


def test_hold_at_raised_source_line(tmp_path, monkeypatch, capsys):
    # low level at V_SL = 0.2 V: the square runs from (0.2, 0.7) to (0.5, 1)
    write_butterfly(tmp_path, *hold_butterfly(), level=0.2012)
    write_solve(tmp_path / "dc_low.txt", 1.0, 0.2)
    write_solve(tmp_path / "dc_high.txt", 1.0, 0.2012, leakage=-2.05e-9)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 0, err
    values = figures(out)
    assert values["hold_mv"] == pytest.approx(300, abs=0.5)
    assert values["vsl_mv"] == pytest.approx(201.2, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.200, 0.204), (0.204, 0.200)])
def test_hold_takes_the_higher_level_from_either_solve(tmp_path, monkeypatch, capsys, low, high):
    write_butterfly(tmp_path, *hold_butterfly(), level=0.204)
    write_solve(tmp_path / "dc_low.txt", 1.0, low)
    write_solve(tmp_path / "dc_high.txt", 1.0, high)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 0, err
    assert figures(out)["vsl_mv"] == pytest.approx(204, abs=0.01)


def test_hold_ignores_the_ground_current(tmp_path, monkeypatch, capsys):
    # tens of fA at -40 C move by far more than 5 % between the solves
    write_butterfly(tmp_path, *hold_butterfly(), level=0.2)
    write_solve(tmp_path / "dc_low.txt", 1.0, 0.2, leakage=-2e-14)
    write_solve(tmp_path / "dc_high.txt", 1.0, 0.2, leakage=-3e-14)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 0, err
    assert figures(out)["hold_mv"] == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("level", [0.200, 0.1985])
def test_hold_refuses_a_butterfly_at_the_lower_level(tmp_path, monkeypatch, capsys, level):
    write_butterfly(tmp_path, *hold_butterfly(), level=level)
    write_solve(tmp_path / "dc_low.txt", 1.0, 0.200)
    write_solve(tmp_path / "dc_high.txt", 1.0, 0.2025)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert (status, out) == (1, "")
    assert "not at the sleep level of 202.5 mV" in err


def test_hold_refuses_a_butterfly_without_its_source_line(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, *hold_butterfly())
    write_solve(tmp_path / "dc_low.txt", 1.0, 0.2)
    write_solve(tmp_path / "dc_high.txt", 1.0, 0.2)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert (status, out) == (1, "")
    assert "lacks sl" in err


# DC solves that must stop the figure
@pytest.mark.parametrize("fault, message", [
    ("flipped_low", "low gmin solve: 1 cells do not hold"),
    ("flipped_high", "high gmin solve: 1 cells do not hold"),
    ("up_6mv", "moves by 6.0 mV"),
    ("down_6mv", "moves by 6.0 mV"),
    ("missing", "cannot read"),
    ("garbled", "not a number"),
    ("short", "values for"),
])
def test_hold_refuses_bad_solves(tmp_path, monkeypatch, capsys, fault, message):
    write_butterfly(tmp_path, *hold_butterfly(), level=0.2)
    write_solve(tmp_path / "dc_low.txt", 1.0, 0.2, flipped=[(3, 7)] if fault == "flipped_low" else ())
    high = tmp_path / "dc_high.txt"
    if fault == "flipped_high":
        write_solve(high, 1.0, 0.2, flipped=[(12, 0)])
    elif fault == "up_6mv":
        write_solve(high, 1.0, 0.206)
    elif fault == "down_6mv":
        write_solve(high, 1.0, 0.194)
    elif fault in ("garbled", "short"):
        write_solve(high, 1.0, 0.2)
        header, row = high.read_text().splitlines()
        fields = row.split()
        if fault == "garbled":
            fields[5] = fields[5].replace("e", "x", 1)
        else:
            fields = fields[:-1]
        high.write_text(header + "\n" + " ".join(fields) + "\n")
    elif fault != "missing":
        write_solve(high, 1.0, 0.2)
    status, out, err = run(monkeypatch, capsys, tmp_path, "hold")
    assert status == 1
    assert out == ""
    assert message in err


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
