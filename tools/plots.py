#!/usr/bin/env python3
"""The datasheet's plots from a whole sign-off run (`make plots`, after `make signoff`).

    python3 tools/plots.py RUN      RUN: the run's spec folder, build/signoff/ferdub/spec

Reads RUN/values.csv (the sign-off's figures, row by row) and RUN/top/tt/top.raw (the top bench
at tt, no mismatch), and writes:
  docs/suppression.png   fundamental suppression before and after calibration, each corner and sample
  docs/calibration.png   the calibration at tt: enable, the ports' DC as the steps switch, both
                         codes, DONE, then the carrier
Needs matplotlib (pip install matplotlib). Each plot names its source in its title.
"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, read_raw, vector  # noqa: E402

ROOT = Path.cwd()
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def suppression(run: Path, plt) -> None:
    path = run / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the whole sign-off first")
    rows = list(csv.DictReader(path.open()))
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for k, (row, marker, label) in enumerate((("suppression_before_cal", "x", "before calibration (codes 32)"),
                                               ("suppression", "o", "after calibration"))):
        xs, ys = [], []
        for r in rows:
            if r["row"] != row:
                continue
            corner, _, sample = r["where"].partition(" sample ")
            if corner not in CORNERS or not sample:
                raise MeasureError(f"unread place {r['where']!r} in {path}")
            xs.append(CORNERS.index(corner) + (int(sample) - 5.5) * 0.06 + (0.02 if k else -0.02))
            ys.append(float(r["value"]))
        if len(ys) != 40:
            raise MeasureError(f"{path}: {len(ys)} figures of {row}, 40 expected (4 corners, 10 samples)")
        ax.plot(xs, ys, marker, ms=4, mfc="none" if k == 0 else None, label=label)
    ax.axhline(30, color="k", lw=0.8, ls="--")
    ax.set_xticks(range(4), CORNERS)
    ax.set(ylabel="fundamental suppression (dB)", title="top bench, 10 mismatch samples a corner (whole run, transistors)")
    ax.title.set_size(9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/suppression.png")
    plt.close(fig)


def calibration(run: Path, plt) -> None:
    raw = read_raw(run / "top/tt/top.raw")
    t = vector(raw, "time") * 1e6
    vdd = 1.8

    def code(prefix):
        return sum((vector(raw, f"v(xdut.{prefix}{b})") > vdd / 2).astype(int) << b for b in range(6))

    fig, axes = plt.subplots(4, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    axes[0].plot(t, vector(raw, "v(en)"), label="EN")
    axes[0].plot(t, vector(raw, "v(done)"), label="DONE")
    axes[0].plot(t, vector(raw, "v(gate)") * 0.9, label="tone on (bench)", lw=0.8)
    axes[0].set_ylabel("V")
    axes[1].plot(t, 1e3 * (vector(raw, "v(xdut.xcore.xgil.qp)") - vector(raw, "v(xdut.xcore.xgil.qn)")), lw=0.6, label="port A")
    axes[1].plot(t, 1e3 * (vector(raw, "v(xdut.xcore.bp)") - vector(raw, "v(xdut.xcore.bn)")), lw=0.6, label="port B")
    axes[1].set_ylabel("mV")
    axes[2].step(t, code("ca"), where="post", label="CA")
    axes[2].step(t, code("cb"), where="post", label="CB")
    axes[2].set_ylabel("code")
    axes[3].plot(t, 1e3 * (vector(raw, "v(outp)") - vector(raw, "v(outn)")), lw=0.4, label="OUTP - OUTN")
    axes[3].set_ylabel("mV")
    axes[3].set_xlabel("time (us)")
    for ax in axes:
        ax.legend(fontsize=6, loc="upper right")
        ax.grid(alpha=0.3)
    axes[0].set_title("calibration at tt, no mismatch (top bench, whole run, transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/calibration.png")
    plt.close(fig)


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        suppression(Path(argv[1]), plt)
        calibration(Path(argv[1]), plt)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
