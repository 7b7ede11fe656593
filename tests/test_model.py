import math
import pathlib

import numpy as np
import pytest

from model.channel import Channel, Stage
from model.integrals import F_REF, W_REF, Transfer, band_power
from model.params import ParameterError, fit_flicker, read_figures, read_spectrum

CASES = pathlib.Path(__file__).resolve().parent / "cases"
K_B = 1.380649e-23
EXACT = 1e-6
STAGE = ["a0", "fa_hz", "ctot_f", "rf_ohm", "cf_f"]


def pole(f):
    """1 + s/(2 pi f) in the model's variable."""
    return [F_REF / f, 1.0]


# KNOWN ANSWERS

def test_one_pole_rc_gives_kt_over_c():
    r, c, t = 100e3, 1e-12, 300.0
    h = Transfer([1.0], [[r * c * W_REF, 1.0]])
    power = band_power(h, 4 * K_B * t * r, 0.0, 1e-3, 1e18)
    assert power == pytest.approx(K_B * t / c, rel=EXACT)


def test_two_real_poles():
    fa, fb = 1e5, 3e7
    h = Transfer([1.0], [pole(fa), pole(fb)])
    assert band_power(h, 1.0, 0.0, 1e-3, 1e18) == pytest.approx(math.pi / 2 * fa * fb / (fa + fb), rel=EXACT)


def test_second_order_noise_bandwidth_is_pi_q_f0_over_2():
    f0, q = 2e7, 1.3
    h = Transfer([1.0], [[(F_REF / f0) ** 2, F_REF / f0 / q, 1.0]])
    assert band_power(h, 1.0, 0.0, 1e-3, 1e18) == pytest.approx(math.pi / 2 * q * f0, rel=EXACT)


def test_zero_and_poles_are_not_interchangeable():
    fa, fb, fz = 1e5, 3e7, 1e6
    h = Transfer(pole(fz), [pole(fa), pole(fb)])
    answer = math.pi / 2 * fa * fb / (fa + fb) * (1 + fa * fb / fz ** 2)
    assert band_power(h, 1.0, 0.0, 1e-3, 1e18) == pytest.approx(answer, rel=EXACT)
    swapped = Transfer(pole(fa), [pole(fz), pole(fb)])
    assert band_power(swapped, 1.0, 0.0, 1e-3, 1e18) != pytest.approx(answer, rel=0.1)


def test_flicker_through_one_pole_in_a_band():
    fp, fc, f1, f2 = 1e6, 3e5, 1e3, 1e9
    h = Transfer([1.0], [pole(fp)])
    white = fp * (math.atan(f2 / fp) - math.atan(f1 / fp))
    flicker = fc * (math.log(f2 / f1) - 0.5 * math.log((1 + (f2 / fp) ** 2) / (1 + (f1 / fp) ** 2)))
    assert band_power(h, 1.0, fc, f1, f2) == pytest.approx(white + flicker, rel=EXACT)


def test_density_scales_the_power():
    h = Transfer([1.0], [pole(1e6)])
    assert band_power(h, 2.0, 0.0, 1e3, 1e9) == pytest.approx(2 * band_power(h, 1.0, 0.0, 1e3, 1e9), rel=EXACT)


def test_unstable_or_rising_transfer_fails():
    with pytest.raises(ValueError):
        band_power(Transfer([1.0, 0.0, 0.0], [pole(1e6)]), 1.0, 0.0, 1e3, 1e9)
    with pytest.raises(ValueError):
        band_power(Transfer([1.0], [[1.0, 0.0, 1.0]]), 1.0, 0.0, 1e3, 1e9)


# CORRELATED TERMS

def two_paths():
    stage = Stage(a0=29.0, tau=1e-8, rf=30e3, cf=0.1e-12, cin=15e-12)
    aux = Transfer([2.4e3 * 18e-3], [pole(3e7)])
    return aux * stage.input_per_noise(), stage.out_per_noise()


def test_correlated_term_is_the_same_in_both_orders():
    h_p, h_n = two_paths()
    one = band_power(h_p - h_n, 1e-18, 1e6, 1e3, 1e9)
    other = band_power(h_n - h_p, 1e-18, 1e6, 1e3, 1e9)
    assert one == pytest.approx(other, rel=EXACT)


def test_correlated_term_differs_from_the_sum_of_path_totals():
    h_p, h_n = two_paths()
    f = np.logspace(3, 9, 2001)
    numeric = np.trapezoid(np.abs(h_p(f) - h_n(f)) ** 2, f)
    assert band_power(h_p - h_n, 1.0, 0.0, 1e3, 1e9) == pytest.approx(numeric, rel=1e-3)
    totals = band_power(h_p, 1.0, 0.0, 1e3, 1e9) + band_power(h_n, 1.0, 0.0, 1e3, 1e9)
    assert abs(numeric - totals) > 0.05 * totals


def test_equal_paths_cancel_and_opposite_paths_add_in_amplitude():
    _, h_n = two_paths()
    assert band_power(h_n - h_n, 1.0, 0.0, 1e3, 1e9) == pytest.approx(0.0, abs=1e-12)
    alone = band_power(h_n, 1.0, 0.0, 1e3, 1e9)
    assert band_power(h_n - h_n * -1.0, 1.0, 0.0, 1e3, 1e9) == pytest.approx(4 * alone, rel=EXACT)


# PARAMETERS

def test_missing_parameter_fails():
    with pytest.raises(ParameterError, match="fa_hz"):
        read_figures(CASES / "model_stage_missing.log", STAGE)


def test_garbled_parameter_fails():
    with pytest.raises(ParameterError, match="fa_hz"):
        read_figures(CASES / "model_stage_garbled.log", STAGE)


def test_garbled_spectrum_fails():
    with pytest.raises(ParameterError):
        read_spectrum(CASES / "model_spectrum_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(ParameterError):
        read_figures(CASES / "no_such_run.log", STAGE)


def test_flicker_fit_recovers_its_density():
    f = np.logspace(3, 8, 51)
    white, corner = fit_flicker(f, 2e-18 * (1 + 4e6 / f), 3e4, 3e7)
    assert white == pytest.approx(2e-18, rel=1e-9)
    assert corner == pytest.approx(4e6, rel=1e-9)


def test_channel_without_a_block_fails():
    with pytest.raises(KeyError):
        Channel({"tia_main": {}}, 27.0)


# ERRORS

def test_device_areas_come_from_the_netlist():
    from model.errors import devices
    found = devices(pathlib.Path(__file__).resolve().parent.parent / "cells/servo.spice", "servo")
    assert found["xm1a"] == ("nmos", pytest.approx(16.0))
    assert found["xm3"] == ("pmos", pytest.approx(32.0))


def test_missing_mismatch_library_fails(monkeypatch, tmp_path):
    from model.errors import pelgrom
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ParameterError):
        pelgrom()


def test_spread_adds_devices_in_power():
    from model.errors import spread
    a_vt = {"nmos": 4e-3, "pmos": 2e-3}
    found = {"xa": ("nmos", 16.0), "xb": ("pmos", 4.0)}
    assert spread({"xa": 1.0, "xb": -1.0}, found, a_vt) == pytest.approx(math.hypot(1e-3, 1e-3), rel=EXACT)
    with pytest.raises(ParameterError):
        spread({"xc": 1.0}, found, a_vt)
