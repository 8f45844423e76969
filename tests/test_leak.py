import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import leak  # noqa: E402

VDD = 1.8


def write_solve(path, vssv, current, flipped=None, held=0.0):
    names, values = ["v(vssv)", "vmeter#branch"], [vssv, current]
    if held is not None:
        names.append("v(held)")
        values.append(held)
    for row in range(16):
        for column in range(16):
            high = (row + column) % 2 == 0
            if (row, column) == flipped:
                high = not high
            names += [f"v(xcore.xr{row}c{column}.q)", f"v(xcore.xr{row}c{column}.qb)"]
            values += [VDD, vssv] if high else [vssv, VDD]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.8e}" for v in values) + "\n")


def run_folder(tmp_path, on=2e-9, off=3e-10, vsl=0.45, off_high=None, flipped=None, held=None):
    held = held or {}
    write_solve(tmp_path / "on_low.txt", 0.0, on, held=held.get("on_low", 0.0))
    write_solve(tmp_path / "on_high.txt", 0.0, on, held=held.get("on_high", 0.0))
    write_solve(tmp_path / "off_low.txt", vsl, off, flipped, held=held.get("off_low", 0.0))
    write_solve(tmp_path / "off_high.txt", vsl, off if off_high is None else off_high,
                held=held.get("off_high", 0.0))
    return tmp_path


def test_known_answer(tmp_path):
    result = leak.figures(run_folder(tmp_path), VDD)
    assert result["sleep_ratio"] == pytest.approx(0.15)
    assert result["sleep_pa_per_bit"] == pytest.approx(300 / 256)
    assert result["vsl_mv"] == pytest.approx(450)


def test_ratio_is_sleep_over_active_not_the_reverse(tmp_path):
    result = leak.figures(run_folder(tmp_path, on=3e-10, off=2e-9), VDD)
    assert result["sleep_ratio"] == pytest.approx(2e-9 / 3e-10)


def test_prints_figures(tmp_path, capsys):
    assert leak.main([str(run_folder(tmp_path)), "--vdd", "1.8"]) == 0
    assert "sleep_ratio = 0.15\n" in capsys.readouterr().out


def test_flipped_cell_gives_no_figure(tmp_path, capsys):
    assert leak.main([str(run_folder(tmp_path, flipped=(5, 6))), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "r5c6" in captured.err


def test_gmin_dependence_gives_no_figure(tmp_path, capsys):
    assert leak.main([str(run_folder(tmp_path, off_high=3.3e-10)), "--vdd", "1.8"]) == 1
    assert "%" in capsys.readouterr().err


def test_current_into_ground_pin_fails(tmp_path):
    with pytest.raises(leak.dc_check.DcError, match="out of its ground pin"):
        leak.figures(run_folder(tmp_path, on=-2e-9), VDD)


def test_missing_file_fails(tmp_path, capsys):
    run_folder(tmp_path)
    os.remove(tmp_path / "off_high.txt")
    assert leak.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "on_low.txt").write_text("v(vssv) vmeter#branch\n0.0 oops\n")
    assert leak.main([str(tmp_path), "--vdd", "1.8"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_run_folder_is_an_argument_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        leak.main([])
    assert exit_info.value.code != 0


@pytest.mark.parametrize("solve", ["on_low", "on_high", "off_low", "off_high"])
def test_hold_carrying_current_gives_no_figure(tmp_path, capsys, solve):
    # a hold of 2 aA is a cell that leans on it, and that current would pass the meter
    assert leak.main([str(run_folder(tmp_path, held={solve: 2e-18})), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "holds carry" in captured.err


def test_negative_hold_current_gives_no_figure(tmp_path):
    with pytest.raises(leak.dc_check.DcError, match="holds carry"):
        leak.figures(run_folder(tmp_path, held={"off_low": -5e-18}), VDD)


def test_hold_below_limit_passes(tmp_path):
    result = leak.figures(run_folder(tmp_path, held={"off_low": 5e-19}), VDD)
    assert result["sleep_ratio"] == pytest.approx(0.15)


def test_missing_hold_current_fails(tmp_path):
    run_folder(tmp_path)
    write_solve(tmp_path / "on_high.txt", 0.0, 2e-9, held=None)
    with pytest.raises(leak.dc_check.DcError, match="no hold current"):
        leak.figures(tmp_path, VDD)
