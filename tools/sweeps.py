#!/usr/bin/env python3
"""ferdub's records too long for the transistors, on the behavioural model (`make sweeps`).

    python3 tools/sweeps.py collect CORNER..   `make model`: gather each corner's fitted parameters
                                               from its `model` run into build/model/params.json
    python3 tools/sweeps.py run                `make sweeps`: input sweeps and long spectra

collect reads build/model/CORNER/spec/model/CORNER/model_params.json, written by the `model`
bench (tools/model.py) when `make model` runs it through `signoff sim` at each corner with no
mismatch, and prints each corner's parameters with the run that made them.

run takes, at each corner, the model with that corner's parameters and the offsets that its
calibrated codes left (the same `model` run), and records:
  - the input swept from 0.8 to 1.25 GHz (output 1.6 to 2.5 GHz): second harmonic and suppression;
  - the VCO tap's amplitude swept from 0.1 to 0.3 V at 1.22 GHz;
  - a long spectrum at 1.22 GHz: 200 whole periods.
Every run first lets the tone's shift build up for five of the corner's fitted time constants (at
least SETTLE periods), then is read over its last LONG periods. The results go to
build/model/sweeps/ (decks, logs, raw files), docs/model-*.png (plots) and docs/model-sweeps.md
(the table, generated: edit this script, not the file). A point under a row's limit is listed as
a failure in the table; a run that fails stops the sweep with a non-zero exit.
"""
from __future__ import annotations

import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, _resample, db, harmonics  # noqa: E402
from model import OSDI, run_model  # noqa: E402

ROOT = Path.cwd()
PARAMS = ROOT / "build/model/params.json"
OUT = ROOT / "build/model/sweeps"
SETTLE, LONG = 40, 200
BAND = [0.80e9, 0.85e9, 0.90e9, 0.95e9, 1.00e9, 1.05e9, 1.10e9, 1.15e9, 1.22e9, 1.25e9]
AMPLITUDES = [0.10, 0.15, 0.20, 0.25, 0.30]
H2_BAND_MIN, SUP_MIN = 120.0, 30.0       # the ferdub specification, section 4 (mVpp, dB)


def corners() -> dict:
    limits = tomllib.loads((ROOT / "signoff/ferdub.limits.toml").read_text())
    return {c["name"]: dict(c["params"], vdd=c["vdd"], temp=c["temp"]) for c in limits["corner"]}


def collect(names) -> int:
    found = {}
    for name in names:
        path = ROOT / f"build/model/{name}/spec/model/{name}/model_params.json"
        if not path.is_file():
            raise MeasureError(f"{path} is missing: the `model` run at {name} did not finish")
        record = json.loads(path.read_text())
        record["run"] = str(path.parent.relative_to(ROOT))
        found[name] = record
    PARAMS.write_text(json.dumps(found, indent=1) + "\n")
    keys = list(next(iter(found.values()))["params"])
    print(f"model parameters fitted by the `model` bench (signoff sim, no mismatch), written to {PARAMS.relative_to(ROOT)}")
    print(f"{'':>6} " + " ".join(f"{n:>12}" for n in found))
    for key in keys:
        print(f"{key:>6} " + " ".join(f"{found[n]['params'][key]:12.5g}" for n in found))
    for label, key in (("vx", "vx"), ("vy", "vy")):
        print(f"{label:>6} " + " ".join(f"{found[n][key]:12.5g}" for n in found) + "   (offsets at the calibrated codes, V)")
    for name, record in found.items():
        print(f"{name}: {record['run']}")
    return 0


def read(run: dict, fin: float) -> dict:
    """Second harmonic (mVpp), suppression (dB) and the spectrum over the last LONG periods."""
    t, out = run["t"], run["out"]
    h = harmonics(t, out, fin, t[-1], LONG, count=6)
    samples, _ = _resample(t, out, t[-1] - LONG / fin, t[-1], LONG * 64)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / samples.size
    return {"h2_mvpp": 2e3 * h[2], "sup_db": db(h[2] / h[1]), "h": h,
            "freq": np.arange(spectrum.size) * fin / LONG, "spectrum": spectrum}


def sweep() -> int:
    if not PARAMS.is_file():
        raise MeasureError(f"{PARAMS} is missing: run `make model` first")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run `make va` first")
    fitted = json.loads(PARAMS.read_text())
    conditions = corners()
    results = {}
    for name, record in fitted.items():
        folder = OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        p, vx, vy = record["params"], record["vx"], record["vy"]

        def periods(fin):
            return max(SETTLE, math.ceil(5 * p["taur"] * fin)) + LONG

        band = []
        for fin in BAND:
            band.append((fin, read(run_model(folder, p, vx, vy, fin, periods(fin), conditions[name], f"band_{fin / 1e6:.0f}"), fin)))
        amp = []
        for ain in AMPLITUDES:
            cond = dict(conditions[name], ain=ain)
            amp.append((ain, read(run_model(folder, p, vx, vy, 1.22e9, periods(1.22e9), cond, f"amp_{1e3 * ain:.0f}"), 1.22e9)))
        results[name] = {"band": band, "amp": amp, "record": record}
    plots(results)
    table(results)
    return 0


def plots(results: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for name, r in results.items():
        f = [2 * fin / 1e9 for fin, _ in r["band"]]
        ax1.plot(f, [x["h2_mvpp"] for _, x in r["band"]], marker="o", ms=3, label=name)
        ax2.plot(f, [x["sup_db"] for _, x in r["band"]], marker="o", ms=3, label=name)
    ax1.axhline(H2_BAND_MIN, color="k", lw=0.8, ls="--")
    ax2.axhline(SUP_MIN, color="k", lw=0.8, ls="--")
    ax1.set(xlabel="output frequency (GHz)", ylabel="second harmonic (mVpp)", title="carrier across the band")
    ax2.set(xlabel="output frequency (GHz)", ylabel="fundamental suppression (dB)", title="after calibration")
    ax1.legend(fontsize=7)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    fig.suptitle("model (model/ferdub.va), each corner's fit and calibrated offsets", fontsize=8)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/model-band.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    shown = "tt" if "tt" in results else next(iter(results))
    r = dict(results[shown]["band"])[1.22e9]
    ref = r["h"][2]
    keep = (r["freq"] > 0) & (r["freq"] < 10e9)
    ax.plot(r["freq"][keep] / 1e9, 20 * np.log10(np.maximum(r["spectrum"][keep], 1e-12) / ref), lw=0.8)
    ax.set(xlabel="frequency (GHz)", ylabel="dB against the carrier", ylim=(-140, 10),
           title=f"output spectrum, 1.22 GHz in, {LONG} periods (model, {shown})")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/model-spectrum.png")
    plt.close(fig)


def table(results: dict) -> None:
    lines = ["# ferdub: records on the behavioural model", "",
             "Generated by `make sweeps` (tools/sweeps.py run): edit the script, not this file. The model",
             "(model/ferdub.va) runs with each corner's parameters and the offsets that the corner's",
             "calibrated codes left, both from the `model` bench run by `make model` at that corner with",
             "no mismatch (the runs are named below). Every figure here is the model's; each run lets the",
             f"tone's shift build up for five of its fitted time constants (at least {SETTLE} periods) and is",
             f"read over the {LONG} periods after. Limits: second harmonic",
             f">= {H2_BAND_MIN:g} mVpp across the band, suppression >= {SUP_MIN:g} dB (the ferdub specification, section 4).",
             "The model has no DC restore yet and is fitted from block runs with the restore's correction off,",
             "so its suppression is that of the core without the restore.",
             "", "## Input swept across the band (output 1.6 to 2.5 GHz)", "",
             "| corner | " + " | ".join(f"{2 * f / 1e9:.2f}" for f in BAND) + " |",
             "|---|" + "---|" * len(BAND)]
    failures = []
    for name, r in results.items():
        cells = []
        for fin, x in r["band"]:
            cells.append(f"{x['h2_mvpp']:.0f} / {x['sup_db']:.1f}")
            if x["h2_mvpp"] < H2_BAND_MIN:
                failures.append(f"{name}, {2 * fin / 1e9:.2f} GHz out: second harmonic {x['h2_mvpp']:.0f} mVpp")
            if x["sup_db"] < SUP_MIN:
                failures.append(f"{name}, {2 * fin / 1e9:.2f} GHz out: suppression {x['sup_db']:.1f} dB")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "Each cell: second harmonic (mVpp) / fundamental suppression (dB); column: output frequency (GHz).",
              "", "## VCO tap amplitude swept at 1.22 GHz (V peak, open circuit, 100-ohm source)", "",
              "| corner | " + " | ".join(f"{a:.2f}" for a in AMPLITUDES) + " |", "|---|" + "---|" * len(AMPLITUDES)]
    for name, r in results.items():
        lines.append(f"| {name} | " + " | ".join(f"{x['h2_mvpp']:.0f} / {x['sup_db']:.1f}" for _, x in r["amp"]) + " |")
    lines += ["", "## Long spectrum at 1.22 GHz (harmonics of the input, dB against the second)", "",
              "| corner | 1 | 3 | 4 | 5 | 6 |", "|---|---|---|---|---|---|"]
    for name, r in results.items():
        h = dict(r["band"])[1.22e9]["h"]
        lines.append(f"| {name} | " + " | ".join(f"{db(h[k] / h[2]):.1f}" for k in (1, 3, 4, 5, 6)) + " |")
    lines += ["", "## Failures", ""]
    lines += [f"- {f}" for f in failures] or ["- none"]
    lines += ["", "## Runs", ""]
    for name, r in results.items():
        rec = r["record"]
        lines.append(f"- {name}: parameters and offsets from `signoff sim signoff/ferdub.toml model --corner {name} --samples 0`"
                     f" ({rec['run']}): codes {rec['code_a']}/{rec['code_b']}, offsets {1e3 * rec['vx']:.3f} / {1e3 * rec['vy']:.3f} mV")
    shown = "tt" if "tt" in results else next(iter(results))
    lines += ["", f"Plots: docs/model-band.png, docs/model-spectrum.png ({shown}).", ""]
    (ROOT / "docs/model-sweeps.md").write_text("\n".join(lines))
    print("\n".join(lines))


def main(argv) -> int:
    try:
        if len(argv) >= 3 and argv[1] == "collect":
            return collect(argv[2:])
        if len(argv) == 2 and argv[1] == "run":
            return sweep()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
