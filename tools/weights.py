#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# weights.py: offset weights at both ports, tone held and running
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import copy
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calbench import Env, core_runs, rf_figures  # noqa: E402
from ferdub_meas import MeasureError, print_figures  # noqa: E402

SOURCE_V     = 1e-3      # in series with one gate
CODE         = 32        # both trims at mid-scale
LIMIT_PCT    = 5.0       # a weight may move by this share of itself
LIMIT_MV     = 0.05      # or by this much, between the tone held and running
NO_WEIGHT_MV = 1e-3      # a held weight under this has no percentage
OFFSET_NODE  = "offset_gate"
MOS          = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)

# ---------------------------------------------------------------- offset sources

# One side of each pair, every finger of it: the subcircuit, the gate net, and the nets that the
# channel must touch where the gate net drives more than the source (a mirror's diode and twin,
# the up-shift's bypass capacitor on AP).
SOURCES = [
    # name       subcircuit  gate    channel
    ("input",    "splitter", "ap",   ("TA_P",)),
    ("shift",    "splitter", "qd",   ("ap",)),
    ("load",     "splitter", "pb2",  ("TA_P",)),
    ("tia",      "splitter", "TA_P", ()),
    ("follower", "follower", "SP",   ()),
    ("quad",     "gilbert",  "QP",   ("GP", "X1")),
    ("lower",    "gilbert",  "BP",   ()),
]

TRIMS = [
    # name      code A  code B
    ("trim_a",  33,     32),
    ("trim_b",  32,     33),
]

PORTS = ("a", "b")


# ---------------------------------------------------------------- netlist

def logical_lines(text: str) -> list[str]:
    """The netlist's lines with SPICE continuation lines joined to the line they continue."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device_width(words: list[str], name: str) -> float:
    """W x m of a MOS instance line, in um."""
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    try:
        return float(params["w"]) * float(params.get("m", "1"))
    except (KeyError, ValueError):
        raise MeasureError(f"device {name} has no numeric w (or m): {' '.join(words)}") from None


def with_offset(text: str, subckt: str, gate: str, channel=(), volts: float = SOURCE_V):
    """The netlist with a DC source of `volts` in series with the gate of every MOS device of
    `subckt` whose gate is `gate` and whose drain and source touch every net in `channel`.

    Returns (netlist, devices found, their total width in um). Raises MeasureError when the
    subcircuit is missing or defined twice, or no device matches."""
    lines = logical_lines(text)
    spans, start = [], None
    for k, line in enumerate(lines):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = k
        elif key == ".ends" and start is not None:
            spans.append((start, k))
            start = None
    if len(spans) != 1:
        raise MeasureError(f"the netlist defines subcircuit {subckt} {len(spans)} times")
    first, end = spans[0]

    body = " ".join(lines[first:end]).lower().split()
    if OFFSET_NODE in body:
        raise MeasureError(f"subcircuit {subckt} already has a net {OFFSET_NODE}")

    wanted = {net.lower() for net in channel}
    found, width = [], 0.0
    for k in range(first + 1, end):
        words = lines[k].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.match(words[5]):
            continue
        drain, node, source = (word.lower() for word in words[1:4])
        if node != gate.lower() or not wanted <= {drain, source}:
            continue
        width += device_width(words, words[0])
        words[2] = OFFSET_NODE
        lines[k] = " ".join(words)
        found.append(words[0])
    if not found:
        raise MeasureError(f"no MOS device in {subckt} has its gate on {gate}"
                           + (f" and its channel on {', '.join(channel)}" if channel else ""))

    lines.insert(end, f"voffset {OFFSET_NODE} {gate} dc {volts:g}")
    return "\n".join(lines) + "\n", len(found), width


# ---------------------------------------------------------------- weights

def port_weight(base: tuple, case: tuple) -> dict:
    """A source's weight at one port from (held, running) port DC in V, its case and the
    baseline's: held and running weights, their change (running - held) in mV and in % of the
    held weight (negative when the tone shrinks the weight; None when there is no held weight),
    and whether the change is within limits."""
    values = [*base, *case]
    if len(values) != 4 or any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError(f"a port's DC is missing or not a number: baseline {base}, case {case}")
    held = 1e3 * (case[0] - base[0])
    running = 1e3 * (case[1] - base[1])
    change = running - held
    percent = 100 * change / held if abs(held) >= NO_WEIGHT_MV else None
    met = abs(change) <= LIMIT_MV or (percent is not None and abs(percent) <= LIMIT_PCT)
    return {"held_mv": held, "running_mv": running, "change_mv": change, "change_pct": percent, "met": met}


def weight_figures(runs: dict, names: list[str]) -> dict:
    """Figures of every source against the baseline run `base`: runs maps a name to
    {port: (held V, running V)}."""
    missing = [f"{name} {port}" for name in ["base", *names] for port in PORTS if port not in runs.get(name, {})]
    if missing:
        raise MeasureError(f"no port DC of {', '.join(missing)}")
    figures, unmet = {}, 0
    for port in PORTS:
        held, running = runs["base"][port]
        figures[f"base_{port}_held_mv"] = 1e3 * held
        figures[f"base_{port}_running_mv"] = 1e3 * running
    for name in names:
        for port in PORTS:
            weight = port_weight(runs["base"][port], runs[name][port])
            for key in ("held_mv", "running_mv", "change_mv", "change_pct"):
                if weight[key] is not None:
                    figures[f"w_{name}_{port}_{key}"] = weight[key]
            figures[f"w_{name}_{port}_met"] = int(weight["met"])
            unmet += not weight["met"]
    figures["weights_unmet"] = unmet
    return figures


# ---------------------------------------------------------------- runs

def port_dc(env: Env, name: str, netlist: Path, ca: int, cb: int) -> dict:
    """Each port's differential DC with the tone held (IN at REF's DC) and running (the mean over
    a carrier run's last 8 periods), HOLD and CAL low, in one ngspice run.

    The held value is an operating point: a carrier run with the tone held stays at it (within
    1 nV at tt) and would add 1057 time points to the running carrier's 1415."""
    run_env = copy.copy(env)
    run_env.netlist = netlist
    carrier = f"{name}_rf"
    points, waves = core_runs(run_env, name, cases=[dict(ca=ca, cb=cb, step=None, hold=False, cal=False)],
                              carriers=[(carrier, ca, cb, False)])
    _, held_a, held_b = points[0]
    running = rf_figures(*waves[carrier])
    return {"a": (held_a, running["dc_a"]), "b": (held_b, running["dc_b"])}


def bench(env: Env) -> dict:
    # every netlist first, so that a missing device fails before any simulation
    text = env.netlist.read_text()
    netlists, found = {}, {}
    for name, subckt, gate, channel in SOURCES:
        modified, count, width = with_offset(text, subckt, gate, channel)
        netlists[name] = env.dir / f"weights_{name}.spice"
        netlists[name].write_text(modified)
        found[f"devices_{name}"] = count
        found[f"width_{name}_um"] = width

    runs = {"base": port_dc(env, "weights_base", env.netlist, CODE, CODE)}
    for name, *_ in SOURCES:
        runs[name] = port_dc(env, f"weights_{name}", netlists[name], CODE, CODE)
    for name, ca, cb in TRIMS:
        runs[name] = port_dc(env, f"weights_{name}", env.netlist, ca, cb)

    names = [name for name, *_ in SOURCES] + [name for name, *_ in TRIMS]
    return {**weight_figures(runs, names), **found}


def main(argv):
    if len(argv) != 1:
        print("usage: python3 tools/weights.py (run by signoff as the weights bench)", file=sys.stderr)
        return 2
    try:
        figures = bench(Env())
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
