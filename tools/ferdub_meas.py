"""ferdub measurements: read ngspice raw files and take harmonics by FFT over whole periods.

Used by the benches' post-processing (tools/rfpost.py) and by `make` targets. A missing file, a
garbled raw file, a window with no whole period, or a signal that is not there raises
MeasureError: a measurement that cannot be made is never a number.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    """A measurement could not be made from what ngspice wrote."""


# ---------------------------------------------------------------- raw files

def read_raw(path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (ASCII or binary, real data) into {vector name: values}.

    Names are lower-cased as ngspice writes them (e.g. 'time', 'v(outp)'). The first plot is read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    blob = path.read_bytes()
    head_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        at = blob.find(marker)
        if at >= 0 and (head_end is None or at < head_end[0]):
            head_end = (at, marker)
    if head_end is None:
        raise MeasureError(f"{path}: no 'Binary:' or 'Values:' section; not an ngspice raw file")
    at, marker = head_end
    header = blob[:at].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a readable 'No. Variables' or 'No. Points'") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data; only real (transient, DC) plots are read")
    var_block = header.split("\nVariables:", 1)
    if len(var_block) != 2:
        raise MeasureError(f"{path}: no 'Variables:' list")
    names = []
    for line in var_block[1].strip().splitlines()[:nvars]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise MeasureError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != nvars or nvars < 2:
        raise MeasureError(f"{path}: {len(names)} variable names for {nvars} variables")
    body = blob[at + len(marker):]
    if marker == b"Binary:\n":
        need = nvars * npoints * 8
        if npoints < 1 or len(body) < need:
            raise MeasureError(f"{path}: binary data holds {len(body)} bytes, {need} needed; the file is cut or garbled")
        data = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    else:
        numbers = body.decode("ascii", errors="replace").split()
        values = []
        try:
            # ASCII layout: point index, then one value per line for each variable.
            i = 0
            for _ in range(npoints):
                int(numbers[i])
                values.append([float(x) for x in numbers[i + 1:i + 1 + nvars]])
                i += 1 + nvars
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: ASCII values are cut or garbled") from None
        data = np.array(values)
        if data.shape != (npoints, nvars):
            raise MeasureError(f"{path}: ASCII values are cut or garbled")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, k].copy() for k, name in enumerate(names)}


def vector(raw: dict, name: str) -> np.ndarray:
    key = name.lower()
    if key not in raw:
        raise MeasureError(f"no vector {name!r} in the raw file (it has {', '.join(sorted(raw))})")
    return raw[key]


# ---------------------------------------------------------------- edges and codes

def crossing(t, v, level, after=0.0):
    """First time v rises through level after `after` (linear interpolation)."""
    idx = np.flatnonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))
    if idx.size == 0:
        raise MeasureError(f"the signal never rises through {level}")
    k = idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def code(raw, prefix, t_at, vhalf, width: int = 6):
    """A code read from the bit vectors PREFIX{width-1}..PREFIX0 (MSB first) at time t_at."""
    bits = [vector(raw, f"v({prefix}{k})") for k in range(width - 1, -1, -1)]
    t = vector(raw, "time")
    value = 0
    for bit in bits:
        level = float(np.interp(t_at, t, bit))
        value = 2 * value + (1 if level > vhalf else 0)
    return value


# ---------------------------------------------------------------- harmonics

def harmonics(t, v, f0: float, t_stop: float, periods: int, count: int = 4, points_per_period: int = 64):
    """Amplitudes (peak) of harmonics 0..count of v at f0, over `periods` whole periods ending at t_stop.

    The waveform is interpolated by a cubic spline onto a uniform grid of whole periods (ngspice's
    time steps are not uniform; a straight-line interpolation would add its own harmonics), so
    each harmonic falls on one FFT bin with no leakage. Index 0 is the mean.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 4:
        raise MeasureError("time and signal differ in length, or hold under four points")
    if not (f0 > 0 and periods >= 1):
        raise MeasureError(f"no whole period: f0={f0}, periods={periods}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    t_start = t_stop - periods / f0
    if t_start < t[0] - 1e-18 or t_stop > t[-1] * (1 + 1e-9) + 1e-18:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    samples, _ = _resample(t, v, t_start, t_stop, periods * points_per_period)
    n = samples.size
    spectrum = np.fft.rfft(samples) / n
    amps = [spectrum[0].real]
    for k in range(1, count + 1):
        b = k * periods
        if b >= len(spectrum):
            raise MeasureError(f"harmonic {k} lies beyond the grid's Nyquist limit")
        amps.append(2 * abs(spectrum[b]))
    return np.array(amps)


def phasor(t, v, f0: float, t_stop: float, periods: int, k: int = 1, points_per_period: int = 64):
    """Complex amplitude of harmonic k of v (peak, cosine reference at t=0)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t_start = t_stop - periods / f0
    if t_start < t[0] - 1e-18 or t_stop > t[-1] * (1 + 1e-9) + 1e-18:
        raise MeasureError("window lies outside the run")
    samples, grid = _resample(t, v, t_start, t_stop, periods * points_per_period)
    n = samples.size
    return 2 * np.sum(samples * np.exp(-2j * math.pi * k * f0 * grid)) / n


def _resample(t, v, t_start, t_stop, n):
    grid = t_start + np.arange(n) * ((t_stop - t_start) / n)
    keep = np.concatenate([[True], np.diff(t) > 0])    # ngspice repeats a time point at breakpoints
    lo = max(np.searchsorted(t, t_start) - 3, 0)
    hi = min(np.searchsorted(t, t_stop) + 3, t.size)
    part = slice(lo, hi)
    tt, vv = t[part][keep[part]], v[part][keep[part]]
    if tt.size < 4:
        raise MeasureError("under four time points in the window")
    return CubicSpline(tt, vv)(grid), grid


def db(ratio: float) -> float:
    if not ratio > 0:
        raise MeasureError(f"a ratio of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def worst(values, lowest: bool = True):
    """The worst of several figures: the lowest (a min row) or the highest (a max row)."""
    values = [float(x) for x in values]
    if not values:
        raise MeasureError("no figures to take the worst of")
    if any(math.isnan(x) for x in values):
        raise MeasureError("a figure is not a number")
    return min(values) if lowest else max(values)


def print_figures(figures: dict) -> int:
    """Print figures as the `name = value` lines that the sign-off reads; returns 0 for main()."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
