#!/usr/bin/env python3
"""Time from the last row select settling to the word line rising, for each access of a macro run."""

import argparse
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compare_edges  # noqa: E402
import macro_check  # noqa: E402

ROWS = 16
SETTLE_SHARE = 0.1


def word_line(row):
    return f"v(xdut.wl{row})"


def row_select(row):
    return f"v(xdut.xctrl.row_select_{row}_)"


WRITE_ENABLE = "v(xdut.we)"
SIGNALS = [WRITE_ENABLE] + [word_line(row) for row in range(ROWS)] + [row_select(row) for row in range(ROWS)]


class TimingError(Exception):
    pass


def pulses(times, values, threshold):
    """(rise, fall) times of every high pulse through threshold; fall is None if it never ends."""
    found = []
    rise = None
    for time, sense in compare_edges.edges(times, values, threshold):
        if sense > 0:
            rise = time
        elif rise is not None:
            found.append((rise, time))
            rise = None
    if rise is not None:
        found.append((rise, None))
    return found


def settle_time(times, values, start, stop, final, band):
    """Last entry into final +- band within (start, stop]; None if the signal stayed inside."""
    last_outside = None
    for index, time in enumerate(times):
        if time <= start:
            continue
        if time > stop:
            break
        if abs(values[index] - final) > band:
            last_outside = index
    if last_outside is None:
        return None
    if last_outside + 1 >= len(times) or times[last_outside + 1] > stop:
        return stop

    # interpolate to the band's edge between the last point outside and the next one
    before, after = values[last_outside], values[last_outside + 1]
    edge = final + band if before > final else final - band
    share = (edge - before) / (after - before) if after != before else 1.0
    share = min(max(share, 0.0), 1.0)
    return times[last_outside] + share * (times[last_outside + 1] - times[last_outside])


def accesses(waves, vdd):
    """One dict per word-line pulse, in time order, with its row select settling."""
    for name in ["time"] + SIGNALS:
        if name not in waves:
            raise TimingError(f"the waveforms lack {name}")
    times = waves["time"]
    half = vdd / 2
    band = SETTLE_SHARE * vdd

    found = []
    for row in range(ROWS):
        for rise, fall in pulses(times, waves[word_line(row)], half):
            found.append({"row": row, "rise": rise, "fall": fall})
    if not found:
        raise TimingError("no word line rises through VDD/2, so there is no access to time")
    found.sort(key=lambda access: access["rise"])

    previous_fall = times[0]
    for access in found:
        if access["fall"] is None:
            raise TimingError(f"WL{access['row']} rises at {access['rise'] * 1e9:.3f} ns and never falls")
        rise, fall = access["rise"], access["fall"]
        enable = macro_check.value_at(times, waves[WRITE_ENABLE], (rise + fall) / 2)
        access["kind"] = "write" if enable > half else "read"
        access["width"] = fall - rise

        # the selects' levels as the word line falls are the ones this access used
        latest, latest_row = None, None
        for row in range(ROWS):
            values = waves[row_select(row)]
            final = macro_check.value_at(times, values, fall)
            settled = settle_time(times, values, previous_fall, fall, final, band)
            if settled is not None and (latest is None or settled > latest):
                latest, latest_row = settled, row
        access["settled"] = latest
        access["select"] = latest_row
        access["margin"] = None if latest is None else rise - latest

        first = bisect.bisect_left(times, rise)
        last = bisect.bisect_right(times, fall)
        access["others_peak"] = max(
            (max(waves[word_line(row)][first:last], default=0.0) for row in range(ROWS) if row != access["row"]),
            default=0.0,
        )
        previous_fall = max(previous_fall, fall)
    return found


def report(found):
    """Lines to print: one for each access, then the summary figures."""
    lines = []
    for number, access in enumerate(found, 1):
        head = f"{number:2d} {access['kind']:5s} WL{access['row']:<2d} rises {access['rise'] * 1e9:8.3f} ns"
        if access["margin"] is None:
            settle = "no row select moved since the previous access"
        else:
            settle = (f"last select row_select_{access['select']}_ settled {access['settled'] * 1e9:8.3f} ns, "
                      f"{access['margin'] * 1e9:6.3f} ns before")
        lines.append(f"{head}, {settle}, high {access['width'] * 1e9:.3f} ns, "
                     f"other word lines at most {access['others_peak']:.3f} V")

    timed = [access for access in found if access["margin"] is not None]
    lines.append(f"accesses = {len(found)}")
    lines.append(f"writes = {sum(access['kind'] == 'write' for access in found)}")
    lines.append(f"reads = {sum(access['kind'] == 'read' for access in found)}")
    for kind in ("write", "read"):
        margins = [access for access in timed if access["kind"] == kind]
        if margins:
            worst = min(margins, key=lambda access: access["margin"])
            lines.append(f"worst_{kind}_settle_margin_ns = {worst['margin'] * 1e9:.3f}"
                         f" (WL{worst['row']} at {worst['rise'] * 1e9:.3f} ns)")
    lines.append(f"narrowest_word_line_ns = {min(access['width'] for access in found) * 1e9:.3f}")
    lines.append(f"other_word_line_peak_v = {max(access['others_peak'] for access in found):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file with WE, WL0 to WL15 and the 16 row selects")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        sys.exit("row_select_timing: --vdd must be positive")

    try:
        found = accesses(macro_check.read_waveforms(args.waves), args.vdd)
    except (macro_check.WaveformError, TimingError) as error:
        sys.exit(f"row_select_timing: {error}")
    print("\n".join(report(found)))


if __name__ == "__main__":
    main()
