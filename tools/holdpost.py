#!/usr/bin/env python3
"""Figures of the holdleak bench: the hold with the VCO running, at codes 32.

    python3 tools/holdpost.py [DIR]

DIR defaults to $SIGNOFF_DIR. The deck writes three raw files there (holdleak_held.raw: HOLD high,
tone on; holdleak_on.raw: HOLD low, tone on; holdleak_off.raw: HOLD low, tone off) and prints
`fin_hz = F` in DIR/run.log. Each port's fundamental and mean are taken over the last PERIODS whole
periods of each run. Prints

    leak_a_pct, leak_b_pct   the port's tone while held, in % of its drive with HOLD low
    shift_a_mv, shift_b_mv   the port's differential DC with HOLD low, tone on minus tone off
    shift_s_mv               the same at the splitter's outputs SP - SN
    drive_a_mv, drive_b_mv   the port's drive with HOLD low

and exits non-zero when anything is missing or unreadable.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, harmonics, print_figures, read_raw, vector  # noqa: E402
from rfpost import fin_from_log  # noqa: E402

PERIODS = 8
MIN_DRIVE = 1e-3     # V: a port with less drive than this is broken, not a reference
PORTS = {"a": ("v(xdut.xgil.qp)", "v(xdut.xgil.qn)"), "b": ("v(xdut.bp)", "v(xdut.bn)")}
SPLITTER = ("v(xdut.sp)", "v(xdut.sn)")


def port_harmonics(path: Path, fin: float) -> dict:
    """{port: harmonics 0..4 of its differential voltage} over the run's last PERIODS periods."""
    raw = read_raw(path)
    t = vector(raw, "time")
    if (t[-1] - t[0]) * fin < 2 * PERIODS - 1e-6:
        raise MeasureError(f"{path.name} runs {(t[-1] - t[0]) * fin:.1f} periods; "
                           f"at least {2 * PERIODS} are needed")
    return {port: harmonics(t, vector(raw, p) - vector(raw, n), fin, t[-1], PERIODS)
            for port, (p, n) in list(PORTS.items()) + [("s", SPLITTER)]}


def figures_from(held: dict, on: dict, off: dict) -> dict:
    figures = {}
    for port in PORTS:
        drive = on[port][1]
        if not drive > MIN_DRIVE:
            raise MeasureError(f"port {port} has {1e3 * drive:.3g} mV of drive with HOLD low; "
                               "no leak can be stated against it")
        figures[f"leak_{port}_pct"] = 100 * held[port][1] / drive
    for port in list(PORTS) + ["s"]:
        figures[f"shift_{port}_mv"] = 1e3 * (on[port][0] - off[port][0])
    for port in PORTS:
        figures[f"drive_{port}_mv"] = 1e3 * on[port][1]
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("error: no run folder (give DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        fin = fin_from_log(folder)
        runs = [port_harmonics(folder / f"holdleak_{name}.raw", fin)
                for name in ("held", "on", "off")]
        figures = figures_from(*runs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
