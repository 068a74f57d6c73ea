# ---------------------------------------------------------------------------
# test_accuracy.py  Characteriser within 1 % of a fine-step reference
# ---------------------------------------------------------------------------
from dataclasses import replace

import pytest

from tavis.characterise.accuracy import (COLD, COLD_SAMPLES, LIMIT, SCALE_FLOOR, AccuracyError, Row, check,
                                        run_samples, worst)
from tavis.config import Corner
from tavis.spice.runner import Runner


@pytest.mark.ngspice
def test_fine_step_reference_cold(kit, netlists, reference, header, workers, tmp_path):
    vdd, temp = COLD
    corner = Corner("tt_n40C_1v00", "tt", vdd, temp)
    rows = run_samples(kit, netlists, reference, header, corner, Runner(tmp_path, workers), COLD_SAMPLES)
    assert len(rows) == 16
    error = check(rows)
    print(f"{vdd} V, {temp} C: worst {100 * error:.3f} % over {len(rows)} points")


def row(delay_error=0.0, transition_error=0.0, probe="p"):
    return Row(1.8, probe, 0.01, 0.0005, 100e-12 * (1 + delay_error), 100e-12,
               50e-12 * (1 + transition_error), 50e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("vdd", [1.80, 1.00])
def test_fine_step_reference(vdd, kit, netlists, reference, header, workers, tmp_path):
    corner = Corner(f"tt_025C_{vdd}", "tt", vdd, 25.0)
    rows = run_samples(kit, netlists, reference, header, corner, Runner(tmp_path, workers))
    assert len(rows) == 32
    error = check(rows)
    print(f"{vdd} V: worst {100 * error:.3f} % over {len(rows)} points")


def test_limit_just_past_fails():
    assert check([row(delay_error=LIMIT * 0.999)]) <= LIMIT
    with pytest.raises(AccuracyError, match="fine-step reference"):
        check([row(delay_error=LIMIT * 1.001)])
    with pytest.raises(AccuracyError):
        check([row(transition_error=-LIMIT * 1.001)])


def test_worst_is_found_in_either_order():
    small, large = row(0.002, probe="small"), row(0.02, probe="large")
    for rows in ([small, large], [large, small]):
        with pytest.raises(AccuracyError, match="large"):
            check(rows)


def test_near_zero_delay_is_held_to_the_floor():
    near_zero = Row(1.8, "zero", 1.5, 0.0005, -0.078e-12, -0.074e-12, 50e-12, 50e-12)
    assert check([near_zero]) == pytest.approx(0.004e-12 / SCALE_FLOOR)
    just_past = Row(1.8, "zero", 1.5, 0.0005, 0.1001e-12, 0.0, 50e-12, 50e-12)
    with pytest.raises(AccuracyError):
        check([just_past])


def test_empty_sample_fails():
    with pytest.raises(AccuracyError, match="no sample"):
        check([])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf")])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("place", ["first", "last"])
def test_non_finite_error_fails_wherever_it_stands(value, quantity, place):
    good = row(0.001, probe="good")
    broken = row(probe="broken")
    broken = replace(broken, **{quantity: value})
    rows = [broken, good] if place == "first" else [good, broken]
    with pytest.raises(AccuracyError, match=f"broken .* no finite {quantity} error"):
        check(rows)
    with pytest.raises(AccuracyError, match="broken"):
        worst(rows)


def test_non_finite_reference_fails():
    broken = replace(row(probe="broken"), transition_reference=float("nan"))
    with pytest.raises(AccuracyError, match="broken"):
        check([row(probe="good"), broken])
