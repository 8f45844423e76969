"""Tests of scripts/split_supply.py on small top levels and on the macro's own."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import split_supply  # noqa: E402

SCRIPT = ROOT / "scripts" / "split_supply.py"

TOP = """* top
.include build/ctrl/sram_ctrl.spice
.subckt sram16x16 CLK A0
+ Q0 VDD VSS
Xctrl VDD VSS CLK A0 Q0 WL0 SAE sram_ctrl
Xcore BL0 BLB0 WL0 VSSV VDD VSS sram_core
Xpre0 BL0 BLB0 PRE_N VDD sram_precharge
Xwd0 BL0 BLB0 WE WD0 WDB0 VSS sram_wdrv
Xsa0 BL0 BLB0 SAE SO0 VDD VSS sram_sa
Rpre_far PRE_N PRE_N_FAR 40
.ends sram16x16
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("X", "R"))}


def test_each_block_on_its_own_supply():
    text = split_supply.split(TOP)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "sram16x16_split", "CLK", "A0", "Q0",
                              "VDD_ARRAY", "VDD_CTRL", "VDD_PRE", "VDD_SA", "VSS"]
    found = instances(text)
    assert found["Xctrl"][1] == "VDD_CTRL"
    assert found["Xcore"][5] == "VDD_ARRAY"
    assert found["Xpre0"][4] == "VDD_PRE"
    assert found["Xsa0"][5] == "VDD_SA"
    assert found["Xwd0"] == "Xwd0 BL0 BLB0 WE WD0 WDB0 VSS sram_wdrv".split()
    assert found["Rpre_far"] == "Rpre_far PRE_N PRE_N_FAR 40".split()
    assert "VDD " not in text.replace("VDD_", "")
    assert text.splitlines()[0] == split_supply.HEADER


@pytest.mark.parametrize("text", [
    TOP.replace("sram_sa\n", "sram_sb\n"),
    TOP.replace("Rpre_far PRE_N PRE_N_FAR 40", "Cdecap VDD VSS 1p"),
    TOP.replace("Xsa0 BL0 BLB0 SAE SO0 VDD VSS sram_sa\n", ""),
    TOP.replace(".ends sram16x16\n", ""),
    TOP + TOP,
    TOP.replace("+ Q0 VDD VSS", "+ Q0 VSS"),
    "",
])
def test_netlists_that_cannot_split_fail(text):
    with pytest.raises(split_supply.SplitError):
        split_supply.split(text)


def test_macro_netlist(tmp_path):
    output = tmp_path / "split.spice"
    subprocess.run([sys.executable, SCRIPT, ROOT / "spice" / "sram16x16.spice", "-o", output], check=True)
    found = instances(output.read_text())
    for column in range(16):
        assert found[f"Xpre{column}"][4] == "VDD_PRE"
        assert found[f"Xsa{column}"][5] == "VDD_SA"
    assert found["Xctrl"][1] == "VDD_CTRL"
    assert found["Xcore"][-3] == "VDD_ARRAY"


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", "-o", tmp_path / "out.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
