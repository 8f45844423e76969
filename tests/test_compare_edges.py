"""Tests of scripts/compare_edges.py on piecewise-linear waveforms with known edges."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import compare_edges  # noqa: E402

SCRIPT = ROOT / "scripts" / "compare_edges.py"
VDD = 1.62
RAMP = 100e-12
SPAN = 640e-9


def toggles(edge_times):
    """Every signal starts low and toggles at each time (s), crossing VDD/2 there."""
    return {name: sorted(edge_times.get(name, [])) for name in compare_edges.SIGNALS}


def base_edges():
    times = {name: [50e-9 + 10e-9 * index, 53e-9 + 10e-9 * index] for index, name in enumerate(compare_edges.SIGNALS)}
    # Q bits rise before the first read sample at 420.1 ns and stay high through the others
    for bit in range(16):
        times[f"v(q{bit})"] = [410e-9 + bit * 1e-10]
    return times


def waves_of(edge_times):
    """Waveforms as macro_check reads them, on the union of every signal's break points."""
    signals = toggles(edge_times)
    breaks = {0.0, SPAN}
    for times in signals.values():
        for time in times:
            breaks.update((time - RAMP / 2, time + RAMP / 2))
    grid = sorted(breaks)
    waves = {"time": grid}
    for name, times in signals.items():
        values = []
        for point in grid:
            level = 0.0
            for index, time in enumerate(times):
                start = time - RAMP / 2
                if point <= start:
                    break
                share = min(1.0, (point - start) / RAMP)
                low, high = (0.0, VDD) if index % 2 == 0 else (VDD, 0.0)
                level = low + share * (high - low)
            values.append(level)
        waves[name] = values
    return waves


def write_waves(path, waves):
    names = list(waves)
    lines = [" ".join(names)]
    for row in zip(*(waves[name] for name in names)):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted(name, delta, edges=None):
    edges = edges or base_edges()
    edges[name] = [time + delta for time in edges[name]]
    return edges


SAMPLES = [420.1e-9, 440.1e-9]


def test_known_edges():
    found = compare_edges.edges(*[waves_of(base_edges())[key] for key in ("time", "v(xdut.we)")], VDD / 2)
    assert [(round(time * 1e12), sense) for time, sense in found] == [(70000, 1), (73000, -1)]


def test_small_shift_passes_with_its_size():
    lines, passed = compare_edges.compare(
        waves_of(base_edges()), waves_of(shifted("v(xdut.sae)", 12e-12)), VDD, SAMPLES
    )
    assert passed
    assert "v(xdut.sae): worst edge difference 12.0 ps" in lines
    assert "worst_edge_ps = 12.0" in lines


@pytest.mark.parametrize("order", [0, 1])
def test_shift_of_25_ps_refused_in_both_orders(order):
    runs = [waves_of(base_edges()), waves_of(shifted("v(q7)", 25e-12))]
    lines, passed = compare_edges.compare(runs[order], runs[1 - order], VDD, SAMPLES)
    assert not passed
    assert "v(q7): worst edge difference 25.0 ps" in lines


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_shifts_in_both_orders(order):
    edges = shifted("v(rdy)", 8e-12, shifted("v(rdy)", -3e-12))
    edges["v(rdy)"][1] -= 11e-12
    runs = [waves_of(base_edges()), waves_of(edges)]
    lines, passed = compare_edges.compare(runs[order], runs[1 - order], VDD, SAMPLES)
    assert passed
    assert "v(rdy): worst edge difference 6.0 ps" in lines


@pytest.mark.parametrize("order", [0, 1])
def test_swapped_edges_refused_in_both_orders(order):
    # SAE takes WL0's edges and WL0 takes SAE's
    edges = base_edges()
    edges["v(xdut.wl0)"], edges["v(xdut.sae)"] = edges["v(xdut.sae)"], edges["v(xdut.wl0)"]
    runs = [waves_of(base_edges()), waves_of(edges)]
    lines, passed = compare_edges.compare(runs[order], runs[1 - order], VDD, SAMPLES)
    assert not passed
    assert "v(xdut.wl0): worst edge difference 20000.0 ps" in lines


def test_inverted_signal_refused():
    edges = base_edges()
    inverted = waves_of(edges)
    inverted["v(xdut.sae)"] = [VDD - value for value in inverted["v(xdut.sae)"]]
    with pytest.raises(compare_edges.CompareError, match="rises in one run and falls in the other"):
        compare_edges.compare(waves_of(edges), inverted, VDD, SAMPLES)


@pytest.mark.parametrize("order", [0, 1])
def test_extra_edge_refused(order):
    edges = base_edges()
    edges["v(q3)"] = edges["v(q3)"] + [500e-9, 501e-9]
    runs = [waves_of(base_edges()), waves_of(edges)]
    with pytest.raises(compare_edges.CompareError, match="edges in the reference"):
        compare_edges.compare(runs[order], runs[1 - order], VDD, SAMPLES)


def test_q_word_difference_refused():
    # a bit that dips to 60 % of VDD at the second sample in the candidate only
    candidate = waves_of(base_edges())
    index = candidate["time"].index(SPAN)
    candidate["time"].insert(index, 440.1e-9)
    for name in compare_edges.SIGNALS:
        candidate[name].insert(index, candidate[name][index - 1])
    candidate["v(q5)"][index] = 0.6 * VDD
    lines, passed = compare_edges.compare(waves_of(base_edges()), candidate, VDD, SAMPLES)
    assert not passed
    assert "Q words equal at 1 of 2 read samples" in lines


def test_signal_that_never_switches_fails():
    edges = base_edges()
    edges["v(xdut.we)"] = []
    with pytest.raises(compare_edges.CompareError, match="never crosses"):
        compare_edges.compare(waves_of(edges), waves_of(edges), VDD, SAMPLES)


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments), "--vdd", str(VDD)], capture_output=True, text=True
    )


def test_script_passes_equal_runs(tmp_path):
    reference = write_waves(tmp_path / "tight.txt", waves_of(base_edges()))
    candidate = write_waves(tmp_path / "bench.txt", waves_of(shifted("v(q0)", 4e-12)))
    result = run_script(reference, candidate)
    assert result.returncode == 0, result.stderr
    assert "worst_edge_ps = 4.0" in result.stdout
    assert "Q words equal at 11 of 11 read samples" in result.stdout


def test_script_refuses_a_shift(tmp_path):
    reference = write_waves(tmp_path / "tight.txt", waves_of(base_edges()))
    candidate = write_waves(tmp_path / "bench.txt", waves_of(shifted("v(q0)", 25e-12)))
    result = run_script(candidate, reference)
    assert result.returncode != 0
    assert "differ" in result.stderr


def test_script_missing_signal_fails(tmp_path):
    waves = waves_of(base_edges())
    del waves["v(xdut.sae)"]
    reference = write_waves(tmp_path / "tight.txt", waves_of(base_edges()))
    candidate = write_waves(tmp_path / "bench.txt", waves)
    result = run_script(reference, candidate)
    assert result.returncode != 0
    assert "lack v(xdut.sae)" in result.stderr


def test_script_garbled_file_fails(tmp_path):
    reference = write_waves(tmp_path / "tight.txt", waves_of(base_edges()))
    garbled = tmp_path / "bench.txt"
    garbled.write_text(reference.read_text().replace("e-", "x-", 1).replace("\n", "\n1 2\n", 1))
    result = run_script(reference, garbled)
    assert result.returncode != 0
    assert "compare_edges:" in result.stderr


def test_script_missing_file_fails(tmp_path):
    reference = write_waves(tmp_path / "tight.txt", waves_of(base_edges()))
    result = run_script(reference, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_offsets_carry_their_sign():
    late = compare_edges.edge_offsets(waves_of(base_edges()), waves_of(shifted("v(xdut.sae)", 30e-12)), VDD)
    early = compare_edges.edge_offsets(waves_of(base_edges()), waves_of(shifted("v(xdut.sae)", -30e-12)), VDD)
    assert late["v(xdut.sae)"] == pytest.approx([30e-12, 30e-12], abs=1e-13)
    assert early["v(xdut.sae)"] == pytest.approx([-30e-12, -30e-12], abs=1e-13)
    assert late["v(rdy)"] == pytest.approx([0.0, 0.0], abs=1e-13)


def with_selects(waves):
    """Row 0 selected from 55 ns on, before WL0 first rises at 60 ns, the other rows idle."""
    for row in range(16):
        waves[f"v(xdut.xctrl.row_select_{row}_)"] = [VDD if row == 0 and time >= 55e-9 else 0.0
                                                    for time in waves["time"]]
        if row:
            waves[f"v(xdut.wl{row})"] = [0.0 for _ in waves["time"]]
    return waves


def test_offsets_report(tmp_path):
    reference = write_waves(tmp_path / "a.txt", with_selects(waves_of(base_edges())))
    candidate = write_waves(tmp_path / "b.txt", with_selects(waves_of(shifted("v(xdut.we)", 400e-12))))
    result = subprocess.run([sys.executable, SCRIPT, reference, candidate, "--vdd", str(VDD), "--offsets"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "v(xdut.we): 2 edges, candidate later by 400.0 to 400.0 ps" in result.stdout
    equal = re.search(r"Q words equal at (\d+) of (\d+)", result.stdout)
    assert equal and equal.group(1) == equal.group(2) != "0"


def test_offsets_report_refuses_different_words(tmp_path):
    reference = write_waves(tmp_path / "a.txt", with_selects(waves_of(base_edges())))
    candidate = write_waves(tmp_path / "b.txt", with_selects(waves_of(shifted("v(q3)", 20e-9))))
    result = subprocess.run([sys.executable, SCRIPT, reference, candidate, "--vdd", str(VDD), "--offsets"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "different Q words" in result.stderr
