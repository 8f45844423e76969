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


def solve(vssv=V_SL, leak=5.6e-12, flipped=()):
    values = {"vssv": vssv, "vmeter#branch": leak}
    for row in range(16):
        for column in range(16):
            high = dc_check.checkerboard_high(row, column) != ((row, column) in flipped)
            values[f"xcore.xr{row}c{column}.q"] = VDD if high else vssv
            values[f"xcore.xr{row}c{column}.qb"] = vssv if high else VDD
    return values


def write_run(folder, waves=None, low=None, high=None):
    waves = synthetic_waves() if waves is None else waves
    names = list(waves)
    with open(folder / "wake.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    for name, values in (("dc_low.txt", low or solve()), ("dc_high.txt", high or solve())):
        keys = list(values)
        (folder / name).write_text(
            " ".join(key if "#" in key else f"v({key})" for key in keys) + "\n"
            + " ".join(f"{values[key]:.10e}" for key in keys) + "\n")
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

def test_clean_run(tmp_path):
    # V_SL is taken from the low gmin solve
    result = run(write_run(tmp_path, high=solve(vssv=V_SL + 0.003)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"wake_ns": "3.5000", "read_errors": "0", "vsl_mv": "550.0"}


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
    refused(run(write_run(tmp_path, synthetic_waves(vssv=vssv))), "never falls through 50 mV")


def test_sleep_rising_is_no_release(tmp_path):
    sleep = [(0.0, 0.0), (5.0, 0.0), (5.2, VDD)]
    refused(run(write_run(tmp_path, synthetic_waves(sleep=sleep))), "SLEEP falls 0 times")


def test_so_not_at_complement(tmp_path):
    refused(run(write_run(tmp_path, synthetic_waves(start=wake_check.WORD ^ 0xFFFF ^ (1 << 4)))),
            "SO4 does not start at the complement")


def test_run_stopped_before_sae_falls(tmp_path):
    refused(run(write_run(tmp_path, synthetic_waves(stop_ns=80.0))), "SAE never falls")


def test_flipped_cell_in_one_solve(tmp_path):
    refused(run(write_run(tmp_path, high=solve(flipped=[(9, 2)]))), "high gmin solve: 1 cells")


@pytest.mark.parametrize("low, high", [(0.55, 0.56), (0.56, 0.55)])
def test_source_line_moving_with_gmin(tmp_path, low, high):
    refused(run(write_run(tmp_path, low=solve(vssv=low), high=solve(vssv=high))),
            "vssv moves by 10.0 mV")


@pytest.mark.parametrize("high, passes", [(5.6e-12 * 1.04, True), (5.6e-12 * 1.06, False),
                                          (5.6e-12 * 0.94, False)])
def test_leakage_moving_with_gmin(tmp_path, high, passes):
    result = run(write_run(tmp_path, high=solve(leak=high)))
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        refused(result, "vmeter#branch moves by")


def test_missing_dc_file(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "dc_high.txt")
    refused(run(tmp_path), "cannot read")


def test_garbled_waves(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[100] = lines[100][:30]
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    refused(run(tmp_path), "values for")


def test_missing_source_line_vector(tmp_path):
    waves = synthetic_waves()
    del waves["v(vssv)"]
    refused(run(write_run(tmp_path, waves)), "lack v(vssv)")


def test_missing_folder_setting():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "wake_check.py"),
                             "--vdd", str(VDD)], capture_output=True, text=True, env=environment)
    refused(result, "SIGNOFF_DIR")
