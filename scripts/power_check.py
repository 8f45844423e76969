#!/usr/bin/env python3
"""Active and sleep power, their split by supply group, and read errors of the power bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import power_pattern  # noqa: E402
from macro_check import WaveformError, count_errors, post_inputs, read_waveforms, value_at  # noqa: E402

LOW_SHARE = 0.2

# vector in power.txt, and the figure's suffix
GROUPS = (
    ("v(power_uw)", "uw"),
    ("v(ctrl_uw)", "ctrl_uw"),
    ("v(array_uw)", "array_uw"),
    ("v(precharge_uw)", "precharge_uw"),
    ("v(sense_uw)", "sense_uw"),
)
GATE_NAMES = ("v(xdut.foot_en)", "v(xdut.xctrl.gated_clock)")


def average(times, values, start, stop):
    """Trapezoidal mean of values over [start, stop], which must lie inside the run."""
    if start >= stop:
        raise WaveformError("an averaging window must end after it starts")
    if start < times[0] or stop > times[-1]:
        raise WaveformError(
            f"the run covers {times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns, "
            f"not {start * 1e9:.1f} to {stop * 1e9:.1f} ns")

    # the window's own ends, then every time point inside it
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))

    area = 0.0
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        area += 0.5 * (value_a + value_b) * (time_b - time_a)
    return area / (stop - start)


def check_asleep(waves, vdd, start, stop):
    """Problems with the sleep state: the footer and the gated clock must stay low."""
    problems = []
    times = waves["time"]
    for name in GATE_NAMES:
        levels = [value_at(times, waves[name], start), value_at(times, waves[name], stop)]
        levels += [value for time, value in zip(times, waves[name]) if start < time < stop]
        highest = max(level for level in levels if level is not None)
        if highest > LOW_SHARE * vdd:
            problems.append(f"{name} reaches {highest:.3f} V in the sleep window")
    return problems


def measure(waves, vdd, times_ns, reads):
    """Figures as (name, value), and the problems that void the sleep figures."""
    required = ["time"] + [name for name, _ in GROUPS] + list(GATE_NAMES)
    for name in required:
        if name not in waves:
            raise WaveformError(f"the waveforms lack {name}")
    times = waves["time"]

    figures = []
    windows = (
        ("active", times_ns["power_start"], times_ns["power_stop"]),
        ("sleep", times_ns["sleep_start"], times_ns["sleep_stop"]),
    )
    for prefix, start_ns, stop_ns in windows:
        for name, suffix in GROUPS:
            value = average(times, waves[name], start_ns * 1e-9, stop_ns * 1e-9)
            figures.append((f"{prefix}_{suffix}", value))

    errors = count_errors(waves, vdd, reads)
    figures.append(("errors", sum(errors.values())))

    problems = check_asleep(waves, vdd, times_ns["sleep_start"] * 1e-9, times_ns["sleep_stop"] * 1e-9)
    return figures, problems


def main(argv=None):
    path, vdd = post_inputs("power_check", "power.txt", argv, __doc__)
    _, times_ns = power_pattern.schedule()

    try:
        figures, problems = measure(read_waveforms(path), vdd, times_ns, power_pattern.expected_reads())
    except WaveformError as error:
        sys.exit(f"power_check: {error}")

    for name, value in figures:
        if name == "errors":
            print(f"errors = {value}")
        elif not (problems and name.startswith("sleep_")):
            print(f"{name} = {value:.4f}")
    if problems:
        for problem in problems:
            print(f"power_check: {problem}", file=sys.stderr)
        sys.exit("power_check: the macro is not asleep in the sleep window, no sleep figure")


if __name__ == "__main__":
    main()
