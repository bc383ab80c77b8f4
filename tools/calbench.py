#!/usr/bin/env python3
"""ferdub's calibration benches, run by signoff as command benches (one corner and sample a run).

    python3 tools/calbench.py resid   residual and raw port offsets after a real calibration
    python3 tools/calbench.py hold    codes with the tone running through calibration, and without;
                                      residuals and suppression at the tone-running codes
    python3 tools/calbench.py ledger  what parts the calibrated codes from the carrier's best codes

All simulate through $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the cells), in
$SIGNOFF_DIR, and exit non-zero when a simulation fails or a figure can't be read.

resid (the ferdub architecture, section 5): a calibration transient with the controller in
Icarus (tone held at its DC, as in the top bench) gives the codes; then DC operating points of
ferdub_core, the same netlist without the controller, in the same mismatch sample (same seed, same
devices in the same order), at those codes and at mid-scale. A port's input-referred offset is
(Vout(step +) - Vout(step -)) / (2 G), where the other port is stepped each way and G is the DC
gain from the port's gates to the output, taken from a one-code step at the gates. In the same
sample it also takes each port's residual with the DC restore holding, the restore's move, and each
trim's largest step at the carries near mid-scale (resid's own text).
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, code, crossing, db, harmonics, phasor, print_figures, read_raw, vector  # noqa: E402

ROOT = Path.cwd()
EN_AT = 40e-9          # enable, after the circuit settles
FIN = 1.22e9           # the tone: the VCO at half the 2.44 GHz carrier
RESTORE_PERIODS = 440  # forced-code RF runs with the DC restore holding: 352 ns of tone before the last 8
                       # periods, as in the top bench, for the restore to settle to the tone-on shift
RF_PERIODS = 64        # forced-code RF runs: whole periods of the tone, the last 8 measured (as rf: the
                       # output servo and the ports' own DC shift with the tone settle first)
STEP_CODES = 4         # forced-code step that gives each port's leakage phasor per code
CAL_STOP = 1.82e-6     # DONE rises at most 44 cycles of 40 ns after enable, by 1.80 us; codes read at the end
CAL_AFTER_DONE = 20e-9 # least time from DONE to the end of a calibration run

# ---------------------------------------------------------------- ngspice settings of each run kind

CAL_OPTIONS  = "reltol=5e-4"   # calibrations: only the codes are read (the comparator's margin, design notes)
CAL_TMAX     = 2e-9            # calibrations: the longest step between the clock's edges
CORE_OPTIONS = "reltol=1e-4"   # DC points and carrier runs: their values are the figures
RF_TSTEP     = 50e-12          # carrier runs, also their longest step: 100 ps moved the suppression 0.5 dB

CAL_VECTORS = (["v(en)", "v(done)", "v(sat)"] + [f"v(xdut.ca{k})" for k in range(5, -1, -1)]
               + [f"v(xdut.cb{k})" for k in range(5, -1, -1)] + [f"v(xdut.cr{k})" for k in range(8, -1, -1)])
CORE_VECTORS = ["v(in)", "v(ref)", "v(outp)", "v(outn)", "v(xdut.xgil.qp)", "v(xdut.xgil.qn)", "v(xdut.bp)", "v(xdut.bn)"]


class Env:
    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasureError(f"signoff did not set {missing}; run this through signoff") from None


def top_text(env: Env) -> str:
    """cells/ferdub.spice with its controller glue inlined and the co-simulation image linked here."""
    image = ROOT / "build/rtl/ferdub_cal_cosim.vvp"
    if not image.is_file():
        raise MeasureError(f"{image} is missing: run `make rtl` first")
    link = env.dir / "ferdub_cal_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "cells/ferdub.spice").read_text()
    ctl = (ROOT / "cells/ctl.spice").read_text()
    text = re.sub(r"(?m)^\.include\s+ctl\.spice\s*$", lambda _: ctl, text)
    return text.replace("$ROOT/build/rtl/ferdub_cal_cosim.vvp", "./ferdub_cal_cosim.vvp")


def host_text() -> str:
    return (ROOT / "benches/host.inc").read_text()


def simulate(env: Env, name: str, body: str, options: str = CORE_OPTIONS) -> str:
    deck = env.dir / f"{name}.sp"
    deck.write_text(f"* ferdub {name}\n.include {env.header}\n.include {env.netlist}\n.options {options}\n{body}\n.end\n")
    log, notes = env.dir / f"{name}.log", env.dir / f"{name}.err"
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice's notes (gmin stepping and the like) go to stderr unbuffered, and would land inside
    # a printed value's line if both streams shared one file
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env.dir, stdout=out, stderr=err,
                              stdin=subprocess.DEVNULL, timeout=40 * 60)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "a") as out:
        out.write(f"ngspice CPU time (s) = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.2f}\n")
    text = log.read_text(errors="replace")
    bad = [line for line in (text + notes.read_text(errors="replace")).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name} ({log}): {bad[:2] or 'exit code ' + str(done.returncode)}")
    return text


def calibrate(env: Env, name: str, tone: bool) -> dict:
    """One calibration transient with the controller; returns codes, sat and the time to DONE."""
    gate = "1" if tone else "0"
    vectors = " ".join(CAL_VECTORS)
    # ngspice drops trtol from 7 to 1 in a circuit with XSPICE devices (the controller's bridges).
    # It stays at 1: xtrtol 7 with reltol 3e-4 moved the StrongARM's input by 13 uV at the decisions
    # near its threshold, reltol 5e-4 at trtol 1 by 1 uV (design notes).
    body = f"""{top_text(env)}
{host_text()}
vgate gate 0 {gate}
.param fin={FIN:g} ten={EN_AT:g}
.include {ROOT / 'benches/tone.inc'}
.include {ROOT / 'benches/stim.inc'}
.tran 100p {CAL_STOP:g} 0 {CAL_TMAX:g}
.control
save {vectors}
run
rusage all
write {name}.raw {vectors}
.endc"""
    simulate(env, name, body, options=CAL_OPTIONS)
    raw = read_raw(env.dir / f"{name}.raw")
    t = vector(raw, "time")
    t_en = crossing(t, vector(raw, "v(en)"), env.vdd / 2)
    t_done = crossing(t, vector(raw, "v(done)"), env.vdd / 2, after=t_en)   # fails if DONE never rose
    if t[-1] - t_done < CAL_AFTER_DONE:
        raise MeasureError(f"{name}: DONE rose {1e9 * (t[-1] - t_done):.1f} ns before the run ended; CAL_STOP is too short")
    return {"code_a": code(raw, "xdut.ca", t[-1], env.vdd / 2), "code_b": code(raw, "xdut.cb", t[-1], env.vdd / 2),
            "code_r": code(raw, "xdut.cr", t[-1], env.vdd / 2, width=9),
            "sat": int(vector(raw, "v(sat)")[-1] > env.vdd / 2), "cal_us": (t_done - t_en) * 1e6}


CONTROLS = (["hold", "cal", "sap", "san", "sbp", "sbn"] + [f"ca{k}" for k in range(5, -1, -1)]
            + [f"cb{k}" for k in range(5, -1, -1)] + [f"cr{k}" for k in range(8, -1, -1)] + ["on"])
RESTORE_IDLE = 256     # the restore's code out of reset; with ON low its correction is off


def control_levels(env: Env, ca: int, cb: int, step: str | None = None, hold: bool = True, cal: bool = True,
                   cr: int = RESTORE_IDLE, on: bool = False) -> dict:
    """The controller's lines as levels (V) for forced codes, an optional step, HOLD/CAL, and the
    restore's code and ON (idle by default, as before a calibration)."""
    levels = {name: 0.0 for name in CONTROLS}
    levels["hold"] = env.vdd if hold else 0.0
    levels["cal"] = env.vdd if cal else 0.0
    levels["on"] = env.vdd if on else 0.0
    if step:
        levels[step] = env.vdd
    for port, value, bits in (("ca", ca, 6), ("cb", cb, 6), ("cr", cr, 9)):
        if not 0 <= value < 1 << bits:
            raise MeasureError(f"code {value} lies outside 0 to {(1 << bits) - 1}")
        for bit in range(bits):
            levels[f"{port}{bit}"] = env.vdd * ((value >> bit) & 1)
    return levels


def core_deck(env: Env, levels: dict, stimulus: str, control: str) -> str:
    """ferdub_core with its controller's lines forced, in the same mismatch sample as the
    calibration run: the same devices in the same order (host, then the core); the controller's
    glue holds no device with mismatch."""
    sources = "\n".join(f"v{name} {name} 0 {value:g}" for name, value in levels.items())
    return f"""{top_text(env)}
{host_text()}
{stimulus}
vclk clk 0 {{vdd}}
vmeas vdd vddf 0
xdut in ref ibias outp outn hold cal sap san sbp sbn ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0
+ cr8 cr7 cr6 cr5 cr4 cr3 cr2 cr1 cr0 on clk cmp rq vddf 0 ferdub_core
{sources}
cl1 outp 0 {{cload}}
cl2 outn 0 {{cload}}
.control
set width=200
{control}
.endc"""


def core_runs(env: Env, name: str, cases: list = (), carriers: list = ()):
    """DC operating points and carrier runs of ferdub_core at forced codes, in one ngspice run.

    cases: dicts with ca, cb (codes), step ('sap', 'san', 'sbp', 'sbn' or None) and optionally
    hold and cal (default high, as in calibration), cr and on (default the restore idle). carriers:
    (run, ca, cb, hold) or (run, ca, cb, hold, cr) tuples, each a carrier with the codes forced and
    the tone running from t = 0 (CAL low, as after calibration; HOLD high instead gives what reaches
    the ports while the controller holds the input), RF_PERIODS whole periods, written to RUN.raw.
    With a restore code cr the restore holds SP - SN at it (ON high), as after a calibration, and
    the run is RESTORE_PERIODS long. Every op and every tran starts from its own operating point,
    so one run gives exactly the values of separate runs and parses the netlist once.

    Returns, per case, (OUTP - OUTN, QP - QN at the quad gates, BP - BN at the lower gates) in
    volts, and {run: (time, the raw file's vectors)}.
    """
    vectors = " ".join(CORE_VECTORS)
    lines = [f"save {vectors}"]

    # DC points, the tone off
    if cases:
        lines.append("alter vgate dc=0")
    for k, case in enumerate(cases):
        levels = control_levels(env, case["ca"], case["cb"], case.get("step"), case.get("hold", True), case.get("cal", True),
                                case.get("cr", RESTORE_IDLE), case.get("on", False))
        lines += [f"alter v{control} dc={value:g}" for control, value in levels.items()]
        lines += ["op", f"let o{k} = v(outp) - v(outn)", f"let a{k} = v(xdut.xgil.qp) - v(xdut.xgil.qn)",
                  f"let b{k} = v(xdut.bp) - v(xdut.bn)", f"print o{k} a{k} b{k}"]
    if cases:
        lines.append("rusage all")

    # carrier runs, the tone on
    for run, ca, cb, hold, *restore in carriers:
        levels = control_levels(env, ca, cb, None, hold, False, *restore, on=bool(restore))
        lines += [f"alter v{control} dc={value:g}" for control, value in levels.items()]
        lines += ["alter vgate dc=1", f"tran {RF_TSTEP:g} {carrier_periods(restore) / FIN:g}", "rusage all",
                  f"write {run}.raw {vectors}"]

    # IN and REF at vref through the host's source resistance: the calibration's own conditions
    # (the splitter draws a few uA from IN and REF at some corners, so an ideal source here moved
    # port B's null by 0.4 mV at ss_hot against the calibration run; design notes)
    stimulus = f".param fin={FIN:g}\nvgate gate 0 0\n.include {ROOT / 'benches/tone.inc'}"
    text = simulate(env, name, core_deck(env, control_levels(env, 32, 32), stimulus, "\n".join(lines)), options=CORE_OPTIONS)

    values = {key.lower(): float(value) for key, value in re.findall(r"(?m)^([oab]\d+)\s*=\s*([-+0-9.eE]+)", text)}
    try:
        points = [(values[f"o{k}"], values[f"a{k}"], values[f"b{k}"]) for k in range(len(cases))]
    except KeyError as missing:
        raise MeasureError(f"the DC points of {name} printed no {missing}") from None
    waves = {}
    for run, _, _, _, *restore in carriers:
        raw = read_raw(env.dir / f"{run}.raw")
        t = vector(raw, "time")
        periods = carrier_periods(restore)
        if abs(t[-1] - periods / FIN) > 1e-3 / FIN:
            raise MeasureError(f"{run} ended at {t[-1]:.5g} s, not after {periods} periods ({periods / FIN:.5g} s)")
        waves[run] = (t, raw)
    return points, waves


def carrier_periods(restore) -> int:
    return RESTORE_PERIODS if restore else RF_PERIODS


def dc_cases(env: Env, cases: list, name: str = "resid_dc") -> list:
    """DC operating points of ferdub_core at forced codes and steps (core_runs' cases), in the
    same mismatch sample as the calibration run."""
    points, _ = core_runs(env, name, cases=cases)
    return points


def carrier_run(env: Env, name: str, ca: int, cb: int, hold: bool = False):
    """One carrier at forced codes (core_runs' carriers); returns the time and the raw file's vectors."""
    _, waves = core_runs(env, name, carriers=[(name, ca, cb, hold)])
    return waves[name]


def rf_figures(t, raw) -> dict:
    """Over the last 8 whole periods of a carrier run: the output's fundamental as a
    phasor (V peak), its second harmonic, and each port's differential DC, drive and HD2."""
    periods = 8
    end = t[-1]
    out = vector(raw, "v(outp)") - vector(raw, "v(outn)")
    h = harmonics(t, out, FIN, end, periods)
    figures = {"lead": phasor(t, out, FIN, end, periods, k=1), "h2": h[2], "out_dc": h[0]}
    for port, (p, n) in (("a", ("v(xdut.xgil.qp)", "v(xdut.xgil.qn)")), ("b", ("v(xdut.bp)", "v(xdut.bn)"))):
        hp = harmonics(t, vector(raw, p) - vector(raw, n), FIN, end, periods)
        figures[f"dc_{port}"], figures[f"drive_{port}"], figures[f"hd2_{port}"] = hp[0], hp[1], hp[2] / hp[1]
    return figures


def offset_cases(ca: int, cb: int) -> list:
    """The eight DC points that give both ports' input-referred offsets at codes ca, cb."""
    na = ca + 1 if ca < 63 else ca - 1
    nb = cb + 1 if cb < 63 else cb - 1
    return [dict(ca=ca, cb=cb, step="sbp"), dict(ca=ca, cb=cb, step="sbn"), dict(ca=na, cb=cb, step="sbp"),
            dict(ca=ca, cb=cb, step="sap"), dict(ca=ca, cb=cb, step="san"), dict(ca=ca, cb=nb, step="sap"),
            dict(ca=ca, cb=cb, step=None, hold=False, cal=False), dict(ca=ca, cb=cb, step=None, hold=True, cal=False)]


def offsets(points: list) -> dict:
    """Input-referred offsets of both ports from the DC points of offset_cases, with the gains used, in mV."""
    (o_ap, a_ap, _), (o_an, _, _), (o_a1, a_a1, _), (o_bp, _, b_bp), (o_bn, _, _), (o_b1, _, b_b1), (_, a_q, b_q), (_, a_h, b_h) = points
    if a_a1 == a_ap or b_b1 == b_bp:
        raise MeasureError("a one-code step moved no port gate: the trim DAC is not connected")
    gain_a = (o_a1 - o_ap) / (a_a1 - a_ap)
    gain_b = (o_b1 - o_bp) / (b_b1 - b_bp)
    if not (gain_a > 0 and gain_b > 0):
        raise MeasureError(f"port gains of the wrong sign (A {gain_a:.3g}, B {gain_b:.3g}): the calibration polarity is broken")
    return {"a_mv": 1e3 * (o_ap - o_an) / (2 * gain_a), "b_mv": 1e3 * (o_bp - o_bn) / (2 * gain_b),
            "gain_a": gain_a, "gain_b": gain_b, "lsb_a_mv": 1e3 * abs(a_a1 - a_ap), "lsb_b_mv": 1e3 * abs(b_b1 - b_bp),
            "quiet_a": a_q, "quiet_b": b_q, "held_a": a_h, "held_b": b_h}


DECISION_MARGIN = 0.1  # LSB: the settling left at a decision (the ferdub architecture, section 3)


def under_null(resid_mv: float, gates: dict, shift_mv: float = 0.0, margin: float = DECISION_MARGIN) -> dict:
    """The codes that a floored search can end on around a port's null, and the worst residual.

    resid_mv is the port's signed input-referred residual at its calibrated code c, gates its gate
    voltage (V) at codes c + k for k = -2 to 1 in the same state, and shift_mv the port's DC move
    from the calibration's state to the state the residual is wanted in (the restore holding).
    The residual moves with the port's gates, code by code. A floored search ends on the highest
    code f whose residual in the calibration's state is negative, and on f - 1 (or f + 1) too when
    the null lies within `margin` of a step above f (or under f + 1), since a decision may be off
    by that much. Returns the codes' offsets from c, the worst residual over them with the shift,
    the code one under the null (f) and the step from f - 1 to f, in mV.
    """
    codes = sorted(gates)
    if codes != [-2, -1, 0, 1]:
        raise MeasureError(f"gate voltages at codes c{codes} where c - 2 to c + 1 are needed")
    volts = [gates[k] for k in codes]
    if any(high <= low for low, high in zip(volts, volts[1:])):
        raise MeasureError(f"port gates {', '.join(f'{v:.6g}' for v in volts)} V do not rise with the code")
    residual = {k: resid_mv + 1e3 * (gates[k] - gates[0]) for k in codes}
    floor = max((k for k in codes if residual[k] < 0), default=None)
    if floor is None or floor == 1 or floor == -2:
        raise MeasureError("the null lies more than a code from the calibrated code (residuals "
                           + ", ".join(f"{residual[k]:.3f}" for k in codes) + " mV at c - 2 to c + 1)")
    ends = [floor]
    if residual[floor] > -margin * (residual[floor] - residual[floor - 1]):
        ends.append(floor - 1)
    if residual[floor + 1] < margin * (residual[floor + 1] - residual[floor]):
        ends.append(floor + 1)
    worst = max(ends, key=lambda k: abs(residual[k] + shift_mv))
    return {"ends": sorted(ends), "worst_mv": residual[worst] + shift_mv, "worst_code": worst, "floor": floor,
            "step_mv": residual[floor] - residual[floor - 1]}


def port_offsets(env: Env, ca: int, cb: int) -> dict:
    """Input-referred offsets of both ports at codes ca, cb, with the gains used, in mV."""
    return offsets(dc_cases(env, offset_cases(ca, cb)))


CARRIES = (16, 24, 32, 40, 48)  # the carries near mid-scale: bit 4 at 16 and 48, bit 3 at 24 and 40, bit 5 at 32


def carry_cases(ca: int, cb: int) -> list:
    """DC points in the calibration's state (HOLD and CAL high, no step) with one trim at each side
    of each carry in CARRIES, the other trim at its calibrated code: trim A's first, then trim B's."""
    return ([dict(ca=c + k, cb=cb, step=None) for c in CARRIES for k in (-1, 0)]
            + [dict(ca=ca, cb=c + k, step=None) for c in CARRIES for k in (-1, 0)])


def largest_step(gates: list) -> dict:
    """The largest of a trim's steps at the carries in CARRIES, from its port's gate voltages (V)
    at codes c - 1 and c for each carry c, in that order; in mV, with the carry it lies at."""
    if len(gates) != 2 * len(CARRIES):
        raise MeasureError(f"{len(gates)} gate voltages where {2 * len(CARRIES)} are needed")
    steps = {c: 1e3 * (gates[2 * k + 1] - gates[2 * k]) for k, c in enumerate(CARRIES)}
    if any(step <= 0 for step in steps.values()):
        raise MeasureError("a carry's step is not positive: " + ", ".join(f"{c - 1}-{c} {v:.3f} mV" for c, v in steps.items()))
    carry = max(steps, key=steps.get)
    return {"step_mv": steps[carry], "carry": carry, "msb_mv": steps[32]}


def resid(env: Env) -> dict:
    """As the module's text says; then, in the same sample, each port's residual with the DC
    restore holding at its learned code (the calibration state's residual plus the port's DC move
    to HOLD and CAL low, the restore on), that move alone, and each trim's largest step at the
    carries near mid-scale (CARRIES): a floored search can end a whole step under a port's null,
    so that step plus the restore's move bounds what the two can leave when a null falls on it."""
    cal = calibrate(env, "resid_cal", tone=False)
    ca, cb, cr = cal["code_a"], cal["code_b"], cal["code_r"]
    states = [dict(ca=ca, cb=cb, step=None), dict(ca=ca, cb=cb, step=None, hold=False, cal=False, cr=cr, on=True)]
    points, _ = core_runs(env, "resid_dc", cases=offset_cases(ca, cb) + offset_cases(32, 32) + states + carry_cases(ca, cb))
    after, before = offsets(points[:8]), offsets(points[8:16])
    (_, a_cal, b_cal), (_, a_held, b_held) = points[16:18]
    carries = points[18:]
    half = len(carries) // 2
    step_a = largest_step([a for _, a, _ in carries[:half]])
    step_b = largest_step([b for _, _, b in carries[half:]])
    shift_a, shift_b = 1e3 * (a_held - a_cal), 1e3 * (b_held - b_cal)
    return {"resid_a_mv": abs(after["a_mv"]), "resid_b_mv": abs(after["b_mv"]), "raw_a_mv": before["a_mv"],
            "raw_b_mv": before["b_mv"], "code_a": ca, "code_b": cb, "code_r": cr, "sat": cal["sat"],
            "gain_a": after["gain_a"], "gain_b": after["gain_b"], "lsb_a_mv": after["lsb_a_mv"], "lsb_b_mv": after["lsb_b_mv"],
            "resid_held_a_mv": abs(after["a_mv"] + shift_a), "resid_held_b_mv": abs(after["b_mv"] + shift_b),
            "shift_held_a_mv": shift_a, "shift_held_b_mv": shift_b,
            "step_max_a_mv": step_a["step_mv"], "step_max_b_mv": step_b["step_mv"],
            "bound_a_mv": step_a["step_mv"] + abs(shift_a), "bound_b_mv": step_b["step_mv"] + abs(shift_b),
            "step_carry_a": step_a["carry"], "step_carry_b": step_b["carry"],
            "step_msb_a_mv": step_a["msb_mv"], "step_msb_b_mv": step_b["msb_mv"]}


def sup_db(rf: dict) -> float:
    """Fundamental suppression of a forced-code RF run: second harmonic over fundamental, in dB."""
    return db(rf["h2"] / abs(rf["lead"]))


def hold(env: Env) -> dict:
    """Calibration with the tone running through it, as in use, against one with it held; then, at
    the codes found with the tone running, each port's residual (as resid takes it) and the
    suppression with the tone on (the design review, S2).

    Each port's residual is also given with the DC restore holding at its learned code (HOLD and
    CAL low, tone off): the calibration state's residual plus the port's DC move between the two
    states. And since which side of a null a floored search lands on turns on tens of microvolts,
    each port's worst residual over the codes it can end on (under_null: at least the code one
    under the null), the other port at its calibrated code and the restore holding. The restore's
    move is taken at the calibrated codes; it learns SP - SN at whatever trim A's code is.
    """
    quiet = calibrate(env, "hold_quiet", tone=False)
    running = calibrate(env, "hold_tone", tone=True)
    ca, cb, cr = running["code_a"], running["code_b"], running["code_r"]
    if not (2 <= ca < 63 and 2 <= cb < 63):
        raise MeasureError(f"codes {ca}, {cb} too near the end of the range to try the codes under the null")
    states = [dict(ca=ca, cb=cb, step=None), dict(ca=ca, cb=cb, step=None, hold=False, cal=False, cr=cr, on=True),
              dict(ca=ca - 1, cb=cb, step="sbp"), dict(ca=ca - 2, cb=cb, step="sbp"),
              dict(ca=ca, cb=cb - 1, step="sap"), dict(ca=ca, cb=cb - 2, step="sap")]
    points, waves = core_runs(env, "hold_core", cases=offset_cases(ca, cb) + states,
                              carriers=[("hold_rf", ca, cb, False, cr)])
    at_codes = offsets(points[:8])
    (_, a_cal, b_cal), (_, a_held, b_held), (_, a_m1, _), (_, a_m2, _), (_, _, b_m1), (_, _, b_m2) = points[8:]
    carrier = rf_figures(*waves["hold_rf"])
    figures = {"hold_code_diff": max(abs(quiet["code_a"] - ca), abs(quiet["code_b"] - cb)),
               "code_a_quiet": quiet["code_a"], "code_b_quiet": quiet["code_b"], "code_a_tone": ca, "code_b_tone": cb,
               "code_r_quiet": quiet["code_r"], "code_r_tone": cr, "sat_tone": running["sat"],
               "resid_a_mv": abs(at_codes["a_mv"]), "resid_b_mv": abs(at_codes["b_mv"]),
               "sup_db": sup_db(carrier), "h2_mvpp": 2e3 * carrier["h2"]}
    (_, a_ap, _), (_, a_a1, _), (_, _, b_bp), (_, _, b_b1) = points[0], points[2], points[3], points[5]
    for port, code, gates, shift in (("a", ca, (a_m2, a_m1, a_ap, a_a1), a_held - a_cal),
                                     ("b", cb, (b_m2, b_m1, b_bp, b_b1), b_held - b_cal)):
        resid_mv = at_codes[f"{port}_mv"]
        ends = under_null(resid_mv, dict(zip((-2, -1, 0, 1), gates)), 1e3 * shift)
        figures.update({f"resid_held_{port}_mv": abs(resid_mv + 1e3 * shift), f"shift_held_{port}_mv": 1e3 * shift,
                        f"under_{port}_mv": abs(ends["worst_mv"]), f"under_{port}_code": code + ends["worst_code"],
                        f"floor_{port}_code": code + ends["floor"], f"floor_step_{port}_mv": ends["step_mv"]})
    return figures


def ledger(env: Env) -> dict:
    """What parts the codes that calibration finds from the codes the carrier wants.

    Calibration (tone held, as in top and resid) gives codes (ca, cb) and the restore's code cr.
    The carrier at (ca, cb) with the restore holding at cr, as after calibration, gives the
    suppression and the terms of the non-offset leakage (the ferdub architecture, section 4; the
    design review, S1): each port's differential DC with the tone on against off, both with the
    restore holding, and each port's HD2. Forced-code RF runs with the restore's correction off at
    (ca, cb), (ca + s, cb) and (ca, cb + s) give the output's fundamental phasor L and each port's
    leakage phasor per code, ka and kb (with the restore on, it would undo trim A's step). The
    carrier's best code for a port, the other held at its calibrated code, is where L's part along
    that port's phasor vanishes: gap = -Re(L conj(k))/|k|^2 codes from the calibrated code. Each
    port's DC with HOLD high against low (tone off) is printed too: calibration runs held, the
    carrier does not. The tone that reaches each port while HOLD is high is the holdleak bench's.
    """
    cal = calibrate(env, "ledger_cal", tone=False)
    ca, cb, cr = cal["code_a"], cal["code_b"], cal["code_r"]
    sa = STEP_CODES if ca + STEP_CODES <= 63 else -STEP_CODES
    sb = STEP_CODES if cb + STEP_CODES <= 63 else -STEP_CODES
    runs = [("ledger_rf0", ca, cb, False), ("ledger_rfa", ca + sa, cb, False), ("ledger_rfb", ca, cb + sb, False),
            ("ledger_rfr", ca, cb, False, cr)]
    held = dict(ca=ca, cb=cb, step=None, hold=False, cal=False, cr=cr, on=True)
    points, waves = core_runs(env, "ledger_core", cases=offset_cases(ca, cb) + [held], carriers=runs)
    at_codes = offsets(points[:8])
    quiet_on = {"a": points[8][1], "b": points[8][2]}
    r0, ra, rb, rr = (rf_figures(*waves[run]) for run, *_ in runs)
    figures = {"code_a": ca, "code_b": cb, "code_r": cr, "sup_db": sup_db(rr), "sup_off_db": sup_db(r0)}
    for port, step, run in (("a", sa, ra), ("b", sb, rb)):
        k = (run["lead"] - r0["lead"]) / step
        if abs(k) == 0:
            raise MeasureError(f"a {step}-code step of port {port.upper()} moved no fundamental: the trim is not connected")
        gap = -(r0["lead"] * np.conj(k)).real / abs(k) ** 2
        left = abs(r0["lead"] + gap * k)
        drive = rr[f"drive_{port}"]
        shift = rr[f"dc_{port}"] - quiet_on[port]
        figures.update({
            f"gap_{port}_codes": gap,
            f"best_sup_{port}_db": db(r0["h2"] / left) if left > 0 else 200.0,
            f"shift_{port}_mv": 1e3 * shift,
            f"shift_{port}_pct": 100 * abs(shift) / drive,
            f"shift_off_{port}_mv": 1e3 * (r0[f"dc_{port}"] - at_codes[f"quiet_{port}"]),
            f"hd2_{port}_dbc": db(rr[f"hd2_{port}"]),
            f"resid_{port}_mv": at_codes[f"{port}_mv"],
            f"held_{port}_mv": 1e3 * (at_codes[f"held_{port}"] - at_codes[f"quiet_{port}"]),
        })
    # The non-offset leakage of the plan's budget, in units of the drive: (hA + hB) + 2 (dA + dB)
    nonoffset = rr["hd2_a"] + rr["hd2_b"] + 2 * (figures["shift_a_pct"] + figures["shift_b_pct"]) / 100
    figures["nonoffset_dbc"] = db(nonoffset)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("resid", "hold", "ledger"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        env = Env()
        figures = {"resid": resid, "hold": hold, "ledger": ledger}[argv[1]](env)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
