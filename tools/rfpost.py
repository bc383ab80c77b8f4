#!/usr/bin/env python3
"""Figures of ferdub's transient benches, from the raw file that the deck writes.

    python3 tools/rfpost.py top [DIR]   sup_raw_db, sup_db, cal_us, idd_ma, code_a, code_b, sat, and
                                        after calibration each port's differential DC and drive, and
                                        window_ns, the window's start after the tone's
    python3 tools/rfpost.py startup [DIR]   the same from one interval after calibration (no sup_raw_db)
    python3 tools/rfpost.py rf  [DIR]   h2_mvpp, drive_a_mv, drive_b_mv, hd2_a_dbc, hd2_b_dbc, dc_ratio

DIR defaults to $SIGNOFF_DIR. The deck writes DIR/NAME.raw and prints `fin_hz = F` in DIR/run.log
(a .meas of its own parameter), so the tone's frequency has one source. The tone is gated by the
bench's node `gate` (1 = on): each figure is taken over whole periods at the end of a gate-on
interval. Prints `name = value` lines; exits non-zero when anything is missing or unreadable.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, code, crossing, db, harmonics, print_figures, read_raw, vector  # noqa: E402

PERIODS = 8          # whole periods of the tone in each spectrum window
SETTLE = 5           # whole periods after the gate opens before a window may start


def fin_from_log(folder: Path) -> float:
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run.log in {folder}")
    found = re.findall(r"(?m)^\s*fin_hz\s*=\s*([-+0-9.eE]+)", log.read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{log} has no 'fin_hz = ...' line")
    return float(found[-1])


def gate_windows(t, gate, level=0.5):
    """(start, stop) times of the intervals where the gate is on, in order."""
    on = gate > level
    edges = np.flatnonzero(np.diff(on.astype(int)))
    times = [t[0]] if on[0] else []
    for k in edges:
        times.append(t[k + 1])
    if len(times) % 2:
        times.append(t[-1])
    return list(zip(times[0::2], times[1::2]))


def window_end(start, stop, fin):
    """The end of the last PERIODS whole periods in [start + SETTLE periods, stop]."""
    usable = (stop - start) * fin - SETTLE
    if usable < PERIODS - 1e-6:
        raise MeasureError(f"the gate-on interval {start:.4g} to {stop:.4g} s holds under {SETTLE + PERIODS} periods")
    return start + (SETTLE + np.floor(usable + 1e-6)) / fin


def after_calibration(t, raw, diff, start: float, stop: float, fin: float) -> dict:
    """The carrier's figures over the last whole periods of the gate-on interval that follows
    calibration: suppression, second harmonic, each port's DC and drive, the supply current, and
    how long after the tone started the window begins."""
    end = window_end(start, stop, fin)
    h = harmonics(t, diff, fin, end, PERIODS)
    figures = {"sup_db": db(h[2] / h[1]), "h2_mvpp": 2e3 * h[2], "window_ns": 1e9 * (end - PERIODS / fin - start)}
    for port, (p, n) in (("a", ("v(xdut.xcore.xgil.qp)", "v(xdut.xcore.xgil.qn)")),
                         ("b", ("v(xdut.xcore.bp)", "v(xdut.xcore.bn)"))):
        hp = harmonics(t, vector(raw, p) - vector(raw, n), fin, end, PERIODS)
        figures[f"port_dc_{port}_mv"] = 1e3 * hp[0]
        figures[f"drive_{port}_mv"] = 1e3 * hp[1]

    # supply current: the VDD pin's mean plus the host's IBIAS, over the window
    lo = np.searchsorted(t, end - PERIODS / fin)
    hi = np.searchsorted(t, end)
    seg = slice(lo, hi + 1)
    idd = vector(raw, "i(vmeas)")[seg]
    ibias = np.abs(vector(raw, "i(vbgs)")[seg])
    figures["idd_ma"] = 1e3 * (np.trapezoid(idd + ibias, t[seg]) / (t[seg][-1] - t[seg][0]))
    return figures


def calibration(t, raw) -> dict:
    """Time from EN to DONE, the codes and SAT at the end of the run."""
    vdd = float(np.max(vector(raw, "v(en)")))
    t_en = crossing(t, vector(raw, "v(en)"), vdd / 2)
    t_done = crossing(t, vector(raw, "v(done)"), vdd / 2, after=t_en)
    return {"cal_us": (t_done - t_en) * 1e6,
            "code_a": code(raw, "xdut.ca", t[-1], vdd / 2),
            "code_b": code(raw, "xdut.cb", t[-1], vdd / 2),
            "code_r": code(raw, "xdut.cr", t[-1], vdd / 2, width=9),
            "sat": 1 if float(vector(raw, "v(sat)")[-1]) > vdd / 2 else 0}


def top(folder: Path, windows_expected: int = 2):
    """The top bench (two gate-on intervals, before enable and after calibration) or, with one
    interval, the start-up bench, which ramps the supply and has no figure before calibration."""
    raw = read_raw(folder / "top.raw")
    fin = fin_from_log(folder)
    t = vector(raw, "time")
    diff = vector(raw, "v(outp)") - vector(raw, "v(outn)")
    windows = gate_windows(t, vector(raw, "v(gate)"))
    if len(windows) != windows_expected:
        raise MeasureError(f"the tone gate opens {len(windows)} times; this bench opens it {windows_expected} times")
    figures = {}
    if windows_expected == 2:
        end = window_end(*windows[0], fin)
        h = harmonics(t, diff, fin, end, PERIODS)
        figures["sup_raw_db"] = db(h[2] / h[1])
    figures |= after_calibration(t, raw, diff, *windows[-1], fin)
    return figures | calibration(t, raw)


def rf(folder: Path):
    raw = read_raw(folder / "rf.raw")
    fin = fin_from_log(folder)
    t = vector(raw, "time")
    windows = gate_windows(t, vector(raw, "v(gate)"))
    if len(windows) != 1:
        raise MeasureError(f"the tone gate opens {len(windows)} times; the rf bench opens it once")
    end = window_end(*windows[0], fin)
    out = harmonics(t, vector(raw, "v(outp)") - vector(raw, "v(outn)"), fin, end, PERIODS)
    port_a = harmonics(t, vector(raw, "v(xdut.xcore.xgil.qp)") - vector(raw, "v(xdut.xcore.xgil.qn)"), fin, end, PERIODS)
    port_b = harmonics(t, vector(raw, "v(xdut.xcore.bp)") - vector(raw, "v(xdut.xcore.bn)"), fin, end, PERIODS)
    return {
        "h2_mvpp": 2e3 * out[2],
        "drive_a_mv": 1e3 * port_a[1],
        "drive_b_mv": 1e3 * port_b[1],
        "hd2_a_dbc": db(port_a[2] / port_a[1]),
        "hd2_b_dbc": db(port_b[2] / port_b[1]),
        "dc_ratio": abs(out[0]) / out[2],
    }


def main(argv):
    if len(argv) < 2 or argv[1] not in ("top", "startup", "rf"):
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder (give DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = {"top": top, "startup": lambda run: top(run, windows_expected=1), "rf": rf}[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
