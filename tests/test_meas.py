"""Tests of ferdub's measurement code: known tones, both orders of unequal values, and inputs
that must fail (missing, garbled)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from ferdub_meas import MeasureError, code, crossing, db, harmonics, phasor, read_raw, vector, worst  # noqa: E402
import rfpost  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
from make_cases import write_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    write_cases(folder)
    return folder


def uneven_tone(f0, amps, phases=None, periods=10, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.7, 400 * periods))])
    t *= periods / f0 / t[-1]
    phases = phases or [0.0] * len(amps)
    v = amps[0] + sum(a * np.cos(2 * np.pi * k * f0 * t + p) for k, (a, p) in enumerate(zip(amps, phases)) if k)
    return t, v


def test_known_harmonic_ratio():
    # fundamental 3 mV against a 100 mV second harmonic: 30.46 dB of suppression
    t, v = uneven_tone(1.22e9, [0.01, 0.003, 0.1, 0.001])
    h = harmonics(t, v, 1.22e9, t[-1], 8)
    assert h[0] == pytest.approx(0.01, abs=2e-5)
    assert h[1] == pytest.approx(0.003, rel=0.01)
    assert h[2] == pytest.approx(0.1, rel=0.005)
    assert h[3] == pytest.approx(0.001, rel=0.05)
    assert db(h[2] / h[1]) == pytest.approx(20 * math.log10(0.1 / 0.003), abs=0.1)


def test_factor_of_two_and_sign_are_seen():
    t, v = uneven_tone(1e9, [-0.02, 0.2, 0.1])
    h = harmonics(t, v, 1e9, t[-1], 8)
    assert h[0] == pytest.approx(-0.02, abs=1e-4)       # a swapped sign of the mean shows
    assert h[1] / h[2] == pytest.approx(2.0, rel=0.01)   # a factor of two shows
    p_pos = phasor(t, v, 1e9, t[-1], 8, k=1)
    p_neg = phasor(t, -v, 1e9, t[-1], 8, k=1)
    assert p_pos.real == pytest.approx(0.2, rel=0.01)
    assert p_neg.real == pytest.approx(-0.2, rel=0.01)


def test_window_outside_the_run_fails():
    t, v = uneven_tone(1e9, [0, 0.1])
    with pytest.raises(MeasureError):
        harmonics(t, v, 1e9, t[-1], 20)          # 20 periods asked, 10 run
    with pytest.raises(MeasureError):
        harmonics(t, v, 1e9, t[-1] * 1.5, 4)     # ends after the run


def test_worst_in_both_orders():
    assert worst([31.0, 45.0]) == 31.0
    assert worst([45.0, 31.0]) == 31.0
    assert worst([0.4, 0.9], lowest=False) == 0.9
    assert worst([0.9, 0.4], lowest=False) == 0.9
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def test_db_of_nothing_fails():
    with pytest.raises(MeasureError):
        db(0.0)


@pytest.mark.parametrize("name", ["tone_binary.raw", "tone_ascii.raw"])
def test_raw_files_read(name, cases):
    raw = read_raw(cases / name)
    t, v = vector(raw, "time"), vector(raw, "V(a)")
    h = harmonics(t, v, 1e9, t[-1], 6)
    assert h[0] == pytest.approx(-0.05, abs=1e-4)
    assert h[1] == pytest.approx(0.2, rel=0.005)
    assert h[2] == pytest.approx(0.02, rel=0.02)


def test_garbled_raw_fails(cases):
    with pytest.raises(MeasureError):
        read_raw(cases / "garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_missing_vector_fails(cases):
    raw = read_raw(cases / "tone_binary.raw")
    with pytest.raises(MeasureError):
        vector(raw, "v(b)")


# ---- rfpost on a run folder made here: a raw file in ngspice's binary layout and a run.log

def write_raw(path, columns):
    names = list(columns)
    n = len(columns[names[0]])
    head = ("Title: t\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {n}\nVariables:\n"
            + "".join(f"\t{k}\t{name}\tx\n" for k, name in enumerate(names)) + "Binary:\n")
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(head.encode() + data.tobytes())


def rf_folder(tmp_path, fin=1.22e9, log=True):
    periods = 14
    t = np.linspace(0, periods / fin, periods * 400 + 1)
    w = 2 * np.pi * fin * t
    cols = {
        "time": t,
        "v(outp)": 1.5 + 0.5 * (0.15 * np.cos(2 * w) + 0.002 * np.cos(w) + 0.01),
        "v(outn)": 1.5 - 0.5 * (0.15 * np.cos(2 * w) + 0.002 * np.cos(w) + 0.01),
        "v(gate)": np.ones_like(t),
        "v(xdut.xcore.xgil.qp)": 1.58 + 0.17 * np.cos(w) + 0.0005 * np.cos(2 * w),
        "v(xdut.xcore.xgil.qn)": 1.58 - 0.17 * np.cos(w),
        "v(xdut.xcore.bp)": 1.0 + 0.16 * np.cos(w),
        "v(xdut.xcore.bn)": 1.0 - 0.16 * np.cos(w) - 0.0003 * np.cos(2 * w),
    }
    write_raw(tmp_path / "rf.raw", cols)
    if log:
        (tmp_path / "run.log").write_text(f"some line\nfin_hz              =  {fin:.6e}\n")
    return tmp_path


def test_rfpost_rf_figures(tmp_path):
    f = rfpost.rf(rf_folder(tmp_path))
    assert f["h2_mvpp"] == pytest.approx(300.0, rel=0.005)
    assert f["drive_a_mv"] == pytest.approx(340.0, rel=0.005)
    assert f["drive_b_mv"] == pytest.approx(320.0, rel=0.005)
    assert f["hd2_a_dbc"] == pytest.approx(20 * math.log10(0.0005 / 0.34), abs=0.1)
    assert f["dc_ratio"] == pytest.approx(0.01 / 0.15, rel=0.01)


def test_rfpost_needs_the_log(tmp_path):
    with pytest.raises(MeasureError):
        rfpost.rf(rf_folder(tmp_path, log=False))


def test_rfpost_cli_fails_on_garbled(tmp_path):
    folder = rf_folder(tmp_path)
    (folder / "rf.raw").write_bytes((folder / "rf.raw").read_bytes()[:500])
    assert rfpost.main(["rfpost", "rf", str(folder)]) == 1


def test_gate_windows_and_crossing():
    t = np.linspace(0, 10, 1001)
    gate = ((t > 1) & (t < 3)) | (t > 7)
    w = rfpost.gate_windows(t, gate.astype(float))
    assert len(w) == 2
    assert w[0][0] == pytest.approx(1.01, abs=0.02) and w[0][1] == pytest.approx(3.0, abs=0.02)
    assert crossing(t, t, 4.0) == pytest.approx(4.0)
    assert crossing(t, t, 4.0, after=2.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        crossing(t, -t, 4.0)


def test_crossing_skips_edges_before_after():
    # two rising edges, at 2 and at 6, and a falling one at 4: the first rise after 3 is at 6
    t = np.linspace(0, 8, 801)
    v = np.where(t < 2, 0.0, 1.0) - np.where((t >= 4) & (t < 6), 1.0, 0.0)
    assert crossing(t, v, 0.5) == pytest.approx(2.0, abs=0.02)
    assert crossing(t, v, 0.5, after=3.0) == pytest.approx(6.0, abs=0.02)


def test_code_reads_msb_first():
    t = np.array([0.0, 1.0])
    raw = {"time": t}
    for k, bit in zip(range(5, -1, -1), [1, 0, 1, 1, 0, 0]):   # 101100 = 44
        raw[f"v(xdut.ca{k})"] = np.full(2, 1.8 * bit)
    assert code(raw, "xdut.ca", 1.0, 0.9) == 44


def top_folder(tmp_path, fin=1.22e9):
    """A top run made here: tone before enable with 10 dB of suppression, after calibration 40 dB."""
    per = 1 / fin
    t = np.linspace(0, 60 * per, 60 * 200 + 1)
    w = 2 * np.pi * fin * t
    gate = ((t >= 5 * per) & (t < 25 * per)) | (t >= 40 * per)
    after = t >= 40 * per
    h1 = np.where(after, 0.001, 0.0316)      # 0.1 V of second harmonic: 40 dB, then 10 dB
    diff = gate * (0.1 * np.cos(2 * w) + h1 * np.cos(w)) + 0.002
    cols = {
        "time": t, "v(outp)": 1.5 + diff / 2, "v(outn)": 1.5 - diff / 2, "v(gate)": gate.astype(float),
        "v(en)": np.where(t > 27 * per, 1.8, 0.0), "v(done)": np.where(t > 37 * per, 1.8, 0.0),
        "v(sat)": np.zeros_like(t), "i(vmeas)": np.full_like(t, 5e-3), "i(vbgs)": np.full_like(t, -5e-5),
        "v(xdut.xcore.xgil.qp)": 1.58 + gate * 0.15 * np.cos(w) + 0.0015, "v(xdut.xcore.xgil.qn)": 1.58 - gate * 0.15 * np.cos(w),
        "v(xdut.xcore.bp)": 1.0 + gate * 0.14 * np.cos(w), "v(xdut.xcore.bn)": 1.0 - gate * 0.14 * np.cos(w) + 0.0007,
    }
    for k, bit in zip(range(5, -1, -1), [1, 0, 0, 1, 1, 0]):       # code A 38
        cols[f"v(xdut.ca{k})"] = np.full_like(t, 1.8 * bit)
    for k, bit in zip(range(5, -1, -1), [0, 1, 1, 1, 0, 1]):       # code B 29
        cols[f"v(xdut.cb{k})"] = np.full_like(t, 1.8 * bit)
    for k, bit in zip(range(8, -1, -1), [1, 0, 0, 1, 0, 1, 1, 0, 0]):   # restore's code 300
        cols[f"v(xdut.cr{k})"] = np.full_like(t, 1.8 * bit)
    write_raw(tmp_path / "top.raw", cols)
    (tmp_path / "run.log").write_text(f"fin_hz = {fin:.6e}\n")
    return tmp_path, per


def test_rfpost_top_figures(tmp_path):
    folder, per = top_folder(tmp_path)
    f = rfpost.top(folder)
    assert f["sup_raw_db"] == pytest.approx(20 * math.log10(0.1 / 0.0316), abs=0.05)
    assert f["sup_db"] == pytest.approx(40.0, abs=0.05)
    assert f["cal_us"] == pytest.approx(10 * per * 1e6, rel=0.01)
    assert f["idd_ma"] == pytest.approx(5.05, rel=1e-3)
    assert (f["code_a"], f["code_b"], f["code_r"], f["sat"]) == (38, 29, 300, 0)
    assert f["port_dc_a_mv"] == pytest.approx(1.5, abs=0.01)
    assert f["port_dc_b_mv"] == pytest.approx(-0.7, abs=0.01)    # a swapped sign shows
    assert f["drive_a_mv"] == pytest.approx(300.0, rel=0.005)


def test_rfpost_top_window_start(tmp_path):
    # the second interval opens at 40 periods and the run ends at 60: the last 8 whole periods
    # start 12 periods after the tone
    folder, per = top_folder(tmp_path)
    assert rfpost.top(folder)["window_ns"] == pytest.approx(12 * per * 1e9, rel=1e-3)


def test_rfpost_startup_reads_one_interval(tmp_path):
    folder, per = top_folder(tmp_path)
    raw = read_raw(folder / "top.raw")
    raw["v(gate)"] = (raw["time"] >= 40 * per).astype(float)
    write_raw(folder / "top.raw", raw)
    f = rfpost.top(folder, windows_expected=1)
    assert "sup_raw_db" not in f
    assert f["sup_db"] == pytest.approx(40.0, abs=0.05)
    with pytest.raises(MeasureError):
        rfpost.top(folder)                      # the top bench needs both intervals


def test_rfpost_top_needs_two_gate_windows(tmp_path):
    folder, _ = top_folder(tmp_path)
    raw = read_raw(folder / "top.raw")
    raw["v(gate)"] = np.ones_like(raw["time"])
    write_raw(folder / "top.raw", raw)
    with pytest.raises(MeasureError):
        rfpost.top(folder)


# ---- holdpost on a run folder made here: three raw files (held, on, off) and a run.log

import holdpost  # noqa: E402


def hold_folder(tmp_path, fin=1.22e9, leak=(0.0034, 0.0016), drive=(0.17, 0.16), dc_on=(0.0020, -0.0005),
                dc_off=(0.0005, 0.0010), skip=None):
    """Port A = QP - QN and port B = BP - BN, each split over its two nodes; 40 whole periods."""
    periods = 40
    t = np.linspace(0, periods / fin, periods * 200 + 1)
    w = 2 * np.pi * fin * t
    runs = {"held": (leak, dc_off), "on": (drive, dc_on), "off": ((0.0, 0.0), dc_off)}
    for name, ((amp_a, amp_b), (dc_a, dc_b)) in runs.items():
        if name == skip:
            continue
        cols = {
            "time": t,
            "v(xdut.xgil.qp)": 1.58 + amp_a * np.cos(w) + dc_a,
            "v(xdut.xgil.qn)": 1.58 - amp_a * np.cos(w),
            "v(xdut.bp)": 1.0 + amp_b * np.cos(w),
            "v(xdut.bn)": 1.0 - amp_b * np.cos(w) - dc_b,
            "v(xdut.sp)": 1.58 + amp_a * np.cos(w) + dc_a,
            "v(xdut.sn)": 1.58 - amp_a * np.cos(w),
        }
        write_raw(tmp_path / f"holdleak_{name}.raw", cols)
    (tmp_path / "run.log").write_text(f"fin_hz = {fin:.6e}\n")
    return tmp_path


def test_holdpost_figures(tmp_path):
    folder = hold_folder(tmp_path)
    runs = [holdpost.port_harmonics(folder / f"holdleak_{n}.raw", 1.22e9) for n in ("held", "on", "off")]
    f = holdpost.figures_from(*runs)
    # leak: 2 x 3.4 mV of 2 x 170 mV is 2 %; port B 2 x 1.6 of 2 x 160 is 1 % (unequal, both orders)
    assert f["leak_a_pct"] == pytest.approx(2.0, rel=0.005)
    assert f["leak_b_pct"] == pytest.approx(1.0, rel=0.005)
    assert f["drive_a_mv"] == pytest.approx(340.0, rel=0.005)
    assert f["drive_b_mv"] == pytest.approx(320.0, rel=0.005)
    # shift: on minus off; port B's sign is negative (a swapped sign shows)
    assert f["shift_a_mv"] == pytest.approx(1.5, abs=0.005)
    assert f["shift_b_mv"] == pytest.approx(-1.5, abs=0.005)


def test_holdpost_swapped_ports(tmp_path):
    folder = hold_folder(tmp_path, leak=(0.0016, 0.0034), drive=(0.16, 0.17))
    runs = [holdpost.port_harmonics(folder / f"holdleak_{n}.raw", 1.22e9) for n in ("held", "on", "off")]
    f = holdpost.figures_from(*runs)
    assert f["leak_a_pct"] == pytest.approx(1.0, rel=0.005)
    assert f["leak_b_pct"] == pytest.approx(2.0, rel=0.005)


def test_holdpost_fails_without_a_run(tmp_path):
    folder = hold_folder(tmp_path, skip="off")
    assert holdpost.main(["holdpost", str(folder)]) == 1


def test_holdpost_fails_on_garbled(tmp_path):
    folder = hold_folder(tmp_path)
    path = folder / "holdleak_held.raw"
    path.write_bytes(path.read_bytes()[:700])
    assert holdpost.main(["holdpost", str(folder)]) == 1


def test_holdpost_fails_without_drive(tmp_path):
    folder = hold_folder(tmp_path, drive=(0.0, 0.16))
    runs = [holdpost.port_harmonics(folder / f"holdleak_{n}.raw", 1.22e9) for n in ("held", "on", "off")]
    with pytest.raises(MeasureError):
        holdpost.figures_from(*runs)
