import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "-s", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_unknown_corner_stops_with_the_valid_ones():
    result = make("pulse", "CORNER=nokit")
    assert result.returncode != 0
    assert "CORNER=nokit" in result.stderr
    assert "typ slow fast" in result.stderr


def test_unknown_branch_stops_with_the_valid_ones():
    result = make("noise", "CORNER=typ", "BRANCH=nokit")
    assert result.returncode != 0
    assert "full main aux" in result.stderr


def test_unknown_corner_on_noise_stops_before_simulating():
    result = make("noise", "CORNER=nokit", "BRANCH=full")
    assert result.returncode != 0
    assert "signoff" not in result.stdout


def test_pulse_at_fast_prints_figures_and_exits_zero():
    # supply_current is a row of the typical corner alone, which signoff sim reports missed here
    result = make("pulse", "CORNER=fast")
    assert result.returncode == 0, result.stderr
    for figure in ("diff_peak_mv", "peaking_ns", "main_peak_mv", "aux_peak_mv", "balance"):
        assert figure in result.stdout


def test_unknown_corner_on_budget_stops_with_the_valid_ones():
    result = make("budget", "CORNER=nokit")
    assert result.returncode != 0
    assert "typ slow fast" in result.stderr
    assert "signoff" not in result.stdout
