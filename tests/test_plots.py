import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# plot_pulse and plot_noise runs of commit ec00112 at typ, slow and fast, thinned to every tenth
# point inside the plotted window and every fourth point of the spectra
CASES = ROOT / "tests" / "cases" / "plots"
PNG = b"\x89PNG\r\n\x1a\n"


def run(pulse, noise, out):
    return subprocess.run([sys.executable, "tools/plots.py", "--pulse", str(pulse), "--noise", str(noise),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def test_plots_from_a_recorded_case(tmp_path):
    result = run(CASES / "plot_pulse", CASES / "plot_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("pulse.png", "noise_density.png"):
        assert (tmp_path / name).read_bytes()[:8] == PNG


def test_a_garbled_line_stops_the_plots(tmp_path):
    pulse = tmp_path / "plot_pulse"
    shutil.copytree(CASES / "plot_pulse", pulse)
    path = pulse / "slow" / "plot_pulse.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(pulse, CASES / "plot_noise", tmp_path)
    assert result.returncode == 1
    assert "unparsed line" in result.stderr
    assert not (tmp_path / "pulse.png").exists()


def test_a_missing_corner_stops_the_plots(tmp_path):
    noise = tmp_path / "plot_noise"
    shutil.copytree(CASES / "plot_noise", noise)
    shutil.rmtree(noise / "fast")
    result = run(CASES / "plot_pulse", noise, tmp_path)
    assert result.returncode == 1
    assert "no run at corner fast" in result.stderr
