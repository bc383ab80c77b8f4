#!/usr/bin/env python3
"""ferdub's calibration benches, run by signoff as command benches (one corner and sample a run).

    python3 tools/calbench.py resid   residual and raw port offsets after a real calibration
    python3 tools/calbench.py hold    codes with the tone running through calibration, and without

Both simulate through $SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the cells), in
$SIGNOFF_DIR, and exit non-zero when a simulation fails or a figure can't be read.

resid (the ferdub architecture, section 5): a calibration transient with the controller in
Icarus (tone held at its DC, as in the top bench) gives the codes; then DC operating points of
ferdub_core, the same netlist without the controller, in the same mismatch sample (same seed, same
devices in the same order), at those codes and at mid-scale. A port's input-referred offset is
(Vout(step +) - Vout(step -)) / (2 G), where the other port is stepped each way and G is the DC
gain from the port's gates to the output, taken from a one-code step at the gates.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ferdub_meas import MeasureError, print_figures, read_raw, vector  # noqa: E402
from rfpost import code, crossing  # noqa: E402

ROOT = Path.cwd()
EN_AT = 40e-9          # enable, after the circuit settles
CAL_STOP = 1.45e-6     # the calibration takes 32 cycles of 40 ns after enable, 1.28 us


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


def simulate(env: Env, name: str, body: str) -> str:
    deck = env.dir / f"{name}.sp"
    deck.write_text(f"* ferdub {name}\n.include {env.header}\n.include {env.netlist}\n{body}\n.end\n")
    log = env.dir / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env.dir, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=40 * 60)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name} ({log}): {bad[:2] or 'exit code ' + str(done.returncode)}")
    return text


def calibrate(env: Env, name: str, tone: bool) -> dict:
    """One calibration transient with the controller; returns codes, sat and the time to DONE."""
    gate = "1" if tone else "0"
    body = f"""{top_text(env)}
{host_text()}
vgate gate 0 {gate}
bgen gen 0 v = vref + ain*sin(2*pi*1.22e9*time)*v(gate)
rsrc gen in {{rsrc}}
vref refs 0 {{vref}}
rref refs ref {{rsrc}}
vclk clks 0 pulse(0 {{vdd}} 0 200p 200p {{0.5/fclk-200p}} {{1/fclk}})
rclk clks clk 50
ven ens 0 pwl(0 0 {EN_AT:g} 0 {EN_AT + 1e-9:g} {{vdd}})
ren ens en 1k
vmeas vdd vddf 0
xdut in ref clk en ibias outp outn done sat vddf 0 ferdub
cl1 outp 0 {{cload}}
cl2 outn 0 {{cload}}
.tran 100p {CAL_STOP:g}
.control
run
write {name}.raw v(en) v(done) v(sat) v(xdut.ca5) v(xdut.ca4) v(xdut.ca3) v(xdut.ca2) v(xdut.ca1) v(xdut.ca0)
+ v(xdut.cb5) v(xdut.cb4) v(xdut.cb3) v(xdut.cb2) v(xdut.cb1) v(xdut.cb0)
.endc"""
    simulate(env, name, body)
    raw = read_raw(env.dir / f"{name}.raw")
    t = vector(raw, "time")
    t_en = crossing(t, vector(raw, "v(en)"), env.vdd / 2)
    t_done = crossing(t, vector(raw, "v(done)"), env.vdd / 2, after=t_en)   # fails if DONE never rose
    return {"code_a": code(raw, "xdut.ca", t[-1], env.vdd / 2), "code_b": code(raw, "xdut.cb", t[-1], env.vdd / 2),
            "sat": int(vector(raw, "v(sat)")[-1] > env.vdd / 2), "cal_us": (t_done - t_en) * 1e6}


CONTROLS = ["hold", "cal", "sap", "san", "sbp", "sbn"] + [f"ca{k}" for k in range(5, -1, -1)] + [f"cb{k}" for k in range(5, -1, -1)]


def dc_cases(env: Env, cases: list) -> list:
    """DC operating points of ferdub_core at forced codes and steps, in the same mismatch sample.

    cases: dicts with ca, cb (codes) and step ('sap', 'san', 'sbp' or 'sbn'). Returns, per case,
    (OUTP - OUTN, QP - QN at the quad gates, BP - BN at the lower gates) in volts.
    """
    sources = "\n".join(f"v{name} {name} 0 0" for name in CONTROLS)
    lines = []
    for k, case in enumerate(cases):
        levels = {name: 0.0 for name in CONTROLS}
        levels["hold"] = levels["cal"] = env.vdd
        levels[case["step"]] = env.vdd
        for port in ("ca", "cb"):
            for bit in range(6):
                levels[f"{port}{bit}"] = env.vdd * ((case[port] >> bit) & 1)
        lines += [f"alter v{name} dc={value:g}" for name, value in levels.items()]
        lines += ["op", f"let o{k} = v(outp) - v(outn)", f"let a{k} = v(xdut.xgil.qp) - v(xdut.xgil.qn)",
                  f"let b{k} = v(xdut.bp) - v(xdut.bn)", f"print o{k} a{k} b{k}"]
    # The same devices in the same order as the calibration run (host, then the core), so that the
    # seed draws the same mismatch sample; the controller's glue holds no device with mismatch.
    body = f"""{top_text(env)}
{host_text()}
vin in 0 {{vref}}
vref ref 0 {{vref}}
vclk clk 0 {{vdd}}
vmeas vdd vddf 0
xdut in ref ibias outp outn hold cal sap san sbp sbn ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0 clk cmp vddf 0 ferdub_core
{sources}
cl1 outp 0 {{cload}}
cl2 outn 0 {{cload}}
.control
set width=200
{chr(10).join(lines)}
.endc"""
    text = simulate(env, "resid_dc", body)
    values = {name.lower(): float(value) for name, value in re.findall(r"(?m)^([oab]\d+)\s*=\s*([-+0-9.eE]+)", text)}
    try:
        return [(values[f"o{k}"], values[f"a{k}"], values[f"b{k}"]) for k in range(len(cases))]
    except KeyError as missing:
        raise MeasureError(f"the DC run printed no {missing}") from None


def port_offsets(env: Env, ca: int, cb: int) -> dict:
    """Input-referred offsets of both ports at codes ca, cb, with the gains used, in mV."""
    na = ca + 1 if ca < 63 else ca - 1
    nb = cb + 1 if cb < 63 else cb - 1
    cases = [dict(ca=ca, cb=cb, step="sbp"), dict(ca=ca, cb=cb, step="sbn"), dict(ca=na, cb=cb, step="sbp"),
             dict(ca=ca, cb=cb, step="sap"), dict(ca=ca, cb=cb, step="san"), dict(ca=ca, cb=nb, step="sap")]
    (o_ap, a_ap, _), (o_an, _, _), (o_a1, a_a1, _), (o_bp, _, b_bp), (o_bn, _, _), (o_b1, _, b_b1) = dc_cases(env, cases)
    if a_a1 == a_ap or b_b1 == b_bp:
        raise MeasureError("a one-code step moved no port gate: the trim DAC is not connected")
    gain_a = (o_a1 - o_ap) / (a_a1 - a_ap)
    gain_b = (o_b1 - o_bp) / (b_b1 - b_bp)
    if not (gain_a > 0 and gain_b > 0):
        raise MeasureError(f"port gains of the wrong sign (A {gain_a:.3g}, B {gain_b:.3g}): the calibration polarity is broken")
    return {"a_mv": 1e3 * (o_ap - o_an) / (2 * gain_a), "b_mv": 1e3 * (o_bp - o_bn) / (2 * gain_b),
            "gain_a": gain_a, "gain_b": gain_b, "lsb_a_mv": 1e3 * abs(a_a1 - a_ap), "lsb_b_mv": 1e3 * abs(b_b1 - b_bp)}


def resid(env: Env) -> dict:
    cal = calibrate(env, "resid_cal", tone=False)
    after = port_offsets(env, cal["code_a"], cal["code_b"])
    before = port_offsets(env, 32, 32)
    return {"resid_a_mv": abs(after["a_mv"]), "resid_b_mv": abs(after["b_mv"]), "raw_a_mv": before["a_mv"],
            "raw_b_mv": before["b_mv"], "code_a": cal["code_a"], "code_b": cal["code_b"], "sat": cal["sat"],
            "gain_a": after["gain_a"], "gain_b": after["gain_b"], "lsb_a_mv": after["lsb_a_mv"], "lsb_b_mv": after["lsb_b_mv"]}


def hold(env: Env) -> dict:
    quiet = calibrate(env, "hold_quiet", tone=False)
    running = calibrate(env, "hold_tone", tone=True)
    return {"hold_code_diff": max(abs(quiet["code_a"] - running["code_a"]), abs(quiet["code_b"] - running["code_b"])),
            "code_a_quiet": quiet["code_a"], "code_b_quiet": quiet["code_b"],
            "code_a_tone": running["code_a"], "code_b_tone": running["code_b"]}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("resid", "hold"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        env = Env()
        figures = {"resid": resid, "hold": hold}[argv[1]](env)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
