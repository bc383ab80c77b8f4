"""Tests of the calibration benches' own arithmetic: the codes a floored search can end on, and
a trim's largest step at the carries near mid-scale."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from calbench import CARRIES, largest_step, under_null  # noqa: E402
from ferdub_meas import MeasureError  # noqa: E402


def gates(*steps_mv, at=0.8):
    """Gate voltages at codes c - 2 to c + 1 from the three steps between them, in mV."""
    volts = [at - 1e-3 * (steps_mv[0] + steps_mv[1]), at - 1e-3 * steps_mv[1], at, at + 1e-3 * steps_mv[2]]
    return dict(zip((-2, -1, 0, 1), volts))


def test_null_just_above_a_large_step():
    # calibrated code 32 lies 0.03 mV under the null; the step from 31 to 32 is 1.01 mV (the MSB
    # carry): a decision 0.03 mV off ends on 31 and leaves 1.04 mV
    found = under_null(-0.03, gates(0.86, 1.01, 0.86))
    assert found["ends"] == [-1, 0]
    assert found["worst_code"] == -1 and found["floor"] == 0
    assert found["worst_mv"] == pytest.approx(-1.04, abs=1e-9)
    assert found["step_mv"] == pytest.approx(1.01, abs=1e-9)


def test_null_mid_step_has_one_end():
    found = under_null(-0.4, gates(0.86, 0.86, 0.86))
    assert found["ends"] == [0]
    assert found["worst_mv"] == pytest.approx(-0.4, abs=1e-9)


def test_calibrated_code_over_the_null():
    # code c leaves +0.83 mV of a 0.86 mV step: the floor is c - 1, 0.03 mV under the null, and a
    # decision that far off ends on c - 2
    found = under_null(0.83, gates(0.86, 0.86, 0.86))
    assert found["floor"] == -1 and found["ends"] == [-2, -1]
    assert found["worst_code"] == -2 and found["worst_mv"] == pytest.approx(-0.89, abs=1e-9)


def test_null_just_under_the_calibrated_code():
    # code c leaves +0.03 mV: the floor c - 1 leaves 0.83 mV, and a decision 0.03 mV off ends on c
    found = under_null(0.03, gates(0.86, 0.86, 0.86))
    assert found["floor"] == -1 and found["ends"] == [-1, 0]
    assert found["worst_code"] == -1 and found["worst_mv"] == pytest.approx(-0.83, abs=1e-9)


def test_shift_adds_with_its_sign():
    # the restore's move of +0.1 mV shrinks the worst residual of -1.04 mV, -0.1 mV grows it
    assert under_null(-0.03, gates(0.86, 1.01, 0.86), 0.1)["worst_mv"] == pytest.approx(-0.94, abs=1e-9)
    assert under_null(-0.03, gates(0.86, 1.01, 0.86), -0.1)["worst_mv"] == pytest.approx(-1.14, abs=1e-9)


def test_unequal_steps_in_both_orders():
    large_under = under_null(-0.05, gates(0.8, 1.2, 0.8))
    large_over = under_null(-0.05, gates(0.8, 0.8, 1.2))
    assert large_under["worst_mv"] == pytest.approx(-1.25, abs=1e-9)
    assert large_over["worst_mv"] == pytest.approx(-0.85, abs=1e-9)


def test_gates_that_do_not_rise_fail():
    with pytest.raises(MeasureError):
        under_null(-0.1, gates(0.86, -0.2, 0.86))
    with pytest.raises(MeasureError):
        under_null(-0.1, gates(0.86, 0.0, 0.86))


def test_missing_codes_fail():
    with pytest.raises(MeasureError):
        under_null(-0.1, {-1: 0.799, 0: 0.8, 1: 0.801})


def test_null_more_than_a_code_away_fails():
    with pytest.raises(MeasureError):
        under_null(2.0, gates(0.86, 0.86, 0.86))     # c - 2 still over the null
    with pytest.raises(MeasureError):
        under_null(-1.5, gates(0.86, 0.86, 0.86))    # c + 1 still under it


def carry_gates(steps_mv, at=0.8):
    """Gate voltages at codes c - 1 and c for each carry c in CARRIES, from each carry's step in mV."""
    volts = []
    for k, step in enumerate(steps_mv):
        low = at + 0.01 * k
        volts += [low, low + 1e-3 * step]
    return volts


def test_largest_step_is_the_msb_carry():
    found = largest_step(carry_gates([0.86, 0.84, 1.19, 0.85, 0.86]))
    assert found["carry"] == 32
    assert found["step_mv"] == pytest.approx(1.19, abs=1e-9)
    assert found["msb_mv"] == pytest.approx(1.19, abs=1e-9)


def test_largest_step_elsewhere_keeps_the_msb_figure():
    found = largest_step(carry_gates([0.93, 0.84, 0.80, 0.85, 0.86]))
    assert found["carry"] == CARRIES[0]
    assert found["step_mv"] == pytest.approx(0.93, abs=1e-9)
    assert found["msb_mv"] == pytest.approx(0.80, abs=1e-9)


def test_largest_step_needs_every_carry():
    with pytest.raises(MeasureError):
        largest_step(carry_gates([0.86, 0.84, 1.19, 0.85]))


def test_a_carry_that_falls_is_an_error():
    with pytest.raises(MeasureError):
        largest_step(carry_gates([0.86, 0.84, -0.1, 0.85, 0.86]))
