"""Checks shared by the DC benches: every cell holds its state, and the two gmin solves agree."""

import re

ROWS = 16
COLUMNS = 16

# a cell holds when its nodes are this far apart, as a share of VDD - VSSV
HOLD_SHARE = 0.8

VOLTAGE_LIMIT = 5e-3
CURRENT_SHARE = 0.05


class DcError(Exception):
    pass


def vector_name(name):
    """Lower case, with v() stripped: 'V(xcore.vssv)' -> 'xcore.vssv'."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_solve(path):
    """One operating point written by wrdata: a header of names and one row of values."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise DcError(f"cannot read {path}: {error.strerror}")
    if len(lines) != 2:
        raise DcError(f"{path}: expected a header and one row of values, found {len(lines)} lines")

    names = [vector_name(name) for name in lines[0].split()]
    fields = lines[1].split()
    if len(names) != len(fields):
        raise DcError(f"{path}: {len(fields)} values for {len(names)} names")
    values = {}
    for name, field in zip(names, fields):
        try:
            value = float(field)
        except ValueError:
            raise DcError(f"{path}: {name} is not a number ({field!r})")
        if name in values and values[name] != value:
            raise DcError(f"{path}: {name} appears twice with different values")
        values[name] = value
    return values


def cell_node(values, cell, node):
    """A cell's node as the schematic names it (xcore.xr0c0.q) or as the flat extraction does (xcore.xr0c0_q)."""
    for name in (f"{cell}.{node}", f"{cell}_{node}"):
        if name in values:
            return values[name]
    raise KeyError(f"{cell}.{node}")


def checkerboard_high(row, column):
    """True where the checkerboard stores Q high."""
    return (row + column) % 2 == 0


def check_cells(values, vdd, prefix="xcore", source_line="vssv", rows=ROWS, columns=COLUMNS):
    """Raise DcError unless every cell holds the checkerboard with a full split."""
    if source_line not in values:
        raise DcError(f"the solve lacks {source_line}")
    swing = vdd - values[source_line]
    if swing <= 0:
        raise DcError(f"{source_line} at {values[source_line]:.3f} V is not below VDD")

    wrong = []
    for row in range(rows):
        for column in range(columns):
            cell = f"{prefix}.xr{row}c{column}"
            try:
                q, qb = cell_node(values, cell, "q"), cell_node(values, cell, "qb")
            except KeyError:
                raise DcError(f"the solve lacks the nodes of {cell}")
            split = q - qb if checkerboard_high(row, column) else qb - q
            if split < HOLD_SHARE * swing:
                wrong.append(f"r{row}c{column} ({split * 1e3:.0f} mV)")
    if wrong:
        raise DcError(f"{len(wrong)} cells do not hold their state: " + ", ".join(wrong[:8]))
    return rows * columns


def compare_solves(low, high, node="vssv", currents=()):
    """Raise DcError when the higher gmin moves the node or any current too far."""
    for name in [node, *currents]:
        for label, values in (("low", low), ("high", high)):
            if name not in values:
                raise DcError(f"the {label} gmin solve lacks {name}")

    shift = abs(high[node] - low[node])
    if shift > VOLTAGE_LIMIT:
        raise DcError(f"{node} moves by {shift * 1e3:.1f} mV between the two gmin solves")

    for name in currents:
        reference = abs(low[name])
        if reference == 0:
            raise DcError(f"{name} is zero in the low gmin solve")
        change = abs(high[name] - low[name]) / reference
        if change > CURRENT_SHARE:
            raise DcError(f"{name} moves by {change * 100:.1f} % between the two gmin solves")
    return shift


def check_pair(low, high, vdd, node="vssv", currents=()):
    """Both gmin solves hold every cell and agree; returns the node's voltage in the low solve."""
    for label, values in (("low", low), ("high", high)):
        try:
            check_cells(values, vdd, source_line=node)
        except DcError as error:
            raise DcError(f"{label} gmin solve: {error}")
    compare_solves(low, high, node=node, currents=currents)
    return low[node]
