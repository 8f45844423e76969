#!/usr/bin/env python3
"""Compare the edges and Q values of two runs of the macro bench refinement."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_check  # noqa: E402
import macro_pattern  # noqa: E402

SIGNALS = ["v(rdy)", "v(xdut.wl0)", "v(xdut.we)", "v(xdut.sae)"] + [
    f"v(q{bit})" for bit in range(macro_pattern.BITS)
]
TOLERANCE_PS = 20.0


class CompareError(Exception):
    pass


def edges(times, values, threshold):
    """(time, +1 rising or -1 falling) at every crossing of threshold, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold) == (after < threshold):
            continue
        share = (threshold - before) / (after - before)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        found.append((time, 1 if after > before else -1))
    return found


def edge_offsets(reference, candidate, vdd, signals=SIGNALS):
    """Each signal's edge times in the candidate less those in the reference, in seconds; a differing edge list raises."""
    for waves, role in ((reference, "reference"), (candidate, "candidate")):
        for name in ["time"] + list(signals):
            if name not in waves:
                raise CompareError(f"the {role} waveforms lack {name}")

    offsets = {}
    for name in signals:
        first = edges(reference["time"], reference[name], vdd / 2)
        second = edges(candidate["time"], candidate[name], vdd / 2)
        if not first:
            raise CompareError(f"{name} never crosses VDD/2 in the reference, so nothing is compared")
        if len(first) != len(second):
            raise CompareError(f"{name}: {len(first)} edges in the reference, {len(second)} in the candidate")
        for (time_a, sense_a), (time_b, sense_b) in zip(first, second):
            if sense_a != sense_b:
                raise CompareError(
                    f"{name}: edge at {time_a * 1e9:.3f} ns rises in one run and falls in the other"
                )
        offsets[name] = [time_b - time_a for (time_a, _), (time_b, _) in zip(first, second)]
    return offsets


def edge_differences(reference, candidate, vdd, signals=SIGNALS):
    """Worst edge time difference in seconds for each signal; a differing edge list raises."""
    return {name: max(abs(offset) for offset in offsets)
            for name, offsets in edge_offsets(reference, candidate, vdd, signals).items()}


def q_words(waves, vdd, sample_times, bits=macro_pattern.BITS):
    """The Q word at each sample time (s), with None for a bit between 20 % and 80 % of VDD."""
    words = []
    for time in sample_times:
        word = 0
        for bit in range(bits):
            level = macro_check.value_at(waves["time"], waves[f"v(q{bit})"], time)
            if level is None:
                raise CompareError(f"sample at {time * 1e9:.3f} ns lies outside the simulated time")
            if level > macro_check.HIGH_SHARE * vdd:
                word |= 1 << bit
            elif level >= macro_check.LOW_SHARE * vdd:
                word = None
                break
        words.append(word)
    return words


def read_samples(stop):
    """Sample times (s) of the macro bench's reads that fall before stop (s)."""
    return [sample * 1e-9 for _, sample, _, _, _ in macro_pattern.expected_reads() if sample * 1e-9 <= stop]


def compare(reference, candidate, vdd, sample_times, tolerance_ps=TOLERANCE_PS):
    """(lines to print, passed) for two runs' waveforms."""
    worst = edge_differences(reference, candidate, vdd)
    if not sample_times:
        raise CompareError("no read is sampled within the simulated time")
    words_a = q_words(reference, vdd, sample_times)
    words_b = q_words(candidate, vdd, sample_times)
    if None in words_a:
        raise CompareError("a Q bit of the reference lies between 20 % and 80 % of VDD at a sample")

    lines = []
    for name, seconds in worst.items():
        lines.append(f"{name}: worst edge difference {seconds * 1e12:.1f} ps")
    same = sum(a == b for a, b in zip(words_a, words_b))
    lines.append(f"Q words equal at {same} of {len(sample_times)} read samples")
    overall = max(worst.values()) * 1e12
    lines.append(f"worst_edge_ps = {overall:.1f}")
    passed = overall <= tolerance_ps and same == len(sample_times)
    return lines, passed


def report(reference, candidate, vdd, sample_times):
    """(lines, same) for two benches that may differ in their controller: every edge's offset, Q words and row-select margins."""
    offsets = edge_offsets(reference, candidate, vdd)
    if not sample_times:
        raise CompareError("no read is sampled within the simulated time")
    words_a = q_words(reference, vdd, sample_times)
    words_b = q_words(candidate, vdd, sample_times)

    lines = []
    for name, values in offsets.items():
        picoseconds = [value * 1e12 for value in values]
        lines.append(f"{name}: {len(values)} edges, candidate later by {min(picoseconds):.1f} to "
                     f"{max(picoseconds):.1f} ps, mean {sum(picoseconds) / len(picoseconds):.1f} ps")
    same = sum(a == b and a is not None for a, b in zip(words_a, words_b))
    lines.append(f"Q words equal at {same} of {len(sample_times)} read samples")
    # imported here, because row_select_timing reads its edges from this module
    import row_select_timing

    for waves, role in ((reference, "reference"), (candidate, "candidate")):
        try:
            found = row_select_timing.accesses(waves, vdd)
        except row_select_timing.TimingError as error:
            raise CompareError(f"{role}: {error}")
        timed = [access for access in found if access["margin"] is not None]
        if not timed:
            raise CompareError(f"{role}: no access has a row select that moved before it")
        worst = min(timed, key=lambda access: access["margin"])
        lines.append(f"{role}: last row select settled {worst['margin'] * 1e9:.3f} ns before its word line "
                     f"rose at the closest of {len(timed)} accesses (WL{worst['row']} at {worst['rise'] * 1e9:.3f} ns)")
    return lines, same == len(sample_times)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="wrdata file of the run with tight options")
    parser.add_argument("candidate", help="wrdata file of the run with the options under test")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--tolerance-ps", type=float, default=TOLERANCE_PS)
    parser.add_argument("--offsets", action="store_true",
                        help="report every edge's offset and the row-select margins with no tolerance, "
                             "for two benches whose controllers differ")
    args = parser.parse_args(argv)

    try:
        reference = macro_check.read_waveforms(args.reference)
        candidate = macro_check.read_waveforms(args.candidate)
        stop = min(reference["time"][-1], candidate["time"][-1])
        if args.offsets:
            lines, same = report(reference, candidate, args.vdd, read_samples(stop))
        else:
            lines, passed = compare(reference, candidate, args.vdd, read_samples(stop), args.tolerance_ps)
    except (macro_check.WaveformError, CompareError) as error:
        sys.exit(f"compare_edges: {error}")

    print("\n".join(lines))
    if args.offsets:
        if not same:
            sys.exit("compare_edges: the two benches read different Q words")
        print("edge sequences and Q words agree")
        return
    if not passed:
        sys.exit(f"compare_edges: the runs differ by more than {args.tolerance_ps:g} ps or in Q")
    print("edges and Q words agree")


if __name__ == "__main__":
    main()
