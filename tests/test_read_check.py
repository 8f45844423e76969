import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import read_check  # noqa: E402

VDD = 1.8
SAE_RISES = (10.0, 30.0)
SAE_FALLS = (20.0, 40.0)
EDGE = 0.2
SO_EDGE = 0.1


def ramp(points, time):
    """Level of a piecewise-linear waveform given as (ns, V) pairs."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def synthetic_waves(delays=None, levels=None, stop_ns=42.0, words=read_check.READ_WORDS):
    """SAE and SO as the read bench writes them; SO crosses 50 % exactly delay ns after SAE does.

    delays[(read, bit)] replaces the default 0.3 ns, None keeps SO where it was;
    levels[(read, bit)] replaces the level SO settles at.
    """
    delays = delays or {}
    levels = levels or {}
    sae = [(0.0, 0.0)]
    for rise, fall in zip(SAE_RISES, SAE_FALLS):
        sae += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    so = []
    for bit in range(16):
        start = 0.0 if (words[0] >> bit) & 1 else VDD
        points = [(0.0, start)]
        level = start
        for read, rise in enumerate(SAE_RISES):
            delay = delays.get((read, bit), 0.3)
            if delay is None:
                continue
            target = levels.get((read, bit), VDD if (words[read] >> bit) & 1 else 0.0)
            middle = rise + EDGE / 2 + delay
            points += [(middle - SO_EDGE / 2, level), (middle + SO_EDGE / 2, 2 * (0.5 * VDD) - level)]
            if target != 2 * (0.5 * VDD) - level:
                points.append((middle + SO_EDGE, target))
            level = target
        so.append(points)

    times = sorted({round(i * 0.01, 6) for i in range(int(stop_ns * 100) + 1)}
                   | {t for t, _ in sae if t <= stop_ns}
                   | {t for points in so for t, _ in points if t <= stop_ns})
    waves = {"time": [t * 1e-9 for t in times], "v(sae)": [ramp(sae, t) for t in times]}
    for bit in range(16):
        waves[f"v(so{bit})"] = [ramp(so[bit], t) for t in times]
    return waves


def write_waves(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "read_check.py"),
                           "--waves", str(path), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


# known answers

def test_every_column_at_300_ps():
    errors, worst, problems = read_check.summarise(read_check.judge_reads(synthetic_waves(), VDD))
    assert (errors, problems) == (0, [])
    assert worst == pytest.approx(0.3, abs=1e-6)


def test_sense_time_is_measured_from_sae_not_from_slot():
    waves = synthetic_waves({(read, bit): 1.2 for read in (0, 1) for bit in range(16)})
    _, worst, _ = read_check.summarise(read_check.judge_reads(waves, VDD))
    assert worst == pytest.approx(1.2, abs=1e-6)


def test_script_prints_both_figures(tmp_path):
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves()))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"read_errors": "0", "sense_ns": "0.3000"}


# the worst is picked in either order

@pytest.mark.parametrize("slow, fast", [((0, 3), (1, 12)), ((1, 12), (0, 3))])
def test_slowest_column_wins(slow, fast):
    waves = synthetic_waves({slow: 0.9, fast: 0.6})
    _, worst, _ = read_check.summarise(read_check.judge_reads(waves, VDD))
    assert worst == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.45, 0.8), (0.8, 0.45)])
def test_slower_read_of_one_column_wins(first, second):
    waves = synthetic_waves({(0, 7): first, (1, 7): second})
    _, worst, _ = read_check.summarise(read_check.judge_reads(waves, VDD))
    assert worst == pytest.approx(0.8, abs=1e-6)


def test_bounce_is_timed_from_the_last_crossing():
    # SO4 resolves at 0.3 ns, falls back through 50 % and settles again 1.45 ns after SAE
    waves = synthetic_waves()
    bounce = [(10.9, VDD), (11.0, 0.0), (11.5, 0.0), (11.6, VDD)]
    times_ns = [t * 1e9 for t in waves["time"]]
    waves["v(so4)"] = [ramp(bounce, t) if 10.9 <= t <= 11.6 else v
                       for t, v in zip(times_ns, waves["v(so4)"])]
    _, worst, problems = read_check.summarise(read_check.judge_reads(waves, VDD))
    assert problems == []
    assert worst == pytest.approx(1.45, abs=1e-6)


# wrong or missing crossings give no time

def test_so_switching_before_sae_gives_no_time(tmp_path):
    # SO moves 1 ns before SAE rises, as it would with the two edges swapped
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves({(1, 5): -1.0})))
    assert result.returncode != 0
    assert "sense_ns" not in result.stdout
    assert "read 1, SO5 has no 50 % crossing" in result.stderr


def test_column_that_never_switches_gives_no_time(tmp_path):
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves({(0, 9): None})))
    assert result.returncode != 0
    assert "sense_ns" not in result.stdout
    assert figures(result.stdout)["read_errors"] == "1"


def test_so_stuck_midway_counts_wrong(tmp_path):
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves(levels={(1, 2): 1.3})))
    assert result.returncode != 0
    assert "sense_ns" not in result.stdout
    assert "read 1, SO2 ends on the wrong side" in result.stderr
    assert figures(result.stdout)["read_errors"] == "1"


def test_inverted_data_counts_every_bit():
    waves = synthetic_waves(words=(0xAAAA, 0x5555))
    errors, worst, problems = read_check.summarise(read_check.judge_reads(waves, VDD))
    assert errors == 32
    assert worst is None
    assert len(problems) == 32


def test_run_stopped_before_sae_falls(tmp_path):
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves(stop_ns=35.0)))
    assert result.returncode != 0
    assert "never falls" in result.stderr
    assert result.stdout == ""


def test_run_stopped_before_second_read(tmp_path):
    result = run(write_waves(tmp_path / "read.txt", synthetic_waves(stop_ns=25.0)))
    assert result.returncode != 0
    assert "SAE rises 1 times, 2 reads expected" in result.stderr
    assert result.stdout == ""


# bad input

def test_missing_file(tmp_path):
    result = run(tmp_path / "read.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = write_waves(tmp_path / "read.txt", synthetic_waves())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_missing_column(tmp_path):
    waves = synthetic_waves()
    del waves["v(so11)"]
    result = run(write_waves(tmp_path / "read.txt", waves))
    assert result.returncode != 0
    assert "lack v(so11)" in result.stderr
    assert result.stdout == ""


def test_missing_supply_setting(tmp_path):
    path = write_waves(tmp_path / "read.txt", synthetic_waves())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "read_check.py"),
                             "--waves", str(path)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
