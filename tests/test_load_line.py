import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dc_check  # noqa: E402
import load_line  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "load_line.py")
VDD = 1.62
SCALE = load_line.CURRENT_SCALE


def grid(start, step, count):
    return [round(start + step * index, 9) for index in range(count)]


def sinh_line(levels, zero, slope=60.0, size=SCALE):
    """A falling current whose asinh is a straight line, so the interpolated crossing is exact."""
    return [size * math.sinh(slope * (zero - level)) for level in levels]


def write_sweep(path, levels, currents, flipped=None, source_line=None):
    """A fine sweep as the bench writes it, with every cell's two nodes (extracted names)."""
    names = ["v-sweep", "vssv", "vforce#branch"]
    for row in range(16):
        for column in range(16):
            names += [f"xcore.xr{row}c{column}_q", f"xcore.xr{row}c{column}_qb"]
    lines = [" ".join(names)]
    for index, (level, current) in enumerate(zip(levels, currents)):
        values = [level, level if source_line is None else source_line, current]
        for row in range(16):
            for column in range(16):
                high = dc_check.checkerboard_high(row, column)
                if flipped and (row, column, index) in flipped:
                    high = not high
                values += [VDD, level] if high else [level, VDD]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_crossing_of_an_exact_line_in_asinh():
    levels = grid(0.70, 0.01, 5)
    level, index = load_line.crossing(levels, sinh_line(levels, 0.7237))
    assert level == pytest.approx(0.7237, abs=1e-7)
    assert index == 2


def test_crossing_of_a_linear_current_within_a_millivolt():
    # 0.9 fA/mV, as the array at ss_cold, -40 C
    levels = grid(0.70, 0.01, 7)
    currents = [0.9e-15 * (743.1 - level * 1e3) for level in levels]
    level, _ = load_line.crossing(levels, currents)
    assert abs(level - 0.7431) < 1e-3


def test_crossing_of_two_exponentials():
    # array current falling and clamp current rising, e-fold in 30 mV and 25 mV, equal at 0.3 V
    levels = grid(0.20, 0.01, 21)
    currents = [1e-9 * (math.exp(-(level - 0.3) / 0.030) - math.exp((level - 0.3) / 0.025)) for level in levels]
    level, _ = load_line.crossing(levels, currents)
    assert abs(level - 0.3) < 1e-3


def test_both_signs_of_slope():
    levels = grid(0.40, 0.01, 6)
    falling = sinh_line(levels, 0.4262)
    rising = [-current for current in falling]
    assert load_line.crossing(levels, falling)[0] == pytest.approx(0.4262, abs=1e-7)
    assert load_line.crossing(levels, rising)[0] == pytest.approx(0.4262, abs=1e-7)


def test_current_exactly_zero_at_a_point():
    levels = grid(0.40, 0.01, 5)
    currents = [3e-15, 1e-15, 0.0, -1e-15, -3e-15]
    assert load_line.crossing(levels, currents) == (0.42, 2)


def test_no_crossing_in_the_range():
    levels = grid(0.40, 0.01, 5)
    with pytest.raises(load_line.LoadLineError, match="does not cross zero between 400.0 and 440.0 mV"):
        load_line.crossing(levels, sinh_line(levels, 0.50))


def test_two_crossings_refused_unless_the_first_is_asked_for():
    levels = grid(0.40, 0.01, 6)
    currents = [5e-15, -1e-15, -2e-15, 3e-15, 4e-15, 5e-15]
    with pytest.raises(load_line.LoadLineError, match="crosses zero 2 times"):
        load_line.crossing(levels, currents)
    level, index = load_line.crossing(levels, currents, first=True)
    assert index == 0 and 0.40 < level < 0.41


# sweeps from files

def test_sweep_level_from_a_file(tmp_path):
    levels = grid(0.71, 0.01, 5)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7342))
    assert load_line.sweep_level(load_line.read_sweep(path), VDD) == pytest.approx(0.7342, abs=1e-6)


@pytest.mark.parametrize("point", [3, 4])
def test_flipped_cell_at_the_crossing_is_refused(tmp_path, point):
    levels = grid(0.71, 0.01, 6)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7442), flipped={(5, 9, point)})
    with pytest.raises(load_line.LoadLineError, match=r"1 cells do not hold.*r5c9"):
        load_line.sweep_level(load_line.read_sweep(path), VDD)


def test_flipped_cell_below_the_crossing_is_refused(tmp_path):
    levels = grid(0.71, 0.01, 6)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7442), flipped={(0, 0, 0)})
    with pytest.raises(load_line.LoadLineError, match=r"at 710.0 mV \(crossing at 744.2 mV\)"):
        load_line.sweep_level(load_line.read_sweep(path), VDD)


def test_flipped_cell_above_the_crossing_is_not_judged(tmp_path):
    levels = grid(0.71, 0.01, 6)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242), flipped={(2, 2, 5)})
    assert load_line.sweep_level(load_line.read_sweep(path), VDD) == pytest.approx(0.7242, abs=1e-6)


def test_current_that_turns_back_is_refused(tmp_path):
    # a fine sweep from ss_cold, -40 C, sample 1, after another sweep in the same run
    levels = grid(0.7226, 0.01, 6)
    currents = [-3.44e-14, 1.46e-14, 6.52e-14, 5.84e-14, 5.15e-14, 4.79e-14]
    path = write_sweep(tmp_path / "sweep_low.txt", levels, currents)
    with pytest.raises(load_line.LoadLineError, match="turns back at 752.6 mV"):
        load_line.sweep_level(load_line.read_sweep(path), VDD)


def test_source_line_off_the_forced_level_is_refused(tmp_path):
    levels = grid(0.71, 0.01, 4)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242), source_line=0.80)
    with pytest.raises(load_line.LoadLineError, match="not at the forced"):
        load_line.sweep_level(load_line.read_sweep(path), VDD)


def test_coarse_sweep_in_place_of_a_fine_one_is_refused(tmp_path):
    levels = grid(0.60, 0.05, 5)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242, slope=10))
    with pytest.raises(load_line.LoadLineError, match="steps by up to 50.0 mV"):
        load_line.sweep_level(load_line.read_sweep(path), VDD, max_step=0.01)


# the two gmin sweeps

@pytest.mark.parametrize("low_zero, high_zero", [(0.7300, 0.7345), (0.7345, 0.7300)])
def test_gmin_sweeps_within_5_mv(tmp_path, low_zero, high_zero):
    levels = grid(0.71, 0.01, 5)
    low = write_sweep(tmp_path / "low.txt", levels, sinh_line(levels, low_zero))
    high = write_sweep(tmp_path / "high.txt", levels, sinh_line(levels, high_zero))
    assert load_line.sleep_levels(low, high, VDD) == pytest.approx((low_zero, high_zero), abs=1e-6)


@pytest.mark.parametrize("low_zero, high_zero", [(0.7250, 0.7310), (0.7310, 0.7250)])
def test_gmin_sweeps_6_mv_apart_are_refused(tmp_path, low_zero, high_zero):
    levels = grid(0.71, 0.01, 5)
    low = write_sweep(tmp_path / "low.txt", levels, sinh_line(levels, low_zero))
    high = write_sweep(tmp_path / "high.txt", levels, sinh_line(levels, high_zero))
    with pytest.raises(load_line.LoadLineError, match="more than 5 mV apart"):
        load_line.sleep_levels(low, high, VDD)


# garbled or missing input

def test_missing_file(tmp_path):
    with pytest.raises(load_line.LoadLineError, match="cannot read"):
        load_line.read_sweep(tmp_path / "sweep_low.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "sweep_low.txt"
    path.write_text("\n")
    with pytest.raises(load_line.LoadLineError, match="is empty"):
        load_line.read_sweep(path)


def test_not_a_number(tmp_path):
    levels = grid(0.71, 0.01, 4)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242))
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(lines[2].split()[2], "nan(ind)", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(load_line.LoadLineError, match="sweep_low.txt:3: not a number"):
        load_line.read_sweep(path)


def test_short_row(tmp_path):
    levels = grid(0.71, 0.01, 4)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242))
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(load_line.LoadLineError, match="sweep_low.txt:4: 514 values for 515 names"):
        load_line.read_sweep(path)


def test_header_without_the_forcing_current(tmp_path):
    path = tmp_path / "sweep_low.txt"
    path.write_text("v-sweep vssv\n0.7 0.7\n0.71 0.71\n0.72 0.72\n")
    with pytest.raises(load_line.LoadLineError, match="lacks vforce#branch"):
        load_line.read_sweep(path)


def test_falling_sweep_is_turned_round(tmp_path):
    path = tmp_path / "sweep_coarse.txt"
    path.write_text("v-sweep vforce#branch\n0.72 -1e-15\n0.71 0.5e-15\n0.70 2e-15\n")
    columns = load_line.read_sweep(path)
    assert columns["v-sweep"] == [0.70, 0.71, 0.72]
    assert columns["vforce#branch"] == [2e-15, 0.5e-15, -1e-15]


def test_sweep_that_turns_back_is_refused(tmp_path):
    path = tmp_path / "sweep_low.txt"
    path.write_text("v-sweep vforce#branch\n0.70 1e-15\n0.72 0\n0.71 -1e-15\n")
    with pytest.raises(load_line.LoadLineError, match="turns back"):
        load_line.read_sweep(path)


def test_command_line_exit_codes(tmp_path):
    levels = grid(0.71, 0.01, 5)
    low = write_sweep(tmp_path / "low.txt", levels, sinh_line(levels, 0.7300))
    high = write_sweep(tmp_path / "high.txt", levels, sinh_line(levels, 0.7320))
    good = subprocess.run([sys.executable, SCRIPT, str(low), str(high), str(VDD)], capture_output=True, text=True)
    assert good.returncode == 0
    assert "vsl_low_mv = 730.00" in good.stdout and "vsl_high_mv = 732.00" in good.stdout
    high.write_text("garbage\n")
    bad = subprocess.run([sys.executable, SCRIPT, str(low), str(high), str(VDD)], capture_output=True, text=True)
    assert bad.returncode == 1 and "load_line.py:" in bad.stderr


def test_scale_written_twice_and_current_as_printed(tmp_path):
    path = tmp_path / "sweep_coarse.txt"
    path.write_text(" v-sweep i(vforce) v-sweep\n 0.5 2e-15 0.5\n 0.55 -1e-15 0.55\n 0.6 -3e-15 0.6\n")
    columns = load_line.read_sweep(path)
    assert columns["vforce#branch"] == [2e-15, -1e-15, -3e-15]
    path.write_text(" v-sweep i(vforce) v-sweep\n 0.5 2e-15 0.5\n 0.55 -1e-15 0.56\n 0.6 -3e-15 0.6\n")
    with pytest.raises(load_line.LoadLineError, match="v-sweep appears twice with different values"):
        load_line.read_sweep(path)


def test_sweep_of_the_rail_under_a_grounded_source_line(tmp_path):
    # VSSV at 0 V and every other node moved down by the level, as the snm bench runs it
    levels = grid(0.71, 0.01, 5)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7342))
    lines = path.read_text().splitlines()
    names = lines[0].split() + ["rail"]
    rows = []
    for line, level in zip(lines[1:], levels):
        values = [float(field) for field in line.split()]
        shifted = [-level] + [value - level for value in values[1:2]] + values[2:3] + [value - level for value in values[3:]]
        rows.append(" ".join(f"{value:.10e}" for value in shifted + [-level]))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    columns = load_line.read_sweep(path)
    assert columns["v-sweep"] == pytest.approx(levels)
    assert load_line.sweep_level(columns, VDD) == pytest.approx(0.7342, abs=1e-6)


def test_coarse_sweep_written_with_its_level(tmp_path):
    path = tmp_path / "sweep_coarse.txt"
    path.write_text(" v-sweep level i(vforce)\n -0.5 0.5 2e-15\n -0.55 0.55 -1e-15\n -0.6 0.6 -3e-15\n")
    columns = load_line.read_sweep(path)
    assert columns["v-sweep"] == [0.5, 0.55, 0.6]
    level, _ = load_line.crossing(columns["v-sweep"], columns["vforce#branch"])
    assert 0.5 < level < 0.55


# the holds' current, as the snm bench writes it

def with_holds(path, currents):
    lines = path.read_text().splitlines()
    rows = [f"{line} {current:.10e}" for line, current in zip(lines[1:], currents)]
    path.write_text(lines[0] + " held\n" + "\n".join(rows) + "\n")
    return path


def test_released_holds_give_the_level(tmp_path):
    levels = grid(0.71, 0.01, 5)
    path = with_holds(write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7342)), [0.0] * 5)
    assert load_line.sweep_level(load_line.read_sweep(path), VDD, held=True) == pytest.approx(0.7342, abs=1e-6)


@pytest.mark.parametrize("point, current", [(0, 5e-12), (3, 2e-18), (2, -2e-18)])
def test_hold_carrying_current_up_to_the_crossing_is_refused(tmp_path, point, current):
    levels = grid(0.71, 0.01, 5)
    currents = [0.0] * 5
    currents[point] = current
    path = with_holds(write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7342)), currents)
    with pytest.raises(load_line.LoadLineError, match=rf"at {levels[point] * 1e3:.1f} mV .*holds carry {current:.3g} A"):
        load_line.sweep_level(load_line.read_sweep(path), VDD, held=True)


def test_hold_above_the_crossing_is_not_judged(tmp_path):
    levels = grid(0.71, 0.01, 6)
    path = with_holds(write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7242)), [0.0] * 5 + [1e-9])
    assert load_line.sweep_level(load_line.read_sweep(path), VDD, held=True) == pytest.approx(0.7242, abs=1e-6)


def test_sweep_without_the_holds_current_is_refused_when_asked_for(tmp_path):
    levels = grid(0.71, 0.01, 5)
    path = write_sweep(tmp_path / "sweep_low.txt", levels, sinh_line(levels, 0.7342))
    with pytest.raises(load_line.LoadLineError, match="lacks held"):
        load_line.sweep_level(load_line.read_sweep(path), VDD, held=True)


def test_holds_current_is_not_referred_to_the_rail(tmp_path):
    path = tmp_path / "sweep_low.txt"
    path.write_text(" v-sweep vssv rail held i(vforce)\n -0.5 0 -0.5 0 2e-15\n -0.55 0 -0.55 3e-18 -1e-15\n"
                    " -0.6 0 -0.6 0 -3e-15\n")
    columns = load_line.read_sweep(path)
    assert columns["vssv"] == pytest.approx([0.5, 0.55, 0.6])
    assert columns["held"] == [0.0, 3e-18, 0.0]
