#!/usr/bin/env python3
"""Access schedule of the macro bench: writes its stimulus and lists its expected reads."""

import argparse
import math
import sys

WORDS = 16
BITS = 16
CLOCK_NS = 10.0
SLOT_NS = 2 * CLOCK_NS

# clock edges: the source starts its rise at 5 ns, so rising edges cross VDD/2 near 5.1 ns + 10k
FIRST_RISE_NS = 5.0
EDGE_NS = 0.2
RESET_RELEASE_NS = 22.5

# RST_N released before the rising edge at 25 ns: the synchroniser passes it at 35 ns,
# the ring's first boundary is 55 ns, where RDY rises, and the first slot that accepts
# a request starts at the second rising edge after that, 75 ns
FIRST_SLOT_NS = FIRST_RISE_NS + 0.1 + 7 * CLOCK_NS

# inputs move this long before a boundary, so setup and hold are both about half a slot
INPUT_LEAD_NS = 4.0

SLEEP_NS = 2000.0
# sleep power is averaged over the middle microsecond asleep
SLEEP_POWER_NS = 1000.0
# after SLEEP falls we wait this long before the first request; the wake bench
# takes the earliest access
WAKE_MARGIN_NS = 100.0

CHECKERBOARD = 0x5555


def word_pattern(address, inverse=False):
    """Checkerboard: even words 0x5555, odd words 0xAAAA, the inverse swaps them."""
    word = CHECKERBOARD if address % 2 == 0 else CHECKERBOARD ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def schedule():
    """Return the slots (operation, address, data, group) and the key times in ns."""
    slots = []
    for address in range(WORDS):
        slots.append(("write", address, word_pattern(address), "fill"))
    for address in range(WORDS):
        slots.append(("read", address, word_pattern(address), "active"))

    power_first = len(slots)
    for address in range(WORDS):
        slots.append(("write", address, word_pattern(address, True), "power"))
        slots.append(("read", address, word_pattern(address, True), "active"))
    power_last = len(slots)

    # SLEEP is first seen at the boundary of the last read above, which must still be
    # served; the write one slot later sees RDY low and must be ignored
    sleep_slot = len(slots) - 1
    slots.append(("write", 0, 0xFFFF, "ignored"))

    times = {
        "power_start": slot_time(power_first),
        "power_stop": slot_time(power_last),
        # the sleep state machine sees SLEEP as it was at the boundary before, so a rise
        # between the two boundaries before the last read is first seen at that read
        "sleep_rise": slot_time(sleep_slot) - 2 * CLOCK_NS - 7.5,
        "sleep_fall": slot_time(sleep_slot + 1) + SLEEP_NS + 2.5,
    }
    # ASLEEP is set at the boundary after the last served request
    middle = (slot_time(sleep_slot + 1) + times["sleep_fall"]) / 2
    times["sleep_power_start"] = middle - SLEEP_POWER_NS / 2
    times["sleep_power_stop"] = middle + SLEEP_POWER_NS / 2

    first_after = len(slots)
    while slot_time(first_after) < times["sleep_fall"] + WAKE_MARGIN_NS:
        first_after += 1
    slots.extend([("idle", 0, 0, "sleep")] * (first_after - len(slots)))
    for address in range(WORDS):
        slots.append(("read", address, word_pattern(address, True), "sleep"))
    slots.append(("idle", 0, 0, "tail"))
    times["stop"] = slot_time(len(slots)) + 5.0
    return slots, times


def slot_time(index):
    return FIRST_SLOT_NS + SLOT_NS * index


def expected_reads():
    """(request time, sample time, address, word, group) of every read that is checked."""
    slots, _ = schedule()
    return reads_of(slots, slot_time)


def reads_of(slots, slot_time):
    """The checked reads of a list of slots that start at slot_time(index)."""
    reads = []
    for index, (operation, address, data, group) in enumerate(slots):
        if operation == "read":
            # Q is valid at the next boundary and held through the next slot
            reads.append((slot_time(index), slot_time(index + 1) + 5.0, address, data, group))
    return reads


def pwl(points, edge_ns=EDGE_NS):
    """A PWL body from (time ns, level 0/1) steps, each edge centred on its time."""
    text = ["0 {}".format("{vdd}" if points[0][1] else "0")]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        start = time - edge_ns / 2
        text.append(f"{start:.3f}n {'{vdd}' if level else '0'}")
        text.append(f"{start + edge_ns:.3f}n {'{vdd}' if new else '0'}")
        level = new
    # continuation lines keep every line short
    rows = [" ".join(text[i:i + 8]) for i in range(0, len(text), 8)]
    return "\n+ ".join(rows)


def pin_levels():
    """Each input pin's steps as lists of (time ns, level)."""
    slots, times = schedule()
    return slot_pin_levels(slots, slot_time, RESET_RELEASE_NS,
                           [(0, 0), (times["sleep_rise"], 1), (times["sleep_fall"], 0)])


def slot_pin_levels(slots, slot_time, reset_release_ns, sleep_steps):
    """Each input pin's steps for a list of slots, with RST_N and SLEEP as given."""
    levels = {"CEN": [(0, 1)], "WEN": [(0, 1)]}
    for bit in range(4):
        levels[f"A{bit}"] = [(0, 0)]
    for bit in range(BITS):
        levels[f"D{bit}"] = [(0, 0)]

    for index, (operation, address, data, _) in enumerate(slots):
        change = slot_time(index) - INPUT_LEAD_NS
        levels["CEN"].append((change, 0 if operation != "idle" else 1))
        levels["WEN"].append((change, 0 if operation == "write" else 1))
        for bit in range(4):
            levels[f"A{bit}"].append((change, (address >> bit) & 1))
        for bit in range(BITS):
            levels[f"D{bit}"].append((change, (data >> bit) & 1))

    levels["RST_N"] = [(0, 0), (reset_release_ns, 1)]
    levels["SLEEP"] = sleep_steps
    return levels


def clock_stop_window():
    """(stop, restart) in ns of a clock held low while asleep, both inside a low phase."""
    slots, times = schedule()
    asleep = slot_time(next(k for k, slot in enumerate(slots) if slot[3] == "ignored"))
    # the footer is off one slot after ASLEEP is set; the gate moves mid-way through a low phase
    low_middle = FIRST_RISE_NS + 0.75 * CLOCK_NS
    stop = low_middle + CLOCK_NS * math.ceil((asleep + 2 * SLOT_NS - low_middle) / CLOCK_NS)
    restart = low_middle + CLOCK_NS * math.floor((times["sleep_fall"] - CLOCK_NS - low_middle) / CLOCK_NS)
    return stop, restart


def stimulus(clock_stop=False):
    _, times = schedule()
    lines = [
        "* Generated by scripts/macro_pattern.py; do not edit, run the generator again.",
        "* macro bench stimulus: checkerboard, inverse with reads, SLEEP beside a read, 2 us asleep, read back",
        f".param t_power_start={times['power_start']:.3f}n t_power_stop={times['power_stop']:.3f}n",
        f".param t_sleep_start={times['sleep_power_start']:.3f}n t_sleep_stop={times['sleep_power_stop']:.3f}n",
        f".param t_stop={times['stop']:.3f}n",
        "",
        "* clock, 100 MHz",
    ]
    pulse = (f"pulse(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_NS}n {EDGE_NS}n "
             f"{CLOCK_NS / 2 - EDGE_NS}n {CLOCK_NS}n)")
    if clock_stop:
        stop, restart = clock_stop_window()
        lines += [
            f"* held low from {stop:.1f} to {restart:.1f} ns, while asleep",
            f"Vclk clk_run 0 {pulse}",
            f"Vclk_gate clk_gate 0 pwl(0 1 {stop - EDGE_NS / 2:.3f}n 1 {stop + EDGE_NS / 2:.3f}n 0 "
            f"{restart - EDGE_NS / 2:.3f}n 0 {restart + EDGE_NS / 2:.3f}n 1)",
            "Bclk clk_src 0 v=v(clk_run)*v(clk_gate)",
        ]
    else:
        lines.append(f"Vclk clk_src 0 {pulse}")
    lines += [
        "Rclk clk_src CLK 50",
        "",
        "* pins, each through 500 ohm",
    ]
    for pin, points in pin_levels().items():
        lines.append(f"V{pin.lower()} {pin.lower()}_src 0 pwl({pwl(points)})")
        lines.append(f"R{pin.lower()} {pin.lower()}_src {pin} 500")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--clock-stop", action="store_true", help="hold CLK low while asleep")
    args = parser.parse_args(argv)
    try:
        with open(args.output, "w") as handle:
            handle.write(stimulus(args.clock_stop))
    except OSError as error:
        sys.exit(f"macro_pattern: cannot write {args.output}: {error.strerror}")


if __name__ == "__main__":
    main()
