#!/usr/bin/env python3
"""Hold and read noise margins from the butterfly that the snm and rnm benches write."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402
import load_line  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUTTERFLY = "butterfly.txt"
BENCH_DECK = "run.sp"
HALVES_FOLDER = "halves"
HALVES_CELL = os.path.join(ROOT, "spice", "sram_cell.spice")
HALVES_SECONDS = 300

# the fine sweeps' step in the bench, so that a coarse sweep written in their place is refused
FINE_STEP = 0.01

# the butterfly's input step
SWEEP_STEP = 2e-3

# sweep checks
SWEEP_SHARE = 0.02
MIN_POINTS = 50
MIN_STEP = 1e-4
FALL_TOLERANCE = 1e-6

# the butterfly's source-line copy against the solved level, before any crowbar current
LEVEL_TOLERANCE = 1e-3


class ButterflyError(Exception):
    pass


def read_butterfly(path, extra=()):
    """The swept input and the two half-cell outputs as three lists, then any extra columns."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error.strerror}")
    if not any(line.strip() for line in lines):
        raise ButterflyError(f"{path} is empty")

    names = [dc_check.vector_name(name) for name in lines[0].split()]
    wanted = ["in", "out_a", "out_b", *extra]
    if missing := [name for name in wanted if name not in names]:
        raise ButterflyError(f"{path}: the header lacks {', '.join(missing)} (it names {' '.join(names)})")
    columns = {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ButterflyError(f"{path}:{number}: {len(fields)} values for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(map(math.isfinite, values)):
            raise ButterflyError(f"{path}:{number}: a value is not finite")
        for name in wanted:
            columns[name].append(values[names.index(name)])
    if len(columns["in"]) < MIN_POINTS:
        raise ButterflyError(f"{path} holds {len(columns['in'])} points, fewer than {MIN_POINTS}")
    return tuple(columns[name] for name in wanted)


def rotated(points):
    """Points (x, y) turned by 45 degrees: u along x - y, v along x + y."""
    root = math.sqrt(2)
    return [((x - y) / root, (x + y) / root) for x, y in points]


def interpolate(knots, u):
    """v at u on a polyline whose u rises strictly."""
    low, high = 0, len(knots) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if knots[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = knots[low], knots[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(sweep, out_a, out_b, vdd):
    """Sides in volts of the largest squares in the upper-left and lower-right lobes.

    Curve A is out_a against the input and curve B is the input against out_b. Turned by 45
    degrees, the diagonal gap between them at one u is the diagonal of the largest square whose
    corners touch both curves there, so each lobe's side is its largest gap over sqrt(2). The
    diagonal x = y parts the lobes. A lobe that is gone has no gap of its own sign on its side,
    and its side is the closest approach there, negative.
    """
    if not len(sweep) == len(out_a) == len(out_b):
        raise ButterflyError("the three columns differ in length")

    # Points closer than MIN_STEP to the last one kept are dropped. A ramp in transient starts
    # with tiny steps, where microvolt wiggles would otherwise read as a rising curve.
    kept = [(sweep[0], out_a[0], out_b[0])]
    for index, point in enumerate(zip(sweep, out_a, out_b)):
        if point[0] < kept[-1][0] - FALL_TOLERANCE:
            raise ButterflyError(f"the swept input falls at point {index + 1} ({point[0]:.6f} V)")
        if point[0] >= kept[-1][0] + MIN_STEP:
            kept.append(point)
    low, high = kept[0][0], kept[-1][0]
    if low > SWEEP_SHARE * vdd or high < (1 - SWEEP_SHARE) * vdd:
        raise ButterflyError(f"the sweep runs from {low:.3f} V to {high:.3f} V, not 0 to VDD ({vdd:g} V)")

    curve_a = rotated((x, a) for x, a, _ in kept)
    curve_b = rotated((b, x) for x, _, b in kept)[::-1]
    for name, curve in (("A", curve_a), ("B", curve_b)):
        if any(later[0] <= earlier[0] for earlier, later in zip(curve, curve[1:])):
            raise ButterflyError(f"curve {name} is not an inverting transfer curve (its output rises faster than its input somewhere)")

    start = max(curve_a[0][0], curve_b[0][0])
    stop = min(curve_a[-1][0], curve_b[-1][0])
    if stop <= start:
        raise ButterflyError("the two curves share no range of x - y")
    grid = sorted({u for u, _ in curve_a + curve_b if start <= u <= stop} | {start, stop})
    gaps = [(u, interpolate(curve_a, u) - interpolate(curve_b, u)) for u in grid]

    upper_left = max([gap for u, gap in gaps if u <= 0] or [-math.inf])
    lower_right = max([-gap for u, gap in gaps if u >= 0] or [-math.inf])
    if not (math.isfinite(upper_left) and math.isfinite(lower_right)):
        raise ButterflyError("the curves do not reach both sides of the diagonal")
    return upper_left / math.sqrt(2), lower_right / math.sqrt(2)


def margin(sweep, out_a, out_b, vdd):
    """The signed noise margin in volts: the smaller lobe."""
    return min(lobes(sweep, out_a, out_b, vdd))


def sleep_level(folder, vdd):
    """The higher of the two gmin sweeps' crossings, the worse for hold."""
    return max(load_line.bench_levels(folder, vdd, FINE_STEP))


def bench_header(folder):
    """Models, corner, temperature, seed and supply of the run, as its deck begins."""
    path = os.path.join(folder, BENCH_DECK)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error.strerror}")
    header = []
    for line in lines:
        if line.split()[:2] == [".include", "cells.spice"]:
            break
        header.append(line)
    else:
        raise ButterflyError(f"{path} has no line that includes the run's cells")
    cards = [line.split()[0].lower() for line in header if line.strip()]
    for card in (".temp", ".include"):
        if card not in cards:
            raise ButterflyError(f"the header of {path} lacks {card}")
    return header


def halves_deck(header, level, vdd):
    """The two halves of one cell with the loop cut, swept at the source-line level."""
    return "\n".join([
        "sram16x16 hold butterfly: one cell's two halves at the source line's sleep level",
        *header,
        f".include {HALVES_CELL}",
        "Vdd VDD 0 {vdd}",
        f"Vsl sl_src 0 {level:.6f}",
        "Rsl sl_src SL 10",
        "Vhwl hwl_src 0 0",
        "Rhwl hwl_src HWL 1k",
        "Vhbl hbl_src 0 {vdd}",
        "Rhbl hbl_src HBL 1k",
        "Rhblb hbl_src HBLB 1k",
        "Vin in_src 0 0",
        "Rin in_src IN 1k",
        "XA IN OUT_A HBL HWL VDD SL 0 sram_half",
        "XB IN OUT_B HBLB HWL VDD SL 0 sram_half",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option abstol=1e-18",
        "option gmin=1e-20",
        f"dc vin 0 {vdd:.6f} {SWEEP_STEP:g}",
        f"wrdata {BUTTERFLY} v(in) v(out_a) v(out_b) v(sl)",
        "rusage time",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# ngspice's start-up for the halves' deck: one thread, and the kit's models read as the bench reads them
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def run_halves(folder, level, vdd):
    """Run the halves' deck in a folder of the run and bring its butterfly up beside the bench's files."""
    work = os.path.join(folder, HALVES_FOLDER)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "halves.sp"), "w") as handle:
        handle.write(halves_deck(bench_header(folder), level, vdd))
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    output = os.path.join(work, BUTTERFLY)
    if os.path.exists(output):
        os.remove(output)
    try:
        with open(os.path.join(work, "halves.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "halves.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=HALVES_SECONDS)
    except FileNotFoundError:
        raise ButterflyError("ngspice is not on the path")
    except subprocess.TimeoutExpired:
        raise ButterflyError(f"the halves' deck ran over {HALVES_SECONDS} s")
    if result.returncode != 0:
        raise ButterflyError(f"the halves' deck exited with {result.returncode}; see {work}/halves.log")
    if not os.path.exists(output):
        raise ButterflyError(f"the halves' deck wrote no {BUTTERFLY}; see {work}/halves.log")
    os.replace(output, os.path.join(folder, BUTTERFLY))


def check_butterfly_level(source_line, level):
    """The butterfly's source line starts at the sleep level that the solves give."""
    if abs(source_line[0] - level) > LEVEL_TOLERANCE:
        raise ButterflyError(f"the butterfly ran at {source_line[0] * 1e3:.1f} mV on its source line, "
                             f"not at the sleep level of {level * 1e3:.1f} mV")


def main(argv):
    usage = "usage: snm.py hold|read (run as a post script, with SIGNOFF_DIR and SIGNOFF_VDD set)"
    if len(argv) != 1 or argv[0] not in ("hold", "read"):
        print(f"snm.py: {usage}", file=sys.stderr)
        return 2
    mode = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        print(f"snm.py: SIGNOFF_DIR and SIGNOFF_VDD must be set; {usage}", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        print(f"snm.py: SIGNOFF_VDD is {vdd_text!r}, not a positive voltage", file=sys.stderr)
        return 2

    try:
        path = os.path.join(folder, BUTTERFLY)
        if mode == "hold":
            level = sleep_level(folder, vdd)
            run_halves(folder, level, vdd)
            sweep, out_a, out_b, source_line = read_butterfly(path, extra=["sl"])
            check_butterfly_level(source_line, level)
        else:
            level = None
            sweep, out_a, out_b = read_butterfly(path)
        value = margin(sweep, out_a, out_b, vdd)
    except (dc_check.DcError, load_line.LoadLineError, ButterflyError) as error:
        print(f"snm.py {mode}: {error}", file=sys.stderr)
        return 1

    print(f"{mode}_mv = {value * 1e3:.2f}")
    if level is not None:
        print(f"vsl_mv = {level * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
