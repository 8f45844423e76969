"""Tests of scripts/row_select_timing.py on piecewise-linear waveforms with known settling, and of its deck."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "row_select_timing.py"
sys.path.insert(0, str(ROOT / "scripts"))
import row_select_timing as timing  # noqa: E402

VDD = 1.62
STEP_NS = 0.05
SPAN_NS = 70.0


def level(points, time):
    """Piecewise-linear level at time (ns) through (ns, V) points, flat outside them."""
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def pulse(start, stop):
    """Break points of a signal that rises over 0.2 ns from start (ns) and falls from stop."""
    return [(0.0, 0.0), (start, 0.0), (start + 0.2, VDD), (stop, VDD), (stop + 0.2, 0.0)]


def base_signals():
    """A write of row 2, then a read of row 5, then a second read of row 5."""
    signals = {name: [(0.0, 0.0)] for name in timing.SIGNALS}
    signals[timing.row_select(2)] = pulse(10.0, 30.0)
    signals[timing.row_select(5)] = [(0.0, 0.0), (31.0, 0.0), (31.2, VDD)]
    signals[timing.word_line(2)] = pulse(13.0, 18.0)
    signals[timing.word_line(5)] = pulse(33.0, 38.0) + pulse(53.0, 58.0)[1:]
    signals[timing.WRITE_ENABLE] = pulse(12.0, 19.0)
    return signals


def write_waves(path, signals, skip=None):
    names = [name for name in signals if name != skip]
    steps = int(round(SPAN_NS / STEP_NS))
    lines = [" ".join(["time"] + names)]
    for index in range(steps + 1):
        time = index * STEP_NS
        lines.append(" ".join([f"{time * 1e-9:.6e}"] + [f"{level(signals[name], time):.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(tmp_path, signals):
    waves = timing.macro_check.read_waveforms(write_waves(tmp_path / "reference.txt", signals))
    return timing.accesses(waves, VDD)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_known_settling(tmp_path):
    first, second, third = measure(tmp_path, base_signals())

    # row 2 settles at 10.18 ns (90 % of its ramp), WL2 crosses half at 13.1 ns
    assert (first["kind"], first["row"], first["select"]) == ("write", 2, 2)
    assert first["margin"] * 1e9 == pytest.approx(2.92, abs=1e-3)
    assert first["width"] * 1e9 == pytest.approx(5.0, abs=1e-3)

    # row 2 falls by 30.18 ns and row 5 rises by 31.18 ns, the later one counts
    assert (second["kind"], second["row"], second["select"]) == ("read", 5, 5)
    assert second["margin"] * 1e9 == pytest.approx(1.92, abs=1e-3)

    # the same row again: no select moves
    assert third["row"] == 5 and third["margin"] is None


def test_falling_select_settles_last(tmp_path):
    signals = base_signals()
    signals[timing.row_select(5)] = [(0.0, 0.0), (29.0, 0.0), (29.2, VDD)]
    second = measure(tmp_path, signals)[1]
    assert second["select"] == 2
    assert second["margin"] * 1e9 == pytest.approx(33.1 - 30.18, abs=1e-3)


def test_select_after_word_line_gives_negative_margin(tmp_path):
    signals = base_signals()
    signals[timing.row_select(5)] = [(0.0, 0.0), (33.5, 0.0), (33.7, VDD)]
    second = measure(tmp_path, signals)[1]
    assert second["margin"] * 1e9 == pytest.approx(33.1 - 33.68, abs=1e-3)


def test_bump_inside_the_band_is_ignored(tmp_path):
    signals = base_signals()
    signals[timing.row_select(7)] = [(0.0, 0.0), (32.0, 0.0), (32.1, 0.05 * VDD), (32.2, 0.0)]
    assert measure(tmp_path, signals)[1]["margin"] * 1e9 == pytest.approx(1.92, abs=1e-3)


def test_bump_outside_the_band_counts(tmp_path):
    # 15 % of VDD at 32.1 ns, back inside 10 % a third of the way down
    signals = base_signals()
    signals[timing.row_select(7)] = [(0.0, 0.0), (32.0, 0.0), (32.1, 0.15 * VDD), (32.2, 0.0)]
    second = measure(tmp_path, signals)[1]
    assert second["select"] == 7
    assert second["margin"] * 1e9 == pytest.approx(33.1 - (32.1 + 0.1 / 3), abs=1e-3)


def test_other_word_line_peak(tmp_path):
    signals = base_signals()
    signals[timing.word_line(9)] = [(0.0, 0.0), (15.0, 0.0), (15.1, 0.3), (15.2, 0.0)]
    first, second, _ = measure(tmp_path, signals)
    assert first["others_peak"] == pytest.approx(0.3, abs=1e-6)
    assert second["others_peak"] == pytest.approx(0.0, abs=1e-6)


def test_printed_figures(tmp_path):
    result = run(write_waves(tmp_path / "reference.txt", base_signals()), "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "accesses = 3" in lines
    assert "writes = 1" in lines
    assert "reads = 2" in lines
    assert "worst_write_settle_margin_ns = 2.920 (WL2 at 13.100 ns)" in lines
    assert "worst_read_settle_margin_ns = 1.920 (WL5 at 33.100 ns)" in lines
    assert "narrowest_word_line_ns = 5.000" in lines


def test_missing_select_fails(tmp_path):
    path = write_waves(tmp_path / "reference.txt", base_signals(), skip=timing.row_select(15))
    result = run(path, "--vdd", VDD)
    assert result.returncode != 0
    assert "lack v(xdut.xctrl.row_select_15_)" in result.stderr
    assert "accesses =" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_waves(tmp_path / "reference.txt", base_signals())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = run(path, "--vdd", VDD)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "nothing.txt", "--vdd", VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_access_fails(tmp_path):
    signals = base_signals()
    signals[timing.word_line(2)] = [(0.0, 0.0)]
    signals[timing.word_line(5)] = [(0.0, 0.0)]
    result = run(write_waves(tmp_path / "reference.txt", signals), "--vdd", VDD)
    assert result.returncode != 0
    assert "no word line rises" in result.stderr


def test_word_line_that_never_falls_fails(tmp_path):
    signals = base_signals()
    signals[timing.word_line(5)] = [(0.0, 0.0), (33.0, 0.0), (33.2, VDD)]
    result = run(write_waves(tmp_path / "reference.txt", signals), "--vdd", VDD)
    assert result.returncode != 0
    assert "never falls" in result.stderr


# the reference deck

def deck_lines(name="macro_reference.sp"):
    return (ROOT / "benches" / name).read_text().splitlines()


def vectors(head):
    """Words of the deck line that starts with head, with its continuation lines, after head."""
    lines = deck_lines()
    start = next(index for index, line in enumerate(lines) if line.startswith(head + " "))
    words = lines[start][len(head):].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_reference_deck_runs_the_tight_options():
    lines = deck_lines()
    tight = deck_lines("macro_refine_tight.sp")
    for prefix in (".option", ".tran"):
        assert [line for line in lines if line.startswith(prefix)] == [line for line in tight if line.startswith(prefix)]
    # the reference holds the whole controller as transistors, the tight run the mixed one
    assert ".include spice/sram16x16.spice" in lines
    assert ".include build/mixed/sram16x16_mixed.spice" in tight


def test_reference_deck_saves_and_writes_what_the_measurement_reads():
    saved = vectors("save")
    assert vectors("wrdata reference.txt") == saved
    others = ["v(clk)", "v(rdy)", "v(xdut.pre_n)", "v(xdut.pre_n_far)", "v(xdut.sae)"] + [f"v(q{bit})" for bit in range(16)]
    for name in timing.SIGNALS + others:
        assert name in saved, name


def test_row_selects_are_the_word_line_drivers_inputs():
    netlist = (ROOT / "spice" / "sram_ctrl.spice").read_text()
    for row in range(timing.ROWS):
        driver = re.search(rf"^Xword_line_{row}__driver (\S+) (\S+) .* sky130_fd_sc_hd__and2_4$", netlist, re.MULTILINE)
        assert driver, row
        assert f"row_select_{row}_" in driver.groups()
