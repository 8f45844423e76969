"""The source line's DC sleep level as the zero crossing of the current in a source that forces it."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dc_check  # noqa: E402

SWEEP = "v-sweep"
FORCE = "vforce#branch"
SOURCE_LINE = "vssv"
# the rail under the array's sources, when the bench holds VSSV at ground and moves the rest,
# and the level as the bench writes it in a sweep without node voltages
RAIL = "rail"
LEVEL = "level"
# the snm bench's total hold current, written as a node voltage to ground
HELD = "held"

# A hold that carries more than this at a judged point kept a cell that may not hold by itself.
HOLD_LIMIT = 1e-18

# the sweeps that the snm and wake benches write in their run folders
COARSE_SWEEP = "sweep_coarse.txt"
LOW_SWEEP = "sweep_low.txt"
HIGH_SWEEP = "sweep_high.txt"

# Below about a femtoamp the current sits at the solver's floor and is interpolated
# linearly; above it asinh is logarithmic, so a current that spans decades over one
# step still gives a crossing close to the true one.
CURRENT_SCALE = 1e-15

# the two gmin sweeps must agree on the level
AGREEMENT = 5e-3

MIN_POINTS = 3


class LoadLineError(Exception):
    pass


def vector_name(name):
    """As dc_check names vectors, with a source's current i(vforce) as vforce#branch."""
    name = dc_check.vector_name(name)
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_sweep(path):
    """A .dc sweep written by wrdata (one scale column, vector names in the header) as columns.

    A sweep run downwards is turned round, so the levels always rise.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise LoadLineError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise LoadLineError(f"{path} is empty")

    names = [vector_name(name) for name in lines[0].split()]
    for name in (SWEEP, FORCE):
        if name not in names:
            raise LoadLineError(f"{path}: the header lacks {name}")

    # wrdata writes the sweep once as the scale and again among all vectors
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise LoadLineError(f"{path}:{number}: {len(fields)} values for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoadLineError(f"{path}:{number}: not a number in {line.strip()[:60]!r}")
        if not all(map(math.isfinite, values)):
            raise LoadLineError(f"{path}:{number}: a value is not finite")
        row = {}
        for name, value in zip(names, values):
            if row.setdefault(name, value) != value:
                raise LoadLineError(f"{path}:{number}: {name} appears twice with different values")
        for name, value in row.items():
            columns[name].append(value)

    if RAIL in columns:
        columns = referred_to_rail(columns, path)
    elif LEVEL in columns:
        columns[SWEEP] = list(columns[LEVEL])
    levels = columns[SWEEP]
    if len(levels) < MIN_POINTS:
        raise LoadLineError(f"{path} holds {len(levels)} points, fewer than {MIN_POINTS}")
    if all(later < earlier for earlier, later in zip(levels, levels[1:])):
        columns = {name: values[::-1] for name, values in columns.items()}
    elif any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise LoadLineError(f"{path}: the forced level turns back or repeats")
    return columns


def referred_to_rail(columns, path):
    """Node voltages taken from the rail, and the level as VSSV above it."""
    if SOURCE_LINE not in columns:
        raise LoadLineError(f"{path}: the header names {RAIL} but lacks {SOURCE_LINE}")
    rail = columns[RAIL]
    referred = {}
    for name, values in columns.items():
        if name in (SWEEP, HELD) or "#" in name or name.startswith("m."):
            referred[name] = values
        else:
            referred[name] = [value - base for value, base in zip(values, rail)]
    referred[SWEEP] = list(referred[SOURCE_LINE])
    return referred


def crossing(levels, currents, scale=CURRENT_SCALE, first=False):
    """The level where the current crosses zero, and the index of the point just below it.

    The current may fall or rise through zero. It must cross once in the range: none means
    the range misses the level, and more than one means the sweep is not a clean load line.
    With first set, the lowest crossing is taken and later ones are not judged.
    """
    if len(levels) != len(currents) or len(levels) < 2:
        raise LoadLineError("a crossing needs at least two points with a current each")

    signs = [(current > 0) - (current < 0) for current in currents]
    brackets = []
    for index in range(len(levels) - 1):
        if signs[index] == 0:
            brackets.append(index)
        elif signs[index] * signs[index + 1] < 0:
            brackets.append(index)
    if signs[-1] == 0:
        brackets.append(len(levels) - 1)
    if not brackets:
        raise LoadLineError(f"the current does not cross zero between {levels[0] * 1e3:.1f} and "
                            f"{levels[-1] * 1e3:.1f} mV (it runs from {currents[0]:.3g} to {currents[-1]:.3g} A)")
    if len(brackets) > 1 and not first:
        where = ", ".join(f"{levels[index] * 1e3:.1f}" for index in brackets[:6])
        raise LoadLineError(f"the current crosses zero {len(brackets)} times, near {where} mV")

    index = brackets[0]
    if signs[index] == 0:
        return levels[index], index
    low = math.asinh(currents[index] / scale)
    high = math.asinh(currents[index + 1] / scale)
    share = low / (low - high)
    return levels[index] + share * (levels[index + 1] - levels[index]), index


def point(columns, index):
    return {name: values[index] for name, values in columns.items()}


def sweep_level(columns, vdd, label="sweep", max_step=None, held=False):
    """The crossing of one sweep, once every cell holds its state at both bracketing points.

    The array's current falls and the clamp's rises with the level, so their difference must
    move the same way at every step; a solve that stopped short of the femtoamps breaks that.
    Every point is checked for the cells. A cell lost below the crossing refuses the sweep; one lost above
    it, where the sweep only runs on past the level, is not the array's sleep state. With held set, the
    bench's holds must carry nothing at the same points, so that every cell held by itself.
    """
    if SOURCE_LINE not in columns:
        raise LoadLineError(f"the {label} lacks {SOURCE_LINE}")
    if held and HELD not in columns:
        raise LoadLineError(f"the {label} lacks {HELD}, the current of the cells' holds")
    levels = columns[SWEEP]
    widest = max(later - earlier for earlier, later in zip(levels, levels[1:]))
    if max_step is not None and widest > max_step * (1 + 1e-6):
        raise LoadLineError(f"the {label} steps by up to {widest * 1e3:.1f} mV, more than {max_step * 1e3:.1f} mV")
    for number, (forced, node) in enumerate(zip(columns[SWEEP], columns[SOURCE_LINE]), start=1):
        if abs(forced - node) > 1e-6:
            raise LoadLineError(f"the {label}'s source line is at {node * 1e3:.3f} mV at point {number}, "
                                f"not at the forced {forced * 1e3:.3f} mV")

    currents = columns[FORCE]
    steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
    if not (all(step < 0 for step in steps) or all(step > 0 for step in steps)):
        turn = next(index for index in range(1, len(steps)) if steps[index] * steps[0] <= 0) + 1
        raise LoadLineError(f"the {label}'s current turns back at {columns[SWEEP][turn] * 1e3:.1f} mV, "
                            f"so it is no clean load line")

    level, index = crossing(columns[SWEEP], currents)
    last = min(index + 1, len(columns[SWEEP]) - 1)
    for number in range(last + 1):
        try:
            dc_check.check_cells(point(columns, number), vdd, source_line=SOURCE_LINE)
        except dc_check.DcError as error:
            raise LoadLineError(f"the {label} at {columns[SWEEP][number] * 1e3:.1f} mV "
                                f"(crossing at {level * 1e3:.1f} mV): {error}")
        if held and not abs(columns[HELD][number]) <= HOLD_LIMIT:
            raise LoadLineError(f"the {label} at {columns[SWEEP][number] * 1e3:.1f} mV "
                                f"(crossing at {level * 1e3:.1f} mV): the cells' holds carry "
                                f"{columns[HELD][number]:.3g} A, so a hold and not the cell kept its state")
    return level


def sleep_levels(low_path, high_path, vdd, max_step=None, held=False):
    """The crossings of the two gmin sweeps, once both hold every cell and agree within 5 mV."""
    low = sweep_level(read_sweep(low_path), vdd, "low gmin sweep", max_step, held)
    high = sweep_level(read_sweep(high_path), vdd, "high gmin sweep", max_step, held)
    if abs(high - low) > AGREEMENT:
        raise LoadLineError(f"the two gmin sweeps cross at {low * 1e3:.1f} and {high * 1e3:.1f} mV, "
                            f"more than {AGREEMENT * 1e3:.0f} mV apart")
    return low, high


def bench_levels(folder, vdd, max_step):
    """The crossings of a bench's two fine sweeps, with its cells held, as sleep_levels gives them.

    The coarse sweep only places the fine ones about its lowest crossing, as the bench does,
    but a coarse sweep without one is the clearer reason when the fine ones have none.
    """
    coarse = read_sweep(os.path.join(folder, COARSE_SWEEP))
    crossing(coarse[SWEEP], coarse[FORCE], first=True)
    return sleep_levels(os.path.join(folder, LOW_SWEEP), os.path.join(folder, HIGH_SWEEP), vdd,
                        max_step=max_step, held=True)


def main(argv):
    if len(argv) != 3:
        print("usage: load_line.py LOW_SWEEP HIGH_SWEEP VDD", file=sys.stderr)
        return 2
    try:
        vdd = float(argv[2])
        low, high = sleep_levels(argv[0], argv[1], vdd)
    except ValueError:
        print(f"load_line.py: VDD {argv[2]!r} is not a number", file=sys.stderr)
        return 2
    except LoadLineError as error:
        print(f"load_line.py: {error}", file=sys.stderr)
        return 1
    print(f"vsl_low_mv = {low * 1e3:.2f}")
    print(f"vsl_high_mv = {high * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
