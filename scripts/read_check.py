#!/usr/bin/env python3
"""Sense time and read errors of the read bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_check import WaveformError, post_inputs, read_waveforms, value_at  # noqa: E402

BITS = 16
LOW_SHARE = 0.2
HIGH_SHARE = 0.8

# word 0 then word 1 of the checkerboard, so every column reads 1 and 0
READ_WORDS = (0x5555, 0xAAAA)


def crossings(times, values, level, rising):
    """Interpolated times at which the values pass level upward (rising) or downward."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def crossings_between(times, values, level, start, stop):
    """Every crossing of level, either way, with start < time <= stop."""
    found = crossings(times, values, level, True) + crossings(times, values, level, False)
    return sorted(time for time in found if start < time <= stop)


def level_is_right(level, bit, vdd):
    if bit:
        return level > HIGH_SHARE * vdd
    return level < LOW_SHARE * vdd


def require(waves, names):
    for name in names:
        if name not in waves:
            raise WaveformError(f"the waveforms lack {name}")


def sense_windows(waves, vdd, count):
    """(rise, fall) of SAE at 50 % for each read; every read must see both edges."""
    times, sae = waves["time"], waves["v(sae)"]
    rises = crossings(times, sae, 0.5 * vdd, True)
    falls = crossings(times, sae, 0.5 * vdd, False)
    if len(rises) != count:
        raise WaveformError(f"SAE rises {len(rises)} times, {count} reads expected")
    windows = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        if fall is None:
            raise WaveformError(f"SAE rises at {rise * 1e9:.3f} ns and never falls")
        windows.append((rise, fall))
    return windows


def judge_reads(waves, vdd, words=READ_WORDS, bits=BITS):
    """Sense delay in s (None without a crossing) and right-or-wrong of every bit read."""
    require(waves, ["time", "v(sae)"] + [f"v(so{bit})" for bit in range(bits)])
    times = waves["time"]
    results = []

    for read, (rise, fall) in enumerate(sense_windows(waves, vdd, len(words))):
        for bit in range(bits):
            so = waves[f"v(so{bit})"]
            expected = (words[read] >> bit) & 1

            # SO is valid from its last crossing while SAE is high
            passes = crossings_between(times, so, 0.5 * vdd, rise, fall)
            delay = passes[-1] - rise if passes else None
            right = level_is_right(value_at(times, so, fall), expected, vdd)
            results.append({"read": read, "bit": bit, "delay": delay, "right": right})
    return results


def summarise(results):
    """Errors, worst delay in ns (None when any bit lacks its crossing or reads wrong), problems."""
    errors = sum(1 for result in results if not result["right"])
    problems = []
    for result in results:
        where = f"read {result['read']}, SO{result['bit']}"
        if result["delay"] is None:
            problems.append(f"{where} has no 50 % crossing while SAE is high")
        elif not result["right"]:
            problems.append(f"{where} ends on the wrong side of 20 %/80 % VDD")
    worst = None
    if not problems:
        worst = max(result["delay"] for result in results) * 1e9
    return errors, worst, problems


def main(argv=None):
    path, vdd = post_inputs("read_check", "read.txt", argv, __doc__)

    try:
        errors, worst, problems = summarise(judge_reads(read_waveforms(path), vdd))
    except WaveformError as error:
        sys.exit(f"read_check: {error}")

    print(f"read_errors = {errors}")
    if problems:
        for problem in problems[:8]:
            print(f"read_check: {problem}", file=sys.stderr)
        sys.exit(f"read_check: no sense time, {len(problems)} bits failed")
    print(f"sense_ns = {worst:.4f}")


if __name__ == "__main__":
    main()
