#!/usr/bin/env python3
"""ferdub's behavioural model (model/ferdub.va) against the transistors: two command benches.

    python3 tools/model.py fit        `modelfit`: the fit and the model's own run at its offsets
    python3 tools/model.py bench      `model`: the fit, then a calibration, and the two suppressions

Each runs at one corner and sample a run, through signoff; the two share no results, so each makes
the fit's block runs itself. (`make model` runs `model` at each corner with no mismatch and gathers
the fitted parameters and the calibrated offsets, and `make sweeps` runs the model alone:
tools/sweeps.py.)

The model takes its parameters from block runs of the transistors at the run's corner, made here
with no mismatch (the corner's nominal devices: the run's header with MC_MM_SWITCH=0):
  - DC operating points at codes 32, as the resid bench takes them: each port's offset, and each
    port's DC gain to the output with the other port stepped;
  - the carrier at codes 32, at 36/32 and at 32/36 (CAL low, tone running 64 periods, the last 8
    read): the input's phasor at the IN and REF pins, each port's phasor and DC, the output's
    fundamental and second harmonic.
From these: the input's admittance; each port's gain and lag (an all-pass); the product's gain,
each port's compression and the output pole, from the second harmonic, the output's response to
each port's DC (the codes 36 runs) and the DC gains; the non-offset leakage phasor, the part of
the output's fundamental at codes 32 that the offsets do not explain.

The model then runs the codes-32 carrier's stimulus at the fit's codes-32 offsets. modelfit stops
there and prints the model's second harmonic at those offsets (row model_h2), the fit's own
suppression error and the parameters; it calibrates nothing.

model goes on. In a mismatch sample the leakage phasor is taken again from the same three carrier
runs and the DC run at codes 32 in the sample itself (it follows the splitter's offset; design
notes). Then, as in use: a calibration transient with the controller; each port's offset at the
calibrated codes (as resid); the carrier at those codes. The model, given those two offsets, runs
the same stimulus, and the two suppressions are compared: sup_err_db = |model - transistors| (the
locked row model_agreement).

Both write the fitted parameters to model_params.json in the run's folder; model's record also
holds the calibrated codes and their offsets (vx, vy), which tools/sweeps.py reads.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calbench import FIN, RF_PERIODS, ROOT, Env, calibrate, carrier_run, port_offsets  # noqa: E402
from ferdub_meas import MeasureError, db, harmonics, phasor, print_figures, read_raw, vector  # noqa: E402

OSDI = ROOT / "build/model/ferdub.osdi"
STEP = 4                 # codes of the port step that gives the output's response to each port's DC
WINDOW = 8               # periods read at the end of each run
TAUR = 18e-9             # s, the build-up of the ports' tone-on shift: read off 448-period carrier
                         # runs of the transistors at tt and ss_cold (calibrated codes, no mismatch),
                         # where each port's DC moved by 0.10 to 0.12 mV between periods 64 and 112 and
                         # by 0.012 to 0.015 mV in the 48 after (design notes)
GRID = 512               # points of one period in the fit's own evaluation of the model's equations


# ------------------------------------------------------------------ transistor runs

def nominal(env: Env) -> Env:
    """The same corner with mismatch off: a copy of the run's header with MC_MM_SWITCH=0."""
    text = env.header.read_text()
    if not re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=", text):
        raise MeasureError(f"{env.header} sets no MC_MM_SWITCH: cannot turn mismatch off for the fit")
    path = env.dir / "header_nominal.spice"
    path.write_text(re.sub(r"(?m)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", text))
    fit = Env.__new__(Env)
    fit.dir, fit.header, fit.netlist, fit.vdd = env.dir, path, env.netlist, env.vdd
    return fit


def carrier(env: Env, name: str, ca: int, cb: int) -> dict:
    """The carrier at forced codes (calbench's carrier_run: CAL and HOLD low, tone on from t = 0),
    as complex phasors (V peak) over the last WINDOW periods: the input at the pins, each port,
    the output's fundamental and second harmonic; each port's DC there."""
    t, raw = carrier_run(env, name, ca, cb)
    return measure(t, {"in": vector(raw, "v(in)") - vector(raw, "v(ref)"),
                       "out": vector(raw, "v(outp)") - vector(raw, "v(outn)"),
                       "a": vector(raw, "v(xdut.xgil.qp)") - vector(raw, "v(xdut.xgil.qn)"),
                       "b": vector(raw, "v(xdut.bp)") - vector(raw, "v(xdut.bn)")}, t[-1], FIN)


def measure(t, waves: dict, end: float, fin: float) -> dict:
    got = {"x": phasor(t, waves["in"], fin, end, WINDOW), "f": phasor(t, waves["out"], fin, end, WINDOW),
           "h2": phasor(t, waves["out"], fin, end, WINDOW, k=2), "h4": harmonics(t, waves["out"], fin, end, WINDOW)[4]}
    for port in ("a", "b"):
        if port in waves:
            got[port] = phasor(t, waves[port], fin, end, WINDOW)
            got[f"dc_{port}"] = harmonics(t, waves[port], fin, end, WINDOW)[0]
    return got


# ------------------------------------------------------------------ the model's equations (numpy)

THETA = 2 * np.pi * np.arange(GRID) / GRID


def harmonic(y, k):
    """Phasor of harmonic k of one period sampled on THETA: y = Re(P exp(j k theta))."""
    return 2 * np.mean(y * np.exp(-1j * k * THETA))


def product(p: dict, x: float, w: float, vx: float, vy: float, m: float):
    """y(theta) of model/ferdub.va in steady state, for an input x cos(theta) at w (rad/s)."""
    pa = port_phasor(p["ga"] * x, p["taua"], w)
    pb = port_phasor(p["gb"] * x, p["taub"], w)
    a = (pa * np.exp(1j * THETA)).real
    b = (pb * np.exp(1j * THETA)).real
    ua = p["vca"] * np.tanh((a + vx + p["lr"] * m) / p["vca"])
    tb = np.tanh((b + vy) / p["vcb"])
    ub = p["vcb"] * tb
    dub = (1 - tb ** 2) * (1j * pb * np.exp(1j * THETA)).real * (w / (2 * np.pi * p["f0"]))
    return p["k"] * (ua * ub + p["sa"] * p["li"] * m * dub)


def outputs(p: dict, x: float, w: float, vx: float, vy: float, m: float):
    """The output's fundamental and second harmonic phasors, through the output pole."""
    y = product(p, x, w, vx, vy, m)
    return harmonic(y, 1) / (1 + 1j * w * p["taup"]), harmonic(y, 2) / (1 + 2j * w * p["taup"])


def slope(p: dict, x: float, w: float, vx: float, vy: float, m: float, port: str, dv: float = 1e-5):
    """d(output's fundamental)/d(port's DC), complex, V/V."""
    hi = dict(vx=vx, vy=vy)
    lo = dict(vx=vx, vy=vy)
    hi["v" + ("x" if port == "a" else "y")] += dv
    lo["v" + ("x" if port == "a" else "y")] -= dv
    return (outputs(p, x, w, m=m, **hi)[0] - outputs(p, x, w, m=m, **lo)[0]) / (2 * dv)


def allpass(ratio: complex, w: float, what: str) -> float:
    """Time constant of the all-pass (1 - s tau) / (1 + s tau) that gives the lag of `ratio`."""
    lag_ = -math.atan2(ratio.imag, ratio.real)
    if not -math.radians(10) < lag_ < math.radians(175):
        raise MeasureError(f"{what}: a lag of {math.degrees(lag_):.1f} deg lies outside the all-pass's 0 to 175 deg")
    return math.tan(max(lag_, 0.0) / 2) / w


def port_phasor(gain: float, tau: float, w: float) -> complex:
    return gain * (1 - 1j * w * tau) / (1 + 1j * w * tau)


def responses(runs: dict):
    """The output's fundamental per volt of each port's DC, SA and SB, from the STEP-code runs.
    Trim A moves port B too (port B hangs off the splitter through the followers), so the two
    steps' fundamentals are solved for both: dF = SA dA + SB dB, each port's DC read in each run."""
    r0, ra, rb = runs["0"], runs["a"], runs["b"]
    steps = np.array([[ra["dc_a"] - r0["dc_a"], ra["dc_b"] - r0["dc_b"]],
                      [rb["dc_a"] - r0["dc_a"], rb["dc_b"] - r0["dc_b"]]])
    if abs(steps[0, 0]) < 1e-5 or abs(steps[1, 1]) < 1e-5 or abs(np.linalg.det(steps)) < 1e-11:
        raise MeasureError(f"the {STEP}-code steps moved the ports' DC by under 10 uV, or alike: the trims are not connected")
    return np.linalg.solve(steps.astype(complex), np.array([ra["f"] - r0["f"], rb["f"] - r0["f"]]))


def leakage(p: dict, f0: complex, sa_meas: complex, vx0: float, vy0: float) -> float:
    """Set the non-offset leakage phasor (lr, li) so that the model's fundamental over its response
    to port A's DC equals the measured f0 / sa_meas at offsets vx0, vy0 (ratios of output
    phasors: the output's own phase drops out). Newton steps; returns what is left, in V."""
    x, w, m_w = p["x"], 2 * math.pi * p["f0"], p["m_window"]
    target = f0 / sa_meas

    def ratio(q):
        return outputs(q, x, w, vx0, vy0, m_w)[0] / slope(q, x, w, vx0, vy0, m_w, "a")

    for _ in range(8):
        miss = target - ratio(p)
        if abs(miss) < 1e-8:
            break
        base = ratio(p)
        jr = (ratio(dict(p, lr=p["lr"] + 1e-5)) - base) / 1e-5
        ji = (ratio(dict(p, li=p["li"] + 1e-5)) - base) / 1e-5
        step = np.linalg.solve(np.array([[jr.real, ji.real], [jr.imag, ji.imag]]), [miss.real, miss.imag])
        p["lr"] += step[0]
        p["li"] += step[1]
    return float(abs(target - ratio(p)))


def fit(x_ph: complex, runs: dict, dc: dict, env_params: dict) -> dict:
    """The model's parameters from the block runs (see the module's doc). Phasors are turned so
    that the input's is real; the output's own phase is not needed (only ratios of output phasors
    are used), so the output pole is fitted on gains alone."""
    w = 2 * math.pi * FIN
    r0, ra, rb = runs["0"], runs["a"], runs["b"]
    x = abs(x_ph)
    pa_g, pb_g = r0["a"] / x_ph, r0["b"] / x_ph
    sa_meas, sb_meas = responses(runs)
    h2_meas = abs(r0["h2"])

    # the input: the tone's open-circuit phasor (a sine: -j ain) through rsrc on each side
    e = -1j * env_params["ain"]
    y_in = (e * np.conj(x_ph) / x - x) / (2 * env_params["rsrc"] * x)
    p = {"f0": FIN, "rin": 1 / y_in.real if y_in.real > 1e-9 else 1e9, "cin": max(y_in.imag, 0.0) / w,
         "taua": allpass(pa_g, w, "port A"), "taub": allpass(pb_g, w, "port B"), "ga": abs(pa_g), "gb": abs(pb_g)}

    # the tone-on shift builds up with TAUR from the tone's start: at the window read, the part m_w
    p["taur"] = TAUR
    m_w = 1 - math.exp(-((RF_PERIODS - WINDOW / 2) / FIN) / TAUR)
    p["ms0"] = x ** 2 / 2
    p.update({"lr": 0.0, "li": 0.0, "sa": 1.0})
    vx0, vy0 = dc["a_mv"] * 1e-3, dc["b_mv"] * 1e-3

    # gain, compression and output pole (logs of k, vca, vcb, taup) from five figures: with the
    # other port fully stepped, a port's DC gain to the output is k times the other's tanh limit
    # (resid's gains); at the tone, the second harmonic and the output's response to each port's
    # DC, through the pole. The three at the tone carry the suppression, so they weigh twenty times
    # the DC gains. Port A's phase as the product sees it is then set so that the responses to the
    # two ports' DC part by the measured angle: the quad switches later than its gates' tone
    # (the lower pair's response follows port A's switching, the quad's follows port B's tone).
    weights = np.array([0.05, 0.05, 1.0, 1.0, 1.0])
    measured = np.log([dc["gain_a"], dc["gain_b"], h2_meas, abs(sa_meas), abs(sb_meas)])
    gate_lag_a = -2 * math.atan(w * p["taua"])
    part = float(np.angle(sb_meas / sa_meas))

    def model_figures(logs, base):
        q = dict(base, k=math.exp(logs[0]), vca=math.exp(logs[1]), vcb=math.exp(logs[2]), taup=math.exp(logs[3]))
        return q, np.log([q["k"] * q["vcb"], q["k"] * q["vca"], abs(outputs(q, x, w, vx0, vy0, 0.0)[1]),
                          abs(slope(q, x, w, vx0, vy0, 0.0, "a")), abs(slope(q, x, w, vx0, vy0, 0.0, "b"))])

    def phase_miss(q):
        return float(np.angle(slope(q, x, w, vx0, vy0, 0.0, "b") / slope(q, x, w, vx0, vy0, 0.0, "a") / np.exp(1j * part)))

    logs = [math.log(dc["gain_a"] / 0.3), math.log(0.3), math.log(0.3), math.log(20e-12)]
    for _ in range(12):
        base = dict(p)
        sol = least_squares(lambda v: weights * (model_figures(v, base)[1] - measured), logs,
                            bounds=([-10, math.log(1e-3), math.log(1e-3), math.log(1e-14)], [10, math.log(10), math.log(10), math.log(1e-9)]))
        logs = sol.x
        p = model_figures(logs, base)[0]
        # port A's all-pass: its lag moves the angle between the two responses about twice over
        # (port A's compression mixes its second harmonic with port B's tone)
        lag_a = -2 * math.atan(w * p["taua"]) - phase_miss(p) / 2
        if not 0 <= -lag_a < math.radians(175):
            raise MeasureError(f"port A's phase in the product, {math.degrees(lag_a):.1f} deg, lies outside the all-pass's range")
        p["taua"] = math.tan(-lag_a / 2) / w
    p["fit_residuals_pct"] = [100 * (math.exp(r) - 1) for r in (model_figures(logs, p)[1] - measured)]
    p["phase_a_gates_deg"] = math.degrees(gate_lag_a)

    # port A's mean tanh slope, which scales li into an offset of port A
    a = (port_phasor(p["ga"] * x, p["taua"], w) * np.exp(1j * THETA)).real
    b = (port_phasor(p["gb"] * x, p["taub"], w) * np.exp(1j * THETA)).real
    ub = p["vcb"] * np.tanh((b + vy0) / p["vcb"])
    p["sa"] = abs(harmonic((1 - np.tanh((a + vx0) / p["vca"]) ** 2) * ub, 1)) / abs(harmonic(ub, 1))

    # the non-offset leakage phasor: the output's fundamental at codes 32 over its response to port
    # A's DC is an offset of port A, vx0 + vy0 SB / SA + leakage
    p["x"] = x
    p["m_window"] = m_w
    p["leak_fit_err_mv"] = 1e3 * leakage(p, r0["f"], sa_meas, vx0, vy0)
    p["sb_over_sa_meas"] = [abs(sb_meas / sa_meas), math.degrees(np.angle(sb_meas / sa_meas))]
    q = slope(p, x, w, vx0, vy0, m_w, "b") / slope(p, x, w, vx0, vy0, m_w, "a")
    p["sb_over_sa_model"] = [abs(q), math.degrees(np.angle(q))]
    return p


# ------------------------------------------------------------------ the model in ngspice

MODEL_KEYS = ["f0", "rin", "cin", "ga", "gb", "taua", "taub", "vca", "vcb", "k", "taup", "lr", "li", "sa", "ms0", "taur"]


def model_deck(p: dict, vx: float, vy: float, fin: float, periods: int, corner: dict, name: str) -> str:
    values = " ".join(f"{key}={p[key]:.9g}" for key in MODEL_KEYS)
    return f"""* ferdub model: {name}
.param vdd={corner['vdd']:g} ain={corner['ain']:g} vref={corner['vref']:g} rsrc={corner['rsrc']:g} cload={corner['cload']:g}
.param fin={fin:g}
vgate gate 0 1
.include {ROOT / 'benches/tone.inc'}
.model ferdub_fit ferdub_model {values} vx={vx:.9g} vy={vy:.9g} vcm={corner['vdd'] - 0.4:g}
nmodel in ref outp outn ferdub_fit
cl1 outp 0 {{cload}}
cl2 outn 0 {{cload}}
.control
pre_osdi {OSDI}
tran {0.01 / fin:.9g} {periods / fin:.12g}
rusage all
write {name}.raw v(outp) v(outn) v(in) v(ref)
.endc
.end
"""


def run_model(folder: Path, p: dict, vx: float, vy: float, fin: float, periods: int, corner: dict, name: str) -> dict:
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run `make va` first")
    deck = folder / f"{name}.sp"
    deck.write_text(model_deck(p, vx, vy, fin, periods, corner, name))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=20 * 60)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|aborted", text):
        raise MeasureError(f"the model's ngspice run {name} failed ({log})")
    raw = read_raw(folder / f"{name}.raw")
    t = vector(raw, "time")
    if abs(t[-1] - periods / fin) > 1e-3 / fin:
        raise MeasureError(f"{name} ended at {t[-1]:.5g} s, not after {periods} periods")
    got = measure(t, {"in": vector(raw, "v(in)") - vector(raw, "v(ref)"),
                      "out": vector(raw, "v(outp)") - vector(raw, "v(outn)")}, t[-1], fin)
    got["t"], got["out"] = t, vector(raw, "v(outp)") - vector(raw, "v(outn)")
    return got


def corner_params() -> dict:
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "ain": float(os.environ["SIGNOFF_AIN"]),
                "vref": float(os.environ["SIGNOFF_VREF"]), "rsrc": float(os.environ["SIGNOFF_RSRC"]),
                "cload": float(os.environ["SIGNOFF_CLOAD"])}
    except KeyError as missing:
        raise MeasureError(f"signoff did not set {missing}") from None


# ------------------------------------------------------------------ the benches

def corner_fit(env: Env, corner: dict) -> dict:
    """The fit at the run's corner with no mismatch: the DC run and the three carrier runs at
    codes 32 and 36, the parameters, then the model's own run at the fit's codes-32 offsets."""
    fit_env = nominal(env)
    dc = port_offsets(fit_env, 32, 32)
    runs = {"0": carrier(fit_env, "fit_rf0", 32, 32), "a": carrier(fit_env, "fit_rfa", 32 + STEP, 32),
            "b": carrier(fit_env, "fit_rfb", 32, 32 + STEP)}
    p = fit(runs["0"]["x"], runs, dc, corner)
    check = run_model(env.dir, p, dc["a_mv"] * 1e-3, dc["b_mv"] * 1e-3, FIN, RF_PERIODS, corner, "model_fit")
    sup_tr = db(abs(runs["0"]["h2"]) / abs(runs["0"]["f"]))
    sup_mo = db(abs(check["h2"]) / abs(check["f"]))
    return {"p": p, "dc": dc, "runs": runs, "check": check, "sup_tr": sup_tr, "sup_mo": sup_mo,
            "sup_err": abs(sup_mo - sup_tr)}


def record(p: dict, dc: dict, **calibrated) -> dict:
    """model_params.json: the run, the parameters, what the fit left, the codes-32 offsets."""
    return {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "seed": os.environ.get("SIGNOFF_SEED", "?"),
            "params": {key: p[key] for key in MODEL_KEYS}, **calibrated,
            "fit": {key: p[key] for key in ("x", "m_window", "fit_residuals_pct", "leak_fit_err_mv", "sb_over_sa_meas", "sb_over_sa_model")},
            "nominal_offsets_mv": [dc["a_mv"], dc["b_mv"]]}


def parameter_figures(p: dict) -> dict:
    w = 2 * math.pi * FIN
    return {"ga": p["ga"], "gb": p["gb"],
            "phase_a_deg": -2 * math.degrees(math.atan(w * p["taua"])),
            "phase_b_deg": -2 * math.degrees(math.atan(w * p["taub"])),
            "vca_mv": 1e3 * p["vca"], "vcb_mv": 1e3 * p["vcb"], "k": p["k"], "pole_ghz": 1e-9 / (2 * math.pi * p["taup"]) if p["taup"] > 0 else 1e3,
            "leak_mv": 1e3 * math.hypot(p["lr"], p["li"]), "leak_deg": math.degrees(math.atan2(p["li"], p["lr"]))}


def fit_figures(fitted: dict) -> dict:
    """modelfit's figures: the model's carrier at the fit's codes-32 offsets against the
    transistors' codes-32 run, and the parameters."""
    p, dc, r0, check = fitted["p"], fitted["dc"], fitted["runs"]["0"], fitted["check"]
    return {"model_h2_mvpp": 2e3 * abs(check["h2"]), "tr_h2_mvpp": 2e3 * abs(r0["h2"]),
            "fit_h2_err_pct": 100 * abs(abs(check["h2"]) / abs(r0["h2"]) - 1),
            "fit_model_sup_db": fitted["sup_mo"], "fit_tr_sup_db": fitted["sup_tr"], "fit_sup_err_db": fitted["sup_err"],
            "raw_a_mv": dc["a_mv"], "raw_b_mv": dc["b_mv"], **parameter_figures(p), "taur_ns": 1e9 * p["taur"]}


def modelfit(env: Env) -> dict:
    fitted = corner_fit(env, corner_params())
    (env.dir / "model_params.json").write_text(json.dumps(record(fitted["p"], fitted["dc"]), indent=1) + "\n")
    return fit_figures(fitted)


def agreement(env: Env) -> dict:
    corner = corner_params()
    fitted = corner_fit(env, corner)
    p, dc = fitted["p"], fitted["dc"]

    # The non-offset leakage moves with mismatch: the tone-on shift of the splitter's first stage
    # depends on its own offset, which the trims, injected after it, null at DC but not under the
    # tone. In a mismatch sample the phasor is taken again from the same block runs at codes 32 in
    # the sample (its raw offsets, not the calibrated ones); the rest of the fit stays the corner's.
    sample = re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*1\b", env.header.read_text()) is not None
    if sample:
        dc_s = port_offsets(env, 32, 32)
        runs_s = {"0": carrier(env, "sample_rf0", 32, 32), "a": carrier(env, "sample_rfa", 32 + STEP, 32),
                  "b": carrier(env, "sample_rfb", 32, 32 + STEP)}
        sa_s, _ = responses(runs_s)
        p = dict(p, x=abs(runs_s["0"]["x"]))
        leakage(p, runs_s["0"]["f"], sa_s, dc_s["a_mv"] * 1e-3, dc_s["b_mv"] * 1e-3)

    # the run's own sample, as in use: calibrate, then the offsets and the carrier at the codes
    cal = calibrate(env, "model_cal", tone=False)
    ca, cb = cal["code_a"], cal["code_b"]
    offsets = port_offsets(env, ca, cb)
    tr = carrier(env, "model_rf", ca, cb)
    vx, vy = offsets["a_mv"] * 1e-3, offsets["b_mv"] * 1e-3
    mo = run_model(env.dir, p, vx, vy, FIN, RF_PERIODS, corner, "model_at_cal")
    sup_tr = db(abs(tr["h2"]) / abs(tr["f"]))
    sup_mo = db(abs(mo["h2"]) / abs(mo["f"]))
    (env.dir / "model_params.json").write_text(json.dumps(record(p, dc, vx=vx, vy=vy, code_a=ca, code_b=cb), indent=1) + "\n")
    return {"sup_err_db": abs(sup_mo - sup_tr), "model_sup_db": sup_mo, "tr_sup_db": sup_tr,
            "model_h2_mvpp": 2e3 * abs(mo["h2"]), "tr_h2_mvpp": 2e3 * abs(tr["h2"]),
            "h2_err_pct": 100 * abs(abs(mo["h2"]) / abs(tr["h2"]) - 1),
            "model_h4_dbc": db(mo["h4"] / abs(mo["h2"])), "tr_h4_dbc": db(tr["h4"] / abs(tr["h2"])),
            "fit_sup_err_db": fitted["sup_err"], "code_a": ca, "code_b": cb,
            "vx_mv": 1e3 * vx, "vy_mv": 1e3 * vy, **parameter_figures(p),
            "leak_of_sample": int(sample), "taur_ns": 1e9 * p["taur"]}


BENCHES = {"fit": modelfit, "bench": agreement}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Env())
    except (MeasureError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
