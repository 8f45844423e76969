import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gen_benches  # noqa: E402

WORD = 0x5555


def test_latch_holds_sit_on_the_complement_of_word_0():
    lines = [line for line in gen_benches.latch_holds_before_word0() if line.startswith("Bso_hold")]
    assert len(lines) == 16
    for bit, line in enumerate(lines):
        node = re.match(rf"Bso_hold{bit} VDD (\S+) I = ", line).group(1)
        # SO must start at the complement of the bit it is about to read
        expected = f"so{bit}" if not (WORD >> bit) & 1 else f"xsa{bit}.sob"
        assert node == expected
        assert line.endswith(f"v(HOLD_ON) * max(0, 0.9 * v(VDD) + 0.1 * v(rail) - v({node}))")


def test_rail_copies_put_every_ground_on_the_rail():
    columns = "\n".join(gen_benches.columns("rail"))
    assert " 0 sram_" not in columns and "rail sram_wdrv" in columns and "rail sram_sa" in columns
    assert "Cq3 Q3 rail 10f" in columns
    rows = gen_benches.idle_rows(1, "rail")
    resistors = [line for line in rows if line.startswith("Rwl")]
    assert resistors[0] == "Rwl1 WL1 rail 500" and resistors[-1] == "Rwl15 WL15 rail 500" and len(resistors) == 15
