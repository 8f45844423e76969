#!/usr/bin/env python3
"""Wake-up time, first read after wake-up and the DC sleep level that the wake bench starts from."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import load_line  # noqa: E402
from macro_check import WaveformError, read_waveforms, value_at  # noqa: E402
from read_check import crossings, crossings_between, level_is_right, require  # noqa: E402

BITS = 16
WORD = 0x5555
AWAKE_V = 0.05

WAVES = "wake.txt"
RAIL = "v(rail)"
FINE_STEP = 0.01

# The deck interpolates the low gmin crossing itself to set the transient's start, so the
# two must agree to well within a millivolt.
START_TOLERANCE = 0.5e-3


class WakeError(Exception):
    pass


def referred_to_rail(waves):
    """Every node voltage taken from the rail, which the bench holds at minus the sleep level."""
    require(waves, ["time", RAIL])
    rail = waves[RAIL]
    return {name: values if name in ("time", RAIL) else [value - base for value, base in zip(values, rail)]
            for name, values in waves.items()}


def check_start(waves, level):
    """VSSV at the transient's first point must sit at the crossing that the sweeps give."""
    require(waves, ["time", "v(vssv)"])
    start = waves["v(vssv)"][0]
    if abs(start - level) > START_TOLERANCE:
        raise WakeError(f"the transient starts with VSSV at {start * 1e3:.2f} mV, "
                        f"not at the crossing of {level * 1e3:.2f} mV")
    return start


def wake_time(waves, vdd):
    """From SLEEP's 50 % fall to VSSV's last fall through 50 mV before the read slot's P1."""
    require(waves, ["time", "v(sleep)", "v(vssv)", "v(pre_n)"])
    times = waves["time"]

    falls = crossings(times, waves["v(sleep)"], 0.5 * vdd, False)
    if len(falls) != 1:
        raise WakeError(f"SLEEP falls {len(falls)} times, one release expected")
    release = falls[0]

    opens = [time for time in crossings(times, waves["v(pre_n)"], 0.5 * vdd, True) if time > release]
    if not opens:
        raise WakeError("PRE_N never rises after SLEEP falls, so the read slot is missing")
    slot = opens[0]

    vssv = waves["v(vssv)"]
    if value_at(times, vssv, slot) > AWAKE_V:
        raise WakeError(f"VSSV is {value_at(times, vssv, slot) * 1e3:.0f} mV when the read slot opens")
    settles = [time for time in crossings(times, vssv, AWAKE_V, False) if release < time <= slot]
    if not settles:
        raise WakeError(f"VSSV never falls through {AWAKE_V * 1e3:.0f} mV after SLEEP falls")
    return (settles[-1] - release) * 1e9


def read_errors(waves, vdd, word=WORD, bits=BITS):
    """Bits expected minus bits right at the slot end; SO must start at the complement."""
    require(waves, ["time", "v(sae)"] + [f"v(so{bit})" for bit in range(bits)])
    times = waves["time"]

    rises = crossings(times, waves["v(sae)"], 0.5 * vdd, True)
    if len(rises) != 1:
        raise WakeError(f"SAE rises {len(rises)} times, one read expected")
    ends = [time for time in crossings(times, waves["v(sae)"], 0.5 * vdd, False) if time > rises[0]]
    if not ends:
        raise WakeError("SAE never falls, so the read slot does not end")

    right = 0
    for bit in range(bits):
        so = waves[f"v(so{bit})"]
        expected = (word >> bit) & 1
        if not level_is_right(so[0], 1 - expected, vdd):
            raise WakeError(f"SO{bit} does not start at the complement of its data")
        if not crossings_between(times, so, 0.5 * vdd, rises[0], ends[0]):
            continue
        right += level_is_right(value_at(times, so, ends[0]), expected, vdd)
    return bits - right


def figures(folder, vdd):
    """wake_ns, read_errors and the sleep level of the low and high gmin sweeps."""
    try:
        low, high = load_line.bench_levels(folder, vdd, FINE_STEP)
        waves = referred_to_rail(read_waveforms(os.path.join(folder, WAVES)))
        check_start(waves, low)
        return {
            "wake_ns": wake_time(waves, vdd),
            "read_errors": read_errors(waves, vdd),
            "vsl_mv": low * 1e3,
            "vsl_high_mv": high * 1e3,
        }
    except (load_line.LoadLineError, WaveformError) as error:
        raise WakeError(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder with wake.txt and the three sweeps "
                        "(default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wake_check: give --dir or set SIGNOFF_DIR")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            sys.exit("wake_check: give --vdd or set SIGNOFF_VDD to a number")

    try:
        values = figures(folder, vdd)
    except WakeError as error:
        sys.exit(f"wake_check: {error}")

    print(f"wake_ns = {values['wake_ns']:.4f}")
    print(f"read_errors = {values['read_errors']}")
    print(f"vsl_mv = {values['vsl_mv']:.1f}")
    print(f"vsl_high_mv = {values['vsl_high_mv']:.1f}")


if __name__ == "__main__":
    main()
