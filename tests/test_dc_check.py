import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dc_check  # noqa: E402

VDD = 1.8


def solve(vssv=0.3, flipped=(), weak=(), split=None):
    values = {"vssv": vssv, "vmeter#branch": -1e-7}
    for row in range(16):
        for column in range(16):
            high, low = VDD, vssv
            if (row, column) in weak:
                high, low = vssv + split + 0.05, vssv + 0.05
            if dc_check.checkerboard_high(row, column) != ((row, column) in flipped):
                q, qb = high, low
            else:
                q, qb = low, high
            values[f"xcore.xr{row}c{column}.q"] = q
            values[f"xcore.xr{row}c{column}.qb"] = qb
    return values


def write(path, values):
    names = list(values)
    path.write_text(" ".join(f"v({name})" if "#" not in name else name for name in names) + "\n"
                    + " ".join(f"{values[name]:.8e}" for name in names) + "\n")
    return path


# cell states

def test_checkerboard_holds():
    assert dc_check.check_cells(solve(), VDD) == 256


def test_one_flipped_cell_fails_wherever_it_is():
    for cell in [(0, 0), (15, 15), (3, 8)]:
        with pytest.raises(dc_check.DcError, match="1 cells"):
            dc_check.check_cells(solve(flipped=[cell]), VDD)


def test_split_threshold_is_share_of_swing():
    # swing is 1.5 V, so 0.8 of it is 1.2 V
    assert dc_check.check_cells(solve(weak=[(2, 3)], split=1.21), VDD) == 256
    with pytest.raises(dc_check.DcError):
        dc_check.check_cells(solve(weak=[(2, 3)], split=1.19), VDD)


def test_missing_cell_node_fails():
    values = solve()
    del values["xcore.xr7c9.qb"]
    with pytest.raises(dc_check.DcError, match="r7c9"):
        dc_check.check_cells(values, VDD)


def extracted(values):
    """The same solve under the flat extraction's names (xcore.xr0c0_q)."""
    return {re.sub(r"\.(qb?)$", r"_\1", name): value for name, value in values.items()}


def test_extracted_names_are_read():
    assert dc_check.check_cells(extracted(solve()), VDD) == 256
    with pytest.raises(dc_check.DcError, match="1 cells"):
        dc_check.check_cells(extracted(solve(flipped=[(5, 9)])), VDD)


def test_extracted_solve_missing_a_node_fails():
    values = extracted(solve())
    del values["xcore.xr15c0_q"]
    with pytest.raises(dc_check.DcError, match="r15c0"):
        dc_check.check_cells(values, VDD)


def test_source_line_above_supply_fails():
    with pytest.raises(dc_check.DcError):
        dc_check.check_cells(solve(vssv=1.9), VDD)


# the two gmin solves

def test_solves_that_agree_pass():
    low, high = solve(vssv=0.300), solve(vssv=0.304)
    high["vmeter#branch"] = -1.04e-7
    assert dc_check.compare_solves(low, high, currents=["vmeter#branch"]) == pytest.approx(0.004)


def test_source_line_shift_fails_in_both_directions():
    for first, second in [(0.300, 0.306), (0.306, 0.300)]:
        with pytest.raises(dc_check.DcError, match="mV"):
            dc_check.compare_solves(solve(vssv=first), solve(vssv=second))


def test_current_shift_fails_in_both_directions():
    for first, second in [(-1e-7, -1.06e-7), (-1.06e-7, -1e-7)]:
        low, high = solve(), solve()
        low["vmeter#branch"], high["vmeter#branch"] = first, second
        with pytest.raises(dc_check.DcError, match="%"):
            dc_check.compare_solves(low, high, currents=["vmeter#branch"])


def test_missing_current_fails():
    with pytest.raises(dc_check.DcError, match="lacks"):
        dc_check.compare_solves(solve(), solve(), currents=["vother#branch"])


# files

def test_file_round_trip(tmp_path):
    values = solve(vssv=0.25)
    read = dc_check.read_solve(write(tmp_path / "dc_low.txt", values))
    assert read["vssv"] == pytest.approx(0.25)
    assert read["vmeter#branch"] == pytest.approx(-1e-7)
    assert dc_check.check_cells(read, VDD) == 256


def test_missing_file_fails(tmp_path):
    with pytest.raises(dc_check.DcError, match="cannot read"):
        dc_check.read_solve(tmp_path / "absent.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v(a) v(b)\n1.0 nan?\n")
    with pytest.raises(dc_check.DcError, match="not a number"):
        dc_check.read_solve(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v(a) v(b)\n1.0\n")
    with pytest.raises(dc_check.DcError, match="1 values for 2 names"):
        dc_check.read_solve(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("")
    with pytest.raises(dc_check.DcError, match="0 lines"):
        dc_check.read_solve(path)


# both solves together

def test_pair_returns_the_low_solve_level():
    low, high = solve(vssv=0.300), solve(vssv=0.302)
    assert dc_check.check_pair(low, high, VDD, currents=["vmeter#branch"]) == pytest.approx(0.300)


def test_pair_names_the_solve_that_fails():
    for flipped_low, label in [(True, "low gmin solve"), (False, "high gmin solve")]:
        low = solve(flipped=[(4, 4)] if flipped_low else [])
        high = solve(flipped=[] if flipped_low else [(4, 4)])
        with pytest.raises(dc_check.DcError, match=f"{label}: 1 cells"):
            dc_check.check_pair(low, high, VDD)


def test_pair_refuses_solves_that_disagree():
    with pytest.raises(dc_check.DcError, match="mV"):
        dc_check.check_pair(solve(vssv=0.300), solve(vssv=0.310), VDD)
