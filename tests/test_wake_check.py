import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import dc_check  # noqa: E402
import wake_check  # noqa: E402

VDD = 1.8
V_SL = 0.55

# VSSV falls 0.2 V/ns from 1 ns after SLEEP's 50 % point (5.1 ns), so it
# passes 50 mV at 8.6 ns, 3.5 ns after release; a read bump follows P1 at 70.1 ns
VSSV = [(0.0, V_SL), (6.1, V_SL), (8.6, 0.05), (8.85, 0.0),
        (70.2, 0.0), (70.5, 0.08), (71.5, 0.0)]
SLEEP = [(0.0, VDD), (5.0, VDD), (5.2, 0.0)]
PRE_N = [(0.0, 0.0), (70.0, 0.0), (70.2, VDD), (85.0, VDD), (85.2, 0.0)]
SAE = [(0.0, 0.0), (75.0, 0.0), (75.2, VDD), (85.0, VDD), (85.2, 0.0)]


def ramp(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def synthetic_waves(vssv=VSSV, sleep=SLEEP, word=wake_check.WORD, start=None, levels=None,
                    early=(), stop_ns=87.0):
    """SO starts at the complement of WORD and moves to word 0.3 ns after SAE's 50 % point.

    levels[bit] replaces the level SO settles at; bits in early move 2 ns before SAE.
    """
    levels = levels or {}
    start = wake_check.WORD ^ 0xFFFF if start is None else start
    times = [round(i * 0.01, 6) for i in range(int(stop_ns * 100) + 1)]
    waves = {"time": [t * 1e-9 for t in times]}
    for name, points in (("v(sleep)", sleep), ("v(vssv)", vssv), ("v(pre_n)", PRE_N),
                         ("v(sae)", SAE)):
        waves[name] = [ramp(points, t) for t in times]
    for bit in range(16):
        first = VDD if (start >> bit) & 1 else 0.0
        last = levels.get(bit, VDD if (word >> bit) & 1 else 0.0)
        middle = 73.1 if bit in early else 75.4
        points = [(0.0, first), (middle - 0.05, first), (middle + 0.05, VDD - first),
                  (middle + 0.1, last)]
        waves[f"v(so{bit})"] = [ramp(points, t) for t in times]
    return waves


def sinh_current(levels, zero, slope=60.0):
    """A current whose asinh is a straight line through zero at the level zero, so the interpolated
    crossing is exact; a negative slope gives a rising current."""
    return [1e-15 * math.sinh(slope * (zero - level)) for level in levels]


def sweep_lines(zero, flipped=(), levels=None, slope=60.0, held=0.0):
    """A sweep as the bench writes it: the rail below a grounded source line, every cell's nodes.

    The points sit 3.7 mV off the crossing, so it must be interpolated.
    """
    levels = levels or [round(zero - 0.0237 + 0.01 * index, 9) for index in range(5)]
    names = ["v-sweep", "rail", "vssv", "held", "vforce#branch"]
    for row in range(16):
        for column in range(16):
            names += [f"xcore.xr{row}c{column}_q", f"xcore.xr{row}c{column}_qb"]
    lines = [" ".join(names)]
    for level, current in zip(levels, sinh_current(levels, zero, slope)):
        values = [-level, -level, 0.0, held, current]
        for row in range(16):
            for column in range(16):
                high = dc_check.checkerboard_high(row, column) != ((row, column) in flipped)
                values += [VDD - level, 0.0] if high else [0.0, VDD - level]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def coarse_lines(zero):
    levels = [round(0.30 + 0.05 * index, 9) for index in range(12)]
    rows = [f"{-level:.10e} {level:.10e} {current:.10e}"
            for level, current in zip(levels, sinh_current(levels, zero, slope=20.0))]
    return "v-sweep level i(vforce)\n" + "\n".join(rows) + "\n"


def in_rail_frame(waves, rail):
    """The waves as the bench writes them, every node moved with the rail."""
    moved = {name: values if name == "time" else [value + rail for value in values]
             for name, values in waves.items()}
    moved["v(rail)"] = [rail] * len(waves["time"])
    return moved


def write_run(folder, waves=None, low=V_SL, high=V_SL, flipped_low=(), coarse=V_SL, slope=60.0, held_low=0.0,
              rail=-V_SL):
    waves = synthetic_waves() if waves is None else waves
    if rail is not None:
        waves = in_rail_frame(waves, rail)
    names = list(waves)
    with open(folder / "wake.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "sweep_low.txt").write_text(sweep_lines(low, flipped_low, slope=slope, held=held_low))
    (folder / "sweep_high.txt").write_text(sweep_lines(high, slope=slope))
    (folder / "sweep_coarse.txt").write_text(coarse_lines(coarse))
    return folder


def run(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wake_check.py"),
                           "--dir", str(folder), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# known answers

@pytest.mark.parametrize("slope", [60.0, -60.0])
def test_clean_run(tmp_path, slope):
    # the transient starts at the low gmin sweep's crossing, whichever way the current goes
    result = run(write_run(tmp_path, high=V_SL + 0.003, slope=slope))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"wake_ns": "3.5000", "read_errors": "0", "vsl_mv": "550.0",
                                      "vsl_high_mv": "553.0"}


@pytest.mark.parametrize("settle_ns, expected", [(8.6, 3.5), (15.1, 10.0)])
def test_wake_time_follows_the_source_line(settle_ns, expected):
    vssv = [(0.0, V_SL), (6.1, V_SL), (settle_ns, 0.05), (settle_ns + 0.25, 0.0)]
    assert wake_check.wake_time(synthetic_waves(vssv=vssv), VDD) == pytest.approx(expected, abs=1e-6)


def test_bounce_before_the_slot_counts():
    # VSSV is back above 50 mV at 40 ns and settles again at 42.1 ns
    vssv = VSSV[:4] + [(40.0, 0.0), (41.0, 0.09), (42.0, 0.06), (42.1, 0.05), (42.3, 0.0)]
    assert wake_check.wake_time(synthetic_waves(vssv=vssv), VDD) == pytest.approx(37.0, abs=1e-6)


def test_bump_during_the_read_is_not_wake_up():
    flat = VSSV[:4]
    assert wake_check.wake_time(synthetic_waves(vssv=flat), VDD) == pytest.approx(3.5, abs=1e-6)
    assert wake_check.wake_time(synthetic_waves(), VDD) == pytest.approx(3.5, abs=1e-6)


def test_one_wrong_bit(tmp_path):
    result = run(write_run(tmp_path, synthetic_waves(word=wake_check.WORD ^ (1 << 6),
                                                     start=wake_check.WORD ^ 0xFFFF)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["read_errors"] == "1"


def test_every_bit_wrong():
    waves = synthetic_waves(word=wake_check.WORD ^ 0xFFFF, start=wake_check.WORD)
    with pytest.raises(wake_check.WakeError, match="complement"):
        wake_check.read_errors(waves, VDD)
    assert wake_check.read_errors(waves, VDD, word=wake_check.WORD ^ 0xFFFF) == 0
    inverted = synthetic_waves(levels={bit: VDD if not (wake_check.WORD >> bit) & 1 else 0.0
                                       for bit in range(16)})
    assert wake_check.read_errors(inverted, VDD) == 16


def test_so_stuck_midway_counts_wrong():
    assert wake_check.read_errors(synthetic_waves(levels={3: 0.9, 8: 1.3}), VDD) == 2


def test_so_moving_before_sae_counts_wrong():
    assert wake_check.read_errors(synthetic_waves(early=(0, 15)), VDD) == 2


# no figure

def test_source_line_still_high_at_the_slot(tmp_path):
    vssv = [(0.0, V_SL), (6.1, V_SL), (72.0, 0.05), (73.0, 0.0)]
    refused(run(write_run(tmp_path, synthetic_waves(vssv=vssv))), "when the read slot opens")


def test_source_line_never_above_50_mv(tmp_path):
    vssv = [(0.0, 0.03), (6.1, 0.03), (7.0, 0.0)]
    refused(run(write_run(tmp_path, synthetic_waves(vssv=vssv), low=0.03, high=0.03, coarse=0.33)),
            "never falls through 50 mV")


def test_sleep_rising_is_no_release(tmp_path):
    sleep = [(0.0, 0.0), (5.0, 0.0), (5.2, VDD)]
    refused(run(write_run(tmp_path, synthetic_waves(sleep=sleep))), "SLEEP falls 0 times")


def test_so_not_at_complement(tmp_path):
    refused(run(write_run(tmp_path, synthetic_waves(start=wake_check.WORD ^ 0xFFFF ^ (1 << 4)))),
            "SO4 does not start at the complement")


def test_run_stopped_before_sae_falls(tmp_path):
    refused(run(write_run(tmp_path, synthetic_waves(stop_ns=80.0))), "SAE never falls")


def test_flipped_cell_in_one_sweep(tmp_path):
    refused(run(write_run(tmp_path, flipped_low=[(9, 2)])), "1 cells do not hold their state: r9c2")


@pytest.mark.parametrize("held", [2e-18, -2e-18])
def test_hold_carrying_current(tmp_path, held):
    refused(run(write_run(tmp_path, held_low=held)), "the cells' holds carry")


def test_current_turning_back(tmp_path):
    write_run(tmp_path)
    levels = [round(V_SL - 0.0237 + 0.01 * index, 9) for index in range(5)]
    text = sweep_lines(V_SL, levels=levels).splitlines()
    fields = text[1].split()
    fields[4] = "-1.0000000000e-16"
    text[1] = " ".join(fields)
    (tmp_path / "sweep_high.txt").write_text("\n".join(text) + "\n")
    refused(run(tmp_path), "no clean load line")


@pytest.mark.parametrize("low, high", [(0.55, 0.56), (0.56, 0.55)])
def test_sweeps_apart_with_gmin(tmp_path, low, high):
    waves = synthetic_waves(vssv=[(0.0, low), (6.1, low)] + VSSV[2:])
    refused(run(write_run(tmp_path, waves, low=low, high=high)), "more than 5 mV apart")


def test_no_crossing_in_the_coarse_sweep(tmp_path):
    refused(run(write_run(tmp_path, coarse=0.95)), "does not cross zero")


def test_no_crossing_in_the_fine_sweeps(tmp_path):
    write_run(tmp_path)
    (tmp_path / "sweep_low.txt").write_text(sweep_lines(0.70, levels=[0.52, 0.53, 0.54, 0.55, 0.56]))
    refused(run(tmp_path), "does not cross zero")


@pytest.mark.parametrize("start", [V_SL + 0.002, V_SL - 0.002])
def test_transient_not_started_at_the_crossing(tmp_path, start):
    waves = synthetic_waves(vssv=[(0.0, start), (6.1, start)] + VSSV[2:])
    refused(run(write_run(tmp_path, waves)), "not at the crossing of 550.00 mV")


@pytest.mark.parametrize("name", ["sweep_coarse.txt", "sweep_low.txt", "sweep_high.txt", "wake.txt"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    refused(run(tmp_path), "cannot read")


def test_garbled_sweep(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "sweep_low.txt").read_text().splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    (tmp_path / "sweep_low.txt").write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), "not a number")


def test_garbled_waves(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[100] = lines[100][:30]
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), "values for")


def test_missing_rail(tmp_path):
    refused(run(write_run(tmp_path, rail=None)), "lack v(rail)")


def test_missing_source_line_vector(tmp_path):
    waves = synthetic_waves()
    del waves["v(vssv)"]
    refused(run(write_run(tmp_path, waves)), "lack v(vssv)")


def test_missing_folder_setting():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wake_check.py"),
                             "--vdd", str(VDD)], capture_output=True, text=True, env=environment)
    refused(result, "SIGNOFF_DIR")
