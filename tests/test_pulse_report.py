import pathlib
import subprocess
import sys

import pytest

from tools import pulse_report

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(log):
    return subprocess.run([sys.executable, "tools/pulse_report.py", str(log), "--corner", "fast"],
                          cwd=ROOT, capture_output=True, text=True)


def test_figures_known_answer():
    figures = pulse_report.read_figures((CASES / "pulse_fast.log").read_text())
    assert figures == {
        "diff_peak_mv": pytest.approx(143.11),
        "peaking_ns": pytest.approx(35.3),
        "main_peak_mv": pytest.approx(36.404),
        "aux_peak_mv": pytest.approx(108.44),
        "balance": pytest.approx(2.9787),
    }


def test_report_prints_each_figure_and_exits_zero():
    result = run(CASES / "pulse_fast.log")
    assert result.returncode == 0
    assert "diff_peak_mv" in result.stdout and "143.110 mV" in result.stdout
    assert "balance" in result.stdout and "2.979" in result.stdout


# a missing figure, an aborted simulation, a garbled number and a missing log each fail
@pytest.mark.parametrize("case, says", [
    ("pulse_no_balance.log", "missing figures: balance"),
    ("pulse_aborted.log", "the simulation failed"),
    ("pulse_garbled.log", "unparsed figure"),
    ("pulse_nokit.log", "No such file"),
])
def test_report_fails(case, says):
    result = run(CASES / case)
    assert result.returncode == 1
    assert says in result.stderr
