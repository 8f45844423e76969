#!/usr/bin/env python3
"""Hold of the requests at the CLK pin, from the request hold bench's flop levels."""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hold_pattern  # noqa: E402
from macro_check import WaveformError, post_inputs, read_waveforms, value_at  # noqa: E402

HIGH_SHARE = 0.8
LOW_SHARE = 0.2
# a pin's or the clock's crossing is looked for this far either side of its source edge
SEARCH_NS = 1.0

GROUPS = ("address", "data", "cen", "wen")
EDGES = {True: "rising", False: "falling"}


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given direction."""
    for index in range(max(1, bisect.bisect_left(times, start)), len(times)):
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            if start <= time <= stop:
                return time
    return None


def logic_level(waves, name, time, vdd):
    """1, 0, or None for a level between the thresholds."""
    level = value_at(waves["time"], waves[name], time)
    if level is None:
        raise WaveformError(f"{name} is not simulated at {time * 1e9:.2f} ns")
    if level > HIGH_SHARE * vdd:
        return 1
    if level < LOW_SHARE * vdd:
        return 0
    return None


def flop_names(group):
    if group == "address":
        return [f"v(xdut.address_{bit}_)" for bit in range(hold_pattern.ADDRESS_BITS)]
    return [f"v(xdut.data_{bit}_)" for bit in range(hold_pattern.BITS)]


def observations(waves, vdd, slots):
    """(group, pin and edge, delay at the pins in ns, held) for every pin that a slot changes."""
    names = ["time", "v(clk)", "v(cen)", "v(wen)", "v(rdy)", "v(xdut.access)", "v(xdut.write)"]
    names += [f"v(a{bit})" for bit in range(hold_pattern.ADDRESS_BITS)]
    names += [f"v(d{bit})" for bit in range(hold_pattern.BITS)]
    names += flop_names("address") + flop_names("data")
    for name in names:
        if name not in waves:
            raise WaveformError(f"the waveforms lack {name}")
    times = waves["time"]
    half = vdd / 2

    found = []
    for slot in slots:
        boundary = slot["boundary"] * 1e-9
        change = boundary + slot["delay"] * 1e-9
        window = SEARCH_NS * 1e-9
        if logic_level(waves, "v(rdy)", boundary - window, vdd) != 1:
            raise WaveformError(f"RDY is not high before the boundary at {slot['boundary']:.2f} ns")
        clock = crossing(times, waves["v(clk)"], half, True, boundary - window, boundary + window)
        if clock is None:
            raise WaveformError(f"CLK does not rise near {slot['boundary']:.2f} ns")
        read = boundary + hold_pattern.READ_NS * 1e-9

        def pin_delay(name, rising):
            time = crossing(times, waves[name], half, rising, change - window, change + window)
            if time is None:
                raise WaveformError(f"{name} does not move near {change * 1e9:.2f} ns")
            return (time - clock) * 1e9

        access, write, address, word = slot["kept"]
        request, after = slot["request"], slot["after"]
        for group, pin, field in (("address", "a", 2), ("data", "d", 3)):
            if pin.upper() not in slot["pins"]:
                continue
            for bit, flop in enumerate(flop_names(group)):
                old, new = (request[field] >> bit) & 1, (after[field] >> bit) & 1
                if old == new:
                    continue
                delay = pin_delay(f"v({pin}{bit})", new > old)
                held = logic_level(waves, flop, read, vdd) == (slot["kept"][field] >> bit) & 1
                found.append((group, f"{pin.upper()}{bit} {EDGES[new > old]}", delay, held))

        # The enable's own flops, and the data flops where D stays, which must keep
        # what they held before the boundary: an earlier slot may have left them
        # wrong. A data clock pulse missed where D changes counts against D above.
        enable = next(pin for pin in slot["pins"] if pin in ("CEN", "WEN"))
        field = {"CEN": 0, "WEN": 1}[enable]
        delay = pin_delay(f"v({enable.lower()})", after[field] > request[field])
        expected = [("v(xdut.access)", access), ("v(xdut.write)", write)]
        if "D" not in slot["pins"]:
            expected += [(flop, logic_level(waves, flop, boundary - window, vdd)) for flop in flop_names("data")]
        held = all(level is not None and logic_level(waves, name, read, vdd) == level for name, level in expected)
        found.append((enable.lower(), f"{enable} {EDGES[after[field] > request[field]]}", delay, held))
    return found


def pin_hold(results):
    """Smallest delay held above every delay not held, from a pin's (delay, held) list.

    Returns (hold, bounded), where bounded says that every delay tried was held, so
    the hold is at most the smallest delay tried.
    """
    if not results:
        raise WaveformError("no change of this pin was tried")
    failed = [delay for delay, held in results if not held]
    if not failed:
        return min(delay for delay, _ in results), True
    latest = max(failed)
    later = [delay for delay, held in results if held and delay > latest]
    if not later:
        raise WaveformError(f"a change {latest:.3f} ns after the edge is still not held, "
                            "the latest delay that the bench tries")
    return min(later), False


def measure(waves, vdd, slots):
    """Figures as (name, value) and notes on the pins that bind each group."""
    found = observations(waves, vdd, slots)
    figures = []
    notes = []
    worst = None
    for group in GROUPS:
        # each pin's rising and falling changes apart, since a flop holds them apart
        pins = sorted({pin for entry_group, pin, _, _ in found if entry_group == group})
        if not pins:
            raise WaveformError(f"no change of the {group} pins was tried")
        holds = []
        for pin in pins:
            results = [(delay, held) for entry_group, name, delay, held in found
                       if entry_group == group and name == pin]
            hold, bounded = pin_hold(results)
            holds.append((hold, pin, bounded))
        hold, pin, bounded = max(holds)
        # a hold before the edge reads 0, where the window starts
        figures.append((f"hold_{group}_ns", max(0.0, hold)))
        notes.append(f"{group}: {'at most ' if bounded else ''}{hold:.3f} ns, binding pin {pin}")
        if worst is None or hold > worst:
            worst = hold
    figures.insert(0, ("hold_ns", max(0.0, worst)))
    for group, pin, delay, held in found:
        if not held:
            notes.append(f"not held: {pin}, {delay:.3f} ns after the CLK pin's edge")
    return figures, notes


def main(argv=None):
    path, vdd = post_inputs("hold_check", "hold.txt", argv, __doc__)
    slots, _ = hold_pattern.schedule()
    try:
        figures, notes = measure(read_waveforms(path), vdd, slots)
    except WaveformError as error:
        sys.exit(f"hold_check: {error}")
    for note in notes:
        print(f"hold_check: {note}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
