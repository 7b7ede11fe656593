import atexit
import pathlib
import shutil
import subprocess
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "make_rule_cases.py"
SCRIPT = ROOT / "tools" / "layout_rules.py"

# The cases are written afresh for each test session, so no GDS is committed.
CASES = pathlib.Path(tempfile.mkdtemp(prefix="rule_cases_"))
atexit.register(shutil.rmtree, CASES, True)
subprocess.run([sys.executable, str(GENERATOR), str(CASES)], check=True)


def rules(gds, cell="case"):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("name", [
    "rules_lu_inside",
    "rules_lu_nwell",
    "rules_m1_inside",
    "rules_m1_short_run",
    "rules_m1_wide_inside",
    "rules_m3_inside",
    "rules_m5_wide_inside",
    "rules_tm2_inside",
    "rules_tm2_short_run",
])
def test_inside_the_limit_passes(name):
    result = rules(CASES / f"{name}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS case" in result.stdout


@pytest.mark.parametrize("name, rule, place", [
    ("rules_lu_outside", "LU.b", "(21.000, 0.000) to (21.500, 1.000)"),
    ("rules_lu_untied", "LU.b", "(10.000, 0.000) to (11.000, 1.000)"),
    ("rules_m1_outside", "M1.e", "(0.000, 0.350) to (2.000, 0.560)"),
    ("rules_m1_wide_outside", "M1.f", "(0.000, 10.500) to (12.000, 11.090)"),
    ("rules_m3_outside", "M3.e", "(0.000, 0.450) to (2.000, 0.680)"),
    ("rules_m5_wide_outside", "M5.f", "(0.000, 10.500) to (12.000, 11.090)"),
    ("rules_tm2_outside", "TM2.bR", "(0.000, 5.500) to (60.000, 10.400)"),
])
def test_outside_the_limit_fails_with_its_place(name, rule, place):
    result = rules(CASES / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{rule}:")]
    assert len(lines) == 1, result.stdout
    assert place in lines[0]
    assert "FAIL case" in result.stdout


def test_wide_rule_reports_the_measured_space():
    result = rules(CASES / "rules_m1_outside.gds")
    assert "space 0.210 um" in result.stdout


@pytest.mark.parametrize("path, says", [
    (CASES / "rules_missing.gds", "no GDS at"),
    (CASES / "rules_empty.gds", "is empty"),
    (CASES / "rules_garbled.gds", "cannot read"),
    (CASES / "rules_truncated.gds", "cannot read"),
    (CASES / "rules_other_top.gds", "has no cell case"),
    (CASES / "rules_blank_cell.gds", "holds no shapes"),
])
def test_bad_input_fails_with_a_message(path, says):
    assert not (path.name == "rules_missing.gds" and path.exists())
    result = rules(path)
    assert result.returncode == 2
    assert says in result.stderr
    assert "PASS" not in result.stdout


def test_generator_writes_the_same_cases_again(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    built = sorted(path.name for path in tmp_path.glob("rules_*.gds"))
    first = sorted(path.name for path in CASES.glob("rules_*.gds"))
    assert built == first and len(built) == 21
    for name in built:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
