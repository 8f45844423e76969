#!/usr/bin/env python3
"""Count the macro bench's read errors from the waveforms it wrote."""

import argparse
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_pattern  # noqa: E402

# what ngspice prints when the controller's logic did not load into d_cosim
COSIM_FAILURES = ("mismatched XSPICE/co-simulator", "d_cosim failed", "Cannot open shared library", "cp: cannot")

LOW_SHARE = 0.2
HIGH_SHARE = 0.8
RDY_LEAD_NS = 1.0


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line must name time and the vectors")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    return dict(zip(names, columns))


def value_at(times, values, time):
    """Linear interpolation; None outside the simulated time."""
    if time < times[0] or time > times[-1]:
        return None
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    before, after = index - 1, index
    share = (time - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


def count_errors(waves, vdd, reads, bits=macro_pattern.BITS):
    """Bits expected minus bits read correct, in total and by group."""
    for name in ["time", "v(rdy)"] + [f"v(q{bit})" for bit in range(bits)]:
        if name not in waves:
            raise WaveformError(f"the waveforms lack {name}")
    times = waves["time"]
    expected = {}
    correct = {}

    for request_ns, sample_ns, _, word, group in reads:
        expected[group] = expected.get(group, 0) + bits
        correct.setdefault(group, 0)
        ready = value_at(times, waves["v(rdy)"], (request_ns - RDY_LEAD_NS) * 1e-9)
        if ready is None or ready < HIGH_SHARE * vdd:
            continue
        for bit in range(bits):
            level = value_at(times, waves[f"v(q{bit})"], sample_ns * 1e-9)
            if level is None:
                continue
            if (word >> bit) & 1:
                correct[group] += level > HIGH_SHARE * vdd
            else:
                correct[group] += level < LOW_SHARE * vdd

    return {group: expected[group] - correct[group] for group in expected}


def check_cosim_log(path):
    """Raise WaveformError when the run's log shows that the logic simulation did not load."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read the run's log {path}: {error.strerror}")
    for line in text.splitlines():
        if any(failure in line for failure in COSIM_FAILURES):
            raise WaveformError(f"the controller's logic did not load: {line.strip()}")


def post_inputs(program, file_name, argv=None, description=None):
    """Waveform path and VDD from the arguments, or from signoff's run folder and supply."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--waves", help=f"wrdata file (default: $SIGNOFF_DIR/{file_name})")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    path = args.waves
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.exit(f"{program}: give --waves or set SIGNOFF_DIR")
        path = os.path.join(folder, file_name)
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            sys.exit(f"{program}: give --vdd or set SIGNOFF_VDD to a number")
    return path, vdd


def main(argv=None):
    # the co-simulation's own flags; the waveform and supply ones go to post_inputs
    parser = argparse.ArgumentParser(description=__doc__, add_help=False)
    parser.add_argument("--cosim", action="store_true", help="the bench runs the controller's logic in Icarus")
    parser.add_argument("--log", help="with --cosim, the run's ngspice log, checked for a logic simulation "
                                      "that did not load (default: $SIGNOFF_DIR/run.log)")
    cosim, rest = parser.parse_known_args(argv)
    path, vdd = post_inputs("macro_check", "macro.txt", rest, __doc__)
    if cosim.cosim:
        log = cosim.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                sys.exit("macro_check: give --log or set SIGNOFF_DIR")
            log = os.path.join(folder, "run.log")
        try:
            check_cosim_log(log)
        except WaveformError as error:
            sys.exit(f"macro_check: {error}")

    try:
        errors = count_errors(read_waveforms(path), vdd, macro_pattern.expected_reads())
    except WaveformError as error:
        sys.exit(f"macro_check: {error}")

    print(f"errors = {sum(errors.values())}")
    print(f"sleep_errors = {errors['sleep']}")


if __name__ == "__main__":
    main()
