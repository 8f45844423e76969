#!/usr/bin/env python3
"""Sleep ratio, leakage per bit and V_SL from the leak bench's four operating points."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402
import load_line  # noqa: E402

BITS = 256
METER = "vmeter#branch"

# The cells start from one-sided holds whose total current the deck writes as the node
# held. A hold that carries current means a cell that did not hold by itself, and its
# current would flow through the meter as leakage.
HELD = load_line.HELD
HOLD_LIMIT = load_line.HOLD_LIMIT


def figures(directory, vdd):
    solves = {}
    for state in ("on", "off"):
        for gmin in ("low", "high"):
            solve = dc_check.read_solve(os.path.join(directory, f"{state}_{gmin}.txt"))
            if HELD not in solve:
                raise dc_check.DcError(f"footer {state}, {gmin} gmin solve: no hold current ({HELD})")
            if not abs(solve[HELD]) <= HOLD_LIMIT:
                raise dc_check.DcError(f"footer {state}, {gmin} gmin solve: the cells' holds carry "
                                       f"{solve[HELD]:.3e} A, so some cell did not hold by itself")
            solves[state, gmin] = solve
        try:
            dc_check.check_pair(solves[state, "low"], solves[state, "high"], vdd, currents=[METER])
        except dc_check.DcError as error:
            raise dc_check.DcError(f"footer {state}: {error}")

    active = solves["on", "low"][METER]
    sleep = solves["off", "low"][METER]
    if active <= 0 or sleep <= 0:
        raise dc_check.DcError(f"the array's current must flow out of its ground pin "
                               f"(footer on {active:.3e} A, off {sleep:.3e} A)")
    return {
        "sleep_ratio": sleep / active,
        "sleep_pa_per_bit": sleep / BITS * 1e12,
        "vsl_mv": solves["off", "low"]["vssv"] * 1e3,
        "active_na": active * 1e9,
        "sleep_na": sleep * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.directory or args.vdd is None:
        parser.error("give the run folder and VDD, or set SIGNOFF_DIR and SIGNOFF_VDD")

    try:
        result = figures(args.directory, float(args.vdd))
    except dc_check.DcError as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
