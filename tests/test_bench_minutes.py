"""Tests of scripts/bench_minutes.py on small configurations."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_minutes  # noqa: E402

SCRIPT = ROOT / "scripts" / "bench_minutes.py"

CONFIG = '''include = "signoff/x.limits.toml"

[[bench]]
name = "read"
deck = "benches/read.sp"
minutes = 25

[[bench]]
name = "macro"
deck = "benches/macro.sp"
# the budget
minutes = 25
post = "python3 scripts/macro_check.py"

[[spec]]
name = "macro"
bench = "macro"
'''


def test_only_the_named_bench_changes():
    changed = tomllib.loads(bench_minutes.with_minutes(CONFIG, "macro", 240))
    minutes = {bench["name"]: bench["minutes"] for bench in changed["bench"]}
    assert minutes == {"read": 25, "macro": 240}
    assert changed["spec"] == [{"name": "macro", "bench": "macro"}]


def test_other_bench_in_the_other_order():
    changed = tomllib.loads(bench_minutes.with_minutes(CONFIG, "read", 60))
    minutes = {bench["name"]: bench["minutes"] for bench in changed["bench"]}
    assert minutes == {"read": 60, "macro": 25}


@pytest.mark.parametrize("text, bench", [
    (CONFIG, "nobench"),
    (CONFIG.replace("minutes = 25\npost", "post"), "macro"),
    (CONFIG + '\n[[bench]]\nname = "macro"\ndeck = "b.sp"\nminutes = 5\n', "macro"),
])
def test_missing_or_doubled_bench_fails(text, bench):
    with pytest.raises(bench_minutes.ConfigError):
        bench_minutes.with_minutes(text, bench, 240)


def test_zero_minutes_fails():
    with pytest.raises(bench_minutes.ConfigError):
        bench_minutes.with_minutes(CONFIG, "macro", 0)


def test_garbled_file_fails(tmp_path):
    source = tmp_path / "x.toml"
    source.write_text(CONFIG.replace('deck = "benches/macro.sp"', 'deck = "benches/macro.sp'))
    result = subprocess.run([sys.executable, SCRIPT, source, "--bench", "macro", "--minutes", "240",
                             "-o", tmp_path / "out.toml"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.toml").exists()


def test_project_configuration(tmp_path):
    output = tmp_path / "sram16x16.toml"
    subprocess.run([sys.executable, SCRIPT, ROOT / "signoff" / "sram16x16.toml", "--bench", "macro",
                    "--minutes", "240", "-o", output], check=True)
    benches = {bench["name"]: bench for bench in tomllib.loads(output.read_text())["bench"]}
    assert benches["macro"]["minutes"] == 240
    assert benches["refine"]["minutes"] == 30
