#!/usr/bin/env python3
"""Wake-up time, first read after wake-up and DC sleep level of the wake bench."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402
from macro_check import WaveformError, read_waveforms, value_at  # noqa: E402
from read_check import crossings, crossings_between, level_is_right, require  # noqa: E402

BITS = 16
WORD = 0x5555
AWAKE_V = 0.05

# the core's ground current, the array's leakage in sleep
LEAK_METER = "vmeter#branch"
SOURCE_LINE = "vssv"


class WakeError(Exception):
    pass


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


def figures(waves_path, low_path, high_path, vdd):
    try:
        low = dc_check.read_solve(low_path)
        high = dc_check.read_solve(high_path)
        level = dc_check.check_pair(low, high, vdd, node=SOURCE_LINE, currents=[LEAK_METER])
        waves = read_waveforms(waves_path)
        return {
            "wake_ns": wake_time(waves, vdd),
            "read_errors": read_errors(waves, vdd),
            "vsl_mv": level * 1e3,
        }
    except (dc_check.DcError, WaveformError) as error:
        raise WakeError(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder with wake.txt, dc_low.txt, dc_high.txt "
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

    paths = [os.path.join(folder, name) for name in ("wake.txt", "dc_low.txt", "dc_high.txt")]
    try:
        values = figures(*paths, vdd)
    except WakeError as error:
        sys.exit(f"wake_check: {error}")

    print(f"wake_ns = {values['wake_ns']:.4f}")
    print(f"read_errors = {values['read_errors']}")
    print(f"vsl_mv = {values['vsl_mv']:.1f}")


if __name__ == "__main__":
    main()
