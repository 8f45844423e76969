import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dc_check  # noqa: E402
import gen_core  # noqa: E402


def holds(text):
    return re.findall(r"^Bhold_r(\d+)c(\d+) VDD xcore\.xr(\d+)c(\d+)\.(q|qb) I = ", text, re.MULTILINE)


def test_every_hold_sits_on_the_checkerboards_high_node():
    found = holds(gen_core.checkerboard_hold(16, 16))
    assert len(found) == 256
    for row, column, node_row, node_column, node in found:
        assert (row, column) == (node_row, node_column)
        high = dc_check.checkerboard_high(int(row), int(column))
        assert node == ("q" if high else "qb")
    assert ("0", "0", "0", "0", "q") in found and ("0", "1", "0", "1", "qb") in found


def test_hold_pushes_only_below_its_threshold():
    # the gap is share * VDD + (1 - share) * VSSV less the node, never negative
    text = gen_core.checkerboard_hold(2, 2, gain=1e-2, share=0.9)
    assert "I = 0.01 * max(0, 0.9 * v(VDD) + 0.1 * v(VSSV) - v(xcore.xr1c0.qb))" in text


def test_held_node_sums_every_hold():
    text = gen_core.checkerboard_hold(3, 5)
    start = text.index("Bheld held 0 V = ")
    body = text[start:]
    assert body.count("max(0,") == 15
    assert body.rstrip().endswith("))")
    assert body.count("(") == body.count(")")


def test_released_holds_scale_with_hold_on():
    text = gen_core.released_hold(2, 2)
    assert len(holds(text)) == 4
    assert "I = 0.01 * v(HOLD_ON) * max(0, 0.9 * v(VDD) + 0.1 * v(VSSV) - v(xcore.xr0c0.q))" in text
    assert "Bheld held 0 V = 0.01 * v(HOLD_ON) * (" in text
    assert "released as HOLD_ON falls" in text.splitlines()[0]
