import math
import re

import numpy as np

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


def read_figures(path, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one is an error."""
    try:
        text = open(path).read()
    except OSError as err:
        raise ParameterError(f"{path}: {err.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ParameterError(f"{path}: no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ParameterError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}: {name} = {found[name]} is not finite")
        values[name] = value
    return values


def read_spectrum(path):
    """Frequency and density columns written by ngspice's wrdata."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as err:
        raise ParameterError(f"{path}: {err.strerror}") from None
    try:
        data = np.array([[float(r[0]), float(r[1])] for r in rows])
    except (ValueError, IndexError):
        raise ParameterError(f"{path}: a line is not two numbers") from None
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise ParameterError(f"{path}: too few or invalid points")
    return data[:, 0], data[:, 1]


def in_band(freq, density, f_lo, f_hi):
    band = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(band) < 4:
        raise ParameterError(f"fewer than 4 points between {f_lo:g} and {f_hi:g} Hz")
    return freq[band], density[band]


def fit_flicker(freq, density, f_lo, f_hi):
    """White level and flicker corner of density = white*(1 + corner/f), by least squares in relative error."""
    f, s = in_band(freq, density, f_lo, f_hi)
    basis = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0:
        raise ParameterError("fit gives no white noise")
    return white, max(flicker, 0.0) / white


def fit_integrator(freq, density, k_rad, f_lo, f_hi):
    """Input voltage density and white output current of an integrating transconductor K/s."""
    f, s = in_band(freq, density, f_lo, f_hi)
    gain2 = (k_rad / (2 * np.pi * f)) ** 2
    basis = np.column_stack([gain2 / s, 1 / s])
    (voltage, current), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if voltage <= 0:
        raise ParameterError("fit gives no input noise")
    return voltage, max(current, 0.0)
