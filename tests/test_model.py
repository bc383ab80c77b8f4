"""The model's fit (tools/model.py) against data with a known answer: block-run figures made from
the model's own equations with chosen parameters, turned by an output phase the fit must not need."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model  # noqa: E402
from ferdub_meas import MeasureError  # noqa: E402

W = 2 * math.pi * model.FIN
TRUTH = {"f0": model.FIN, "ga": 1.8, "gb": 1.7, "taua": 1.4e-10, "taub": 1.75e-10, "vca": 0.5, "vcb": 0.3,
         "k": 9.0, "taup": 5e-11, "lr": 2.5e-3, "li": 4e-4, "sa": 1.0, "ms0": 0.018, "taur": model.TAUR}
T2 = (model.RF_PERIODS - model.WINDOW / 2) / model.FIN


def synthetic(truth, turn_out=cmath.exp(0.7j), x_ph=0.19 * cmath.exp(-1.78j), trim_a_on_b=0.98):
    """Block-run figures as the transistor runs would give them, from the model's equations."""
    p = dict(truth)
    x = abs(x_ph)
    rot = x_ph / x
    m_w = 1 - math.exp(-T2 / p["taur"])
    # sa as the fit defines it, so that li means the same in both
    a = (model.port_phasor(p["ga"] * x, p["taua"], W) * np.exp(1j * model.THETA)).real
    b = (model.port_phasor(p["gb"] * x, p["taub"], W) * np.exp(1j * model.THETA)).real
    vx0, vy0 = 0.4e-3, 0.9e-3
    ub = p["vcb"] * np.tanh((b + vy0) / p["vcb"])
    p["sa"] = abs(model.harmonic((1 - np.tanh((a + vx0) / p["vca"]) ** 2) * ub, 1)) / abs(model.harmonic(ub, 1))
    shift = 1.1e-3

    def run(vx, vy):
        f, h2 = model.outputs(p, x, W, vx, vy, m_w)
        return {"x": x_ph, "f": f * turn_out * rot, "h2": h2 * turn_out * rot ** 2,
                "a": model.port_phasor(p["ga"], p["taua"], W) * x_ph, "b": model.port_phasor(p["gb"], p["taub"], W) * x_ph,
                "dc_a": vx + shift * m_w, "dc_b": vy + shift * m_w}

    step = 3e-3
    runs = {"0": run(vx0, vy0), "a": run(vx0 + step, vy0 + trim_a_on_b * step), "b": run(vx0, vy0 + step)}
    dc = {"a_mv": 1e3 * vx0, "b_mv": 1e3 * vy0, "gain_a": p["k"] * p["vcb"], "gain_b": p["k"] * p["vca"],
          "quiet_a": vx0, "quiet_b": vy0}
    env = {"ain": 0.2, "rsrc": 100.0}
    return runs, dc, env, p


def test_fit_recovers_known_parameters():
    runs, dc, env, truth = synthetic(TRUTH)
    p = model.fit(runs["0"]["x"], runs, dc, env)
    for key, tol in (("ga", 1e-6), ("gb", 1e-6), ("taub", 1e-6), ("k", 0.02), ("vca", 0.02),
                     ("vcb", 0.02), ("taua", 0.02), ("lr", 0.02)):
        assert p[key] == pytest.approx(truth[key], rel=tol), key
    assert p["li"] == pytest.approx(truth["li"], abs=0.05 * truth["li"])
    assert max(abs(r) for r in p["fit_residuals_pct"]) < 1.0


def test_fit_leakage_sign_follows_the_data():
    # the leakage phasor turned round must come back turned round: a swapped sign is caught
    runs, dc, env, truth = synthetic(dict(TRUTH, lr=-TRUTH["lr"], li=-TRUTH["li"]))
    p = model.fit(runs["0"]["x"], runs, dc, env)
    assert p["lr"] == pytest.approx(-TRUTH["lr"], rel=0.02)
    assert p["li"] < 0


def test_fit_needs_connected_trims():
    runs, dc, env, _ = synthetic(TRUTH)
    runs["a"] = dict(runs["a"], dc_a=runs["0"]["dc_a"], dc_b=runs["0"]["dc_b"])
    with pytest.raises(MeasureError):
        model.fit(runs["0"]["x"], runs, dc, env)


def test_a_port_that_leads_is_no_all_pass():
    with pytest.raises(MeasureError):
        model.allpass(cmath.exp(0.5j), W, "port A")
    assert model.allpass(cmath.exp(-1j * math.radians(90)), W, "port A") == pytest.approx(1 / W, rel=1e-9)


def test_nominal_header_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n")
    env = model.Env.__new__(model.Env)
    env.dir, env.header, env.netlist, env.vdd = tmp_path, header, tmp_path / "n.spice", 1.8
    text = model.nominal(env).header.read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    header.write_text("* no switch here\n")
    with pytest.raises(MeasureError):
        model.nominal(env)


def test_collect_fails_without_the_run():
    import sweeps
    with pytest.raises(MeasureError):
        sweeps.collect(["nocorner"])


def test_modelfit_figures_come_from_the_fit_own_run():
    # model_h2 reads the model at the fit's codes-32 offsets, beside the transistors' codes-32 run
    runs, dc, env, _ = synthetic(TRUTH)
    p = model.fit(runs["0"]["x"], runs, dc, env)
    check = {"h2": 0.9 * runs["0"]["h2"], "f": runs["0"]["f"]}
    fitted = {"p": p, "dc": dc, "runs": runs, "check": check, "sup_tr": 40.0, "sup_mo": 39.1, "sup_err": 0.9}
    figures = model.fit_figures(fitted)
    assert figures["model_h2_mvpp"] == pytest.approx(0.9 * figures["tr_h2_mvpp"])
    assert figures["fit_h2_err_pct"] == pytest.approx(10.0)
    assert figures["fit_sup_err_db"] == 0.9
    assert (figures["raw_a_mv"], figures["raw_b_mv"]) == (dc["a_mv"], dc["b_mv"])
    assert figures["k"] == p["k"]


@pytest.mark.parametrize("command", ["fit", "bench"])
def test_each_bench_fails_outside_signoff(command, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model.py", command]) == 1
    assert "signoff did not set" in capsys.readouterr().err


def test_an_unknown_command_is_refused():
    assert model.main(["model.py", "agreement"]) == 2
    assert model.main(["model.py"]) == 2
