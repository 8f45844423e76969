import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import macro_check  # noqa: E402
import macro_pattern  # noqa: E402

VDD = 1.8


def synthetic_waves(reads, word_of=None, rdy=VDD, stop_ns=None):
    """Q steps to each read's word half a slot before it is sampled."""
    word_of = word_of or (lambda index, word: word)
    times = [0.0]
    rows = [[rdy] + [0.0] * 16]
    for index, (_, sample_ns, _, word, _) in enumerate(reads):
        value = word_of(index, word)
        levels = [VDD if (value >> bit) & 1 else 0.0 for bit in range(16)]
        for offset in (-4.0, 4.0):
            times.append((sample_ns + offset) * 1e-9)
            rows.append([rdy] + levels)
    if stop_ns is not None:
        keep = [i for i, t in enumerate(times) if t <= stop_ns * 1e-9]
        times = [times[i] for i in keep]
        rows = [rows[i] for i in keep]
    waves = {"time": times, "v(rdy)": [row[0] for row in rows]}
    for bit in range(16):
        waves[f"v(q{bit})"] = [row[1 + bit] for row in rows]
    return waves


def write_waves(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_schedule_checks_768_bits():
    reads = macro_pattern.expected_reads()
    assert len(reads) * 16 == 768
    assert sum(1 for read in reads if read[4] == "sleep") == 16


def test_checkerboard_and_inverse():
    assert macro_pattern.word_pattern(0) == 0x5555
    assert macro_pattern.word_pattern(1) == 0xAAAA
    assert macro_pattern.word_pattern(0, inverse=True) == 0xAAAA


def test_sleep_power_window_is_the_middle_microsecond():
    _, times = macro_pattern.schedule()
    asleep = times["power_stop"]
    assert times["sleep_power_stop"] - times["sleep_power_start"] == pytest.approx(1000.0)
    assert times["sleep_power_start"] - asleep == pytest.approx(times["sleep_fall"] - times["sleep_power_stop"])
    assert times["sleep_power_start"] > asleep + 400.0


def test_sleep_lasts_two_microseconds():
    _, times = macro_pattern.schedule()
    assert times["sleep_fall"] - times["sleep_rise"] > 2000.0


def test_clean_run_has_no_errors():
    reads = macro_pattern.expected_reads()
    errors = macro_check.count_errors(synthetic_waves(reads), VDD, reads)
    assert sum(errors.values()) == 0


def test_inverted_data_counts_every_bit():
    reads = macro_pattern.expected_reads()
    waves = synthetic_waves(reads, lambda index, word: word ^ 0xFFFF)
    errors = macro_check.count_errors(waves, VDD, reads)
    assert sum(errors.values()) == 768
    assert errors["sleep"] == 256


def test_one_wrong_bit_in_sleep_group():
    reads = macro_pattern.expected_reads()
    last = len(reads) - 1
    waves = synthetic_waves(reads, lambda index, word: word ^ (1 << 3) if index == last else word)
    errors = macro_check.count_errors(waves, VDD, reads)
    assert errors["sleep"] == 1
    assert sum(errors.values()) == 1


def test_midlevel_output_is_wrong():
    reads = macro_pattern.expected_reads()
    waves = synthetic_waves(reads)
    waves["v(q0)"] = [VDD / 2] * len(waves["time"])
    errors = macro_check.count_errors(waves, VDD, reads)
    assert sum(errors.values()) == len(reads)


def test_run_stopping_early_cannot_pass():
    reads = macro_pattern.expected_reads()
    sleep_start = min(read[1] for read in reads if read[4] == "sleep")
    waves = synthetic_waves(reads, stop_ns=sleep_start - 10)
    errors = macro_check.count_errors(waves, VDD, reads)
    assert errors["sleep"] == 256


def test_request_with_rdy_low_counts_wrong():
    reads = macro_pattern.expected_reads()
    waves = synthetic_waves(reads, rdy=0.0)
    errors = macro_check.count_errors(waves, VDD, reads)
    assert sum(errors.values()) == 768


def run_check(*arguments):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "macro_check.py"), *arguments],
        capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    reads = macro_pattern.expected_reads()
    path = tmp_path / "macro.txt"
    write_waves(path, synthetic_waves(reads))
    result = run_check("--waves", str(path), "--vdd", "1.8")
    assert result.returncode == 0
    assert "errors = 0" in result.stdout
    assert "sleep_errors = 0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_check("--waves", str(tmp_path / "absent.txt"), "--vdd", "1.8")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "macro.txt"
    path.write_text("time v(rdy)\n0 1.8\n1e-9 abc\n")
    result = run_check("--waves", str(path), "--vdd", "1.8")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "macro.txt"
    path.write_text("time v(rdy)\n0 1.8\n1e-9 1.8\n")
    result = run_check("--waves", str(path), "--vdd", "1.8")
    assert result.returncode != 0
    assert "lack v(q0)" in result.stderr


def test_cosim_log_clean_run_prints_figures(tmp_path):
    path = tmp_path / "macro.txt"
    write_waves(path, synthetic_waves(macro_pattern.expected_reads()))
    log = tmp_path / "run.log"
    log.write_text("Override trtol to 7 for xspice 'A' devices\nTotal analysis time (seconds) = 600.1\n")
    result = run_check("--waves", str(path), "--vdd", "1.8", "--cosim", "--log", str(log))
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout


def test_logic_that_did_not_load_fails(tmp_path):
    path = tmp_path / "macro.txt"
    write_waves(path, synthetic_waves(macro_pattern.expected_reads()))
    log = tmp_path / "run.log"
    log.write_text("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 21/0.\n")
    result = run_check("--waves", str(path), "--vdd", "1.8", "--cosim", "--log", str(log))
    assert result.returncode != 0
    assert "did not load" in result.stderr


def test_missing_cosim_log_fails(tmp_path):
    path = tmp_path / "macro.txt"
    write_waves(path, synthetic_waves(macro_pattern.expected_reads()))
    result = run_check("--waves", str(path), "--vdd", "1.8", "--cosim", "--log", str(tmp_path / "none.log"))
    assert result.returncode != 0
    assert "cannot read the run's log" in result.stderr


def test_missing_supply_fails(tmp_path):
    path = tmp_path / "macro.txt"
    path.write_text("time v(rdy)\n0 1.8\n1e-9 1.8\n")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "macro_check.py"), "--waves", str(path)],
        capture_output=True, text=True, env=environment)
    assert result.returncode != 0



MIXED_BODY = ".include benches/macro_body_mixed.spice"


def deck_settings(name, body=MIXED_BODY):
    """The .option line and the .tran fields other than the stop time of a bench deck."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        lines = handle.read().splitlines()
    options = [line.split()[1:] for line in lines if line.lower().startswith(".option")]
    tran = [line.split() for line in lines if line.lower().startswith(".tran")]
    assert len(options) == 1 and len(tran) == 1, name
    assert body in lines, name
    fields = tran[0]
    return sorted(options[0]), fields[1], fields[3:]


def control_settings(name):
    """The control section's set lines of a bench deck."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return [line for line in handle.read().splitlines() if line.startswith("set xtrtol")]


def test_refinement_deck_runs_the_bench_options():
    assert deck_settings("macro_refine.sp") == deck_settings("macro.sp")
    assert control_settings("macro_refine.sp") == control_settings("macro.sp")


def test_mixed_decks_copy_the_logic_and_read_the_mixed_top():
    for name in ("macro.sp", "macro_refine.sp", "macro_refine_tight.sp", "macro_refine_fine.sp"):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            lines = handle.read().splitlines()
        assert ".include build/mixed/sram16x16_mixed.spice" in lines, name
        assert "shell cp $ROOT/build/mixed/sram_ctrl_logic.vvp sram_ctrl_logic.vvp" in lines, name


def test_full_deck_runs_the_whole_controller_at_the_reference():
    options, step, rest = deck_settings("macro_full.sp", ".include benches/macro_body.spice")
    assert "bypass=0" in options and step == "0.05n" and rest == ["0", "0.05n"]


def test_logic_clock_crosses_with_the_stimulus_clock():
    with open(os.path.join(ROOT, "benches", "macro_body_mixed.spice")) as handle:
        text = handle.read()
    phase = float(re.search(r"init_phase=([0-9.]+)", text).group(1))
    frequency = float(re.search(r"freq_array=\[([0-9.e+]+) ", text).group(1))
    assert frequency == pytest.approx(1e9 / macro_pattern.CLOCK_NS)
    # d_osc rises where its phase passes 180 degrees, checked by hand in ngspice 45
    first_rise = ((180.0 - phase) % 360.0) / 360.0 * macro_pattern.CLOCK_NS
    assert first_rise == pytest.approx(macro_pattern.FIRST_RISE_NS + macro_pattern.EDGE_NS / 2, abs=1e-6)


def test_clock_stop_changes_only_the_clock():
    running = macro_pattern.stimulus().splitlines()
    still = macro_pattern.stimulus(clock_stop=True).splitlines()
    assert [line for line in running if "clk" not in line.lower()] == \
        [line for line in still if "clk" not in line.lower() and not line.startswith("* held low")]
    assert "Rclk clk_src CLK 50" in still
    assert any(line.startswith("Bclk clk_src 0 v=v(clk_run)*v(clk_gate)") for line in still)


def test_clock_stops_low_after_the_footer_and_restarts_before_sleep_falls():
    _, times = macro_pattern.schedule()
    stop, restart = macro_pattern.clock_stop_window()
    asleep = times["power_stop"]
    assert asleep + 2 * macro_pattern.SLOT_NS <= stop < asleep + 2 * macro_pattern.SLOT_NS + macro_pattern.CLOCK_NS
    assert times["sleep_power_start"] > stop and times["sleep_power_stop"] < restart
    assert times["sleep_fall"] - 2 * macro_pattern.CLOCK_NS < restart < times["sleep_fall"]
    # each gate edge sits in a low phase of CLK, away from both clock edges
    for time in (stop, restart):
        phase = (time - macro_pattern.FIRST_RISE_NS) % macro_pattern.CLOCK_NS
        assert macro_pattern.CLOCK_NS / 2 + 2 * macro_pattern.EDGE_NS < phase < macro_pattern.CLOCK_NS - macro_pattern.EDGE_NS


def test_clock_stop_option_writes_the_gated_clock(tmp_path):
    output = tmp_path / "still.spice"
    macro_pattern.main(["--clock-stop", "-o", str(output)])
    assert "Vclk_gate clk_gate 0 pwl(0 1 1402.400n 1 1402.600n 0 3342.400n 0 3342.600n 1)" in output.read_text()


def test_tight_refinement_deck():
    options, step, rest = deck_settings("macro_refine_tight.sp")
    assert "bypass=0" in options
    assert not any(option.startswith("trtol") for option in options)
    assert rest == ["0", "0.05n"]


def test_reads_after_wake_follow_the_slots_from_rdy():
    # The gated ring restarts at the first CLK rising edge after SLEEP falls, and
    # RDY rises just after the sixth, a slot boundary.
    _, times = macro_pattern.schedule()
    rise_ns = macro_pattern.FIRST_RISE_NS + 0.1
    first_edge = rise_ns + macro_pattern.CLOCK_NS * math.ceil((times["sleep_fall"] - rise_ns) / macro_pattern.CLOCK_NS)
    rdy_boundary = first_edge + 5 * macro_pattern.CLOCK_NS
    wake_reads = [read[0] for read in macro_pattern.expected_reads() if read[4] == "sleep"]
    assert min(wake_reads) >= rdy_boundary + macro_pattern.SLOT_NS
    for request_ns in wake_reads:
        slots = (request_ns - rdy_boundary) / macro_pattern.SLOT_NS
        assert slots == pytest.approx(round(slots), abs=1e-6)
