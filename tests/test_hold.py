"""Tests of the request hold bench's schedule (scripts/hold_pattern.py) and measurement (scripts/hold_check.py)."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import hold_check  # noqa: E402
import hold_pattern  # noqa: E402
import macro_check  # noqa: E402

VDD = 1.8
RAMP_NS = 0.02
# the drivers put the pins this much behind their sources, the clock a little less
CLOCK_LAG_NS = 0.08
PIN_LAG_NS = 0.11
FLOP_SETTLE_NS = 1.5

PINS = (["CEN", "WEN"] + [f"A{bit}" for bit in range(hold_pattern.ADDRESS_BITS)]
        + [f"D{bit}" for bit in range(hold_pattern.BITS)])


def request_bit(request, pin):
    cen, wen, address, word = request
    if pin == "CEN":
        return cen
    if pin == "WEN":
        return wen
    return ((address if pin[0] == "A" else word) >> int(pin[1:])) & 1


def synthetic_waves(hold_of, slots=None, rdy_low_at=None, clock_missing_at=None, pin_lag=PIN_LAG_NS):
    """Pins and flops of a run of the schedule.

    hold_of(pin, rising) gives each pin's true hold at the pins, in ns: a change at least
    that late after the CLK pin's edge is held, an earlier one is taken.
    """
    if slots is None:
        slots, _ = hold_pattern.schedule()
    steps = {pin: [(0.0, request_bit(slots[0]["request"], pin))] for pin in PINS}
    flops = {name: [(0.0, 0)] for name in ["access", "write"]
             + [f"address_{bit}_" for bit in range(hold_pattern.ADDRESS_BITS)]
             + [f"data_{bit}_" for bit in range(hold_pattern.BITS)]}
    clock = [(0.0, 0)]
    times = {0.0}
    # the data flops' content, which a change taken into an earlier write leaves wrong
    content = slots[0]["data_before"]

    for slot in slots:
        boundary = slot["boundary"]
        if clock_missing_at != slot["index"]:
            clock += [(boundary + CLOCK_LAG_NS, 1), (boundary + 5.0, 0)]
        for pin in PINS:
            steps[pin].append((boundary - hold_pattern.SLOT_NS + hold_pattern.SETUP_MOVE_NS,
                               request_bit(slot["request"], pin)))
            steps[pin].append((boundary + slot["delay"] + pin_lag, request_bit(slot["after"], pin)))

        # which pins were taken: each pin's delay at the pins against its hold
        late = slot["delay"] + pin_lag - CLOCK_LAG_NS
        taken = {pin for pin in PINS if request_bit(slot["request"], pin) != request_bit(slot["after"], pin)
                 and late < hold_of(pin, request_bit(slot["after"], pin) == 1)}
        sampled = slot["after"] if taken & {"CEN", "WEN"} else slot["request"]
        access, write, _, word = hold_pattern.held(sampled, content)
        address = 0
        for bit in range(hold_pattern.ADDRESS_BITS):
            source = slot["after"] if f"A{bit}" in taken else slot["request"]
            address |= source[2] & (1 << bit)
        if write:
            word = 0
            for bit in range(hold_pattern.BITS):
                source = slot["after"] if f"D{bit}" in taken else slot["request"]
                word |= source[3] & (1 << bit)
        content = word
        settle = boundary + FLOP_SETTLE_NS
        flops["access"].append((settle, access))
        flops["write"].append((settle, write))
        for bit in range(hold_pattern.ADDRESS_BITS):
            flops[f"address_{bit}_"].append((settle, (address >> bit) & 1))
        for bit in range(hold_pattern.BITS):
            flops[f"data_{bit}_"].append((settle, (word >> bit) & 1))

    waves_steps = {"v(clk)": clock}
    waves_steps.update({f"v({pin.lower()})": points for pin, points in steps.items()})
    waves_steps.update({f"v(xdut.{name})": points for name, points in flops.items()})
    stop = slots[-1]["boundary"] + hold_pattern.SLOT_NS
    waves_steps["v(rdy)"] = [(0.0, 1)] + ([(rdy_low_at, 0)] if rdy_low_at is not None else [])

    for points in waves_steps.values():
        for time, _ in points[1:]:
            times.update({time - RAMP_NS / 2, time + RAMP_NS / 2})
    for slot in slots:
        times.add(slot["boundary"] + hold_pattern.READ_NS)
    times.add(stop)
    grid = sorted(time for time in times if 0.0 <= time <= stop)

    waves = {"time": [time * 1e-9 for time in grid]}
    for name, points in waves_steps.items():
        waves[name] = [VDD * level_at(points, time) for time in grid]
    return waves


def level_at(points, time):
    """A stepped level with RAMP_NS ramps centred on each step."""
    level = points[0][1]
    for step_time, new in points[1:]:
        if time >= step_time + RAMP_NS / 2:
            level = new
        elif time > step_time - RAMP_NS / 2:
            share = (time - (step_time - RAMP_NS / 2)) / RAMP_NS
            return level + share * (new - level)
        else:
            break
    return level


def slots_with_data():
    slots, _ = hold_pattern.schedule()
    return slots


def figures_of(waves):
    slots, _ = hold_pattern.schedule()
    return dict(hold_check.measure(waves, VDD, slots)[0])


def inside(step):
    """A hold just below the step-th delay tried, as the pins see it."""
    return hold_pattern.DELAYS_NS[step] + PIN_LAG_NS - CLOCK_LAG_NS - 0.01


def grid_above(hold):
    """The smallest delay at the pins in the schedule that is at least hold."""
    lag = PIN_LAG_NS - CLOCK_LAG_NS
    return min(delay + lag for delay in hold_pattern.DELAYS_NS if delay + lag >= hold)


def test_schedule_chains_requests_and_data():
    slots, stop = hold_pattern.schedule()
    assert len(slots) == len(hold_pattern.DELAYS_NS) * len(hold_pattern.TESTS)
    assert stop > slots[-1]["boundary"] + hold_pattern.READ_NS
    for slot, following in zip(slots, slots[1:]):
        # each change sets up the next slot's request, and the data flops carry over
        assert slot["after"] == following["request"]
        assert following["data_before"] == slot["kept"][3]
    for slot in slots:
        # where D does not change, a data clock pulse that should not come must show
        if "D" not in slot["pins"]:
            assert slot["request"][3] != slot["data_before"]
        else:
            assert slot["after"][3] == slot["data_before"]
        assert slot["kept"][1] == (slot["test"] in ("cen_rise", "wen_rise"))


def test_stimulus_moves_each_pin_at_the_delay():
    levels = hold_pattern.pin_levels()
    slots, _ = hold_pattern.schedule()
    slot = next(slot for slot in slots if slot["test"] == "cen_rise" and slot["delay"] == hold_pattern.DELAYS_NS[1])
    change = slot["boundary"] + hold_pattern.DELAYS_NS[1]
    assert (change, 1) in levels["CEN"]
    assert (change, 1) in levels["D1"] and (change, 0) in levels["D0"]
    assert (slots[0]["boundary"] - hold_pattern.SLOT_NS + hold_pattern.SETUP_MOVE_NS, 0) in levels["CEN"]
    text = hold_pattern.stimulus()
    assert text.startswith("* Generated by scripts/hold_pattern.py")
    assert "sky130_fd_sc_hd__clkbuf_4" in text and "Cwl15 WL15 0 25f" in text


def test_hold_of_the_data_pins():
    slots = slots_with_data()
    waves = synthetic_waves(lambda pin, *_: inside(2) if pin.startswith("D") else -1.0, slots)
    figures = figures_of(waves)
    assert figures["hold_data_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    # nothing taken: the bound is the smallest delay tried, shown as 0 when below the edge
    assert figures["hold_address_ns"] == pytest.approx(grid_above(-1.0), abs=1e-3)
    assert figures["hold_cen_ns"] == pytest.approx(grid_above(-1.0), abs=1e-3)


def test_the_worst_group_sets_the_hold_in_either_order():
    slots = slots_with_data()
    holds = {"D": inside(1), "A": inside(2)}
    waves = synthetic_waves(lambda pin, *_: holds.get(pin[0] if pin[0] in "AD" else pin, -1.0), slots)
    figures = figures_of(waves)
    assert figures["hold_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_data_ns"] == pytest.approx(grid_above(inside(1)), abs=1e-3)

    holds = {"D": inside(2), "A": inside(1)}
    figures = figures_of(synthetic_waves(lambda pin, *_: holds.get(pin[0] if pin[0] in "AD" else pin, -1.0), slots))
    assert figures["hold_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_address_ns"] == pytest.approx(grid_above(inside(1)), abs=1e-3)


def test_a_hold_before_the_edge_reads_zero():
    # pins that lead the clock: every change tried is held, and the earliest is before the edge
    figures = figures_of(synthetic_waves(lambda pin, *_: -1.0, slots_with_data(),
                                         pin_lag=-hold_pattern.DELAYS_NS[0] - 0.2))
    assert all(value == 0.0 for value in figures.values())


@pytest.mark.parametrize("slow_edge", [True, False])
def test_each_edge_of_a_pin_stands_alone(slow_edge):
    slots = slots_with_data()
    figures = figures_of(synthetic_waves(lambda pin, rising: inside(2) if pin == "D5" and rising == slow_edge else inside(1),
                                         slots))
    assert figures["hold_data_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_address_ns"] == pytest.approx(grid_above(inside(1)), abs=1e-3)


def test_one_late_bit_binds():
    slots = slots_with_data()
    figures = figures_of(synthetic_waves(lambda pin, *_: inside(2) if pin == "D9" else inside(1), slots))
    assert figures["hold_data_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_address_ns"] == pytest.approx(grid_above(inside(1)), abs=1e-3)


@pytest.mark.parametrize("pin, figure", [("CEN", "hold_cen_ns"), ("WEN", "hold_wen_ns")])
def test_hold_of_the_enables(pin, figure):
    slots = slots_with_data()
    figures = figures_of(synthetic_waves(lambda name, *_: inside(2) if name == pin else -1.0, slots))
    assert figures[figure] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    # the write dropped misses its data clock pulse, which counts against D as well
    assert figures["hold_data_ns"] == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert figures["hold_address_ns"] == pytest.approx(grid_above(-1.0), abs=1e-3)


def test_a_data_clock_pulse_in_an_idle_slot_counts_against_cen():
    slots = slots_with_data()
    waves = synthetic_waves(lambda pin, *_: -1.0, slots)
    idle = next(slot for slot in slots if slot["test"] == "cen_fall" and slot["delay"] == hold_pattern.DELAYS_NS[1])
    start, stop = (idle["boundary"] + FLOP_SETTLE_NS) * 1e-9, (idle["boundary"] + 12.0) * 1e-9
    for bit in range(hold_pattern.BITS):
        level = VDD * ((idle["request"][3] >> bit) & 1)
        name = f"v(xdut.data_{bit}_)"
        waves[name] = [level if start <= time <= stop else value for time, value in zip(waves["time"], waves[name])]
    figures = figures_of(waves)
    assert figures["hold_cen_ns"] == pytest.approx(grid_above(hold_pattern.DELAYS_NS[1] + 0.04), abs=1e-3)
    assert figures["hold_data_ns"] == pytest.approx(grid_above(-1.0), abs=1e-3)


def test_a_change_taken_at_the_latest_delay_gives_no_figure():
    slots = slots_with_data()
    with pytest.raises(macro_check.WaveformError, match="still not held"):
        figures_of(synthetic_waves(lambda pin, *_: 5.0 if pin == "D3" else -1.0, slots))


def test_pin_hold_ignores_order():
    results = [(0.1, False), (0.3, True), (0.2, False), (0.25, True), (0.4, True)]
    assert hold_check.pin_hold(results) == (0.25, False)
    assert hold_check.pin_hold(list(reversed(results))) == (0.25, False)
    # a pass below a failure does not count
    assert hold_check.pin_hold([(0.1, True), (0.2, False), (0.3, True)]) == (0.3, False)
    assert hold_check.pin_hold([(0.2, True), (0.1, True)]) == (0.1, True)


def test_crossing_direction_and_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert hold_check.crossing(times, values, 0.5, True, 0.0, 4.0) == pytest.approx(0.5)
    assert hold_check.crossing(times, values, 0.5, False, 0.0, 4.0) == pytest.approx(2.5)
    assert hold_check.crossing(times, values, 0.5, True, 1.0, 4.0) is None


def test_rdy_low_fails():
    slots = slots_with_data()
    waves = synthetic_waves(lambda pin, *_: -1.0, slots, rdy_low_at=slots[10]["boundary"] - 5.0)
    with pytest.raises(macro_check.WaveformError, match="RDY"):
        figures_of(waves)


def test_missing_clock_edge_fails():
    slots = slots_with_data()
    with pytest.raises(macro_check.WaveformError, match="CLK does not rise"):
        figures_of(synthetic_waves(lambda pin, *_: -1.0, slots, clock_missing_at=7))


def test_missing_vector_fails():
    waves = synthetic_waves(lambda pin, *_: -1.0, slots_with_data())
    del waves["v(xdut.data_4_)"]
    with pytest.raises(macro_check.WaveformError, match="lack"):
        figures_of(waves)


def run_check(tmp_path, text):
    path = tmp_path / "hold.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "hold_check.py"),
                           "--waves", str(path), "--vdd", str(VDD)], capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    waves = synthetic_waves(lambda pin, *_: inside(2) if pin == "D0" else -1.0, slots_with_data())
    names = list(waves)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*waves.values())]
    result = run_check(tmp_path, "\n".join(rows) + "\n")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["hold_ns"]) == pytest.approx(grid_above(inside(2)), abs=1e-3)
    assert "binding pin D0 " in result.stderr


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n1e-9 oops\n", "v(clk) time\n0 0\n"])
def test_garbled_or_empty_waves_fail(tmp_path, text):
    result = run_check(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "hold_check.py"),
                             "--waves", str(tmp_path / "none.txt"), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    assert result.returncode != 0
