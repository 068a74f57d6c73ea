# ---------------------------------------------------------------------------
# test_equality.py  Reduced model include against the full section
# ---------------------------------------------------------------------------
import pytest

from tavis.characterise.equality import LIMIT, EqualityError, Pair, check, worst


def pair(reduced, full=100e-12, point="p"):
    return Pair("tt_025C_1v80", "case", point, "slew", reduced, full)


def test_limit_just_past_fails():
    assert check([pair(100e-12 * (1 + 0.99 * LIMIT))]).point == "p"
    with pytest.raises(EqualityError, match="0.0101 % apart"):
        check([pair(100e-12 * (1 + 1.01 * LIMIT))])
    with pytest.raises(EqualityError, match="full section"):
        check([pair(100e-12 * (1 - 1.01 * LIMIT))])


def test_worst_in_both_orders():
    small, large = pair(100.001e-12, point="small"), pair(100.002e-12, point="large")
    assert worst([small, large]).point == worst([large, small]).point == "large"


@pytest.mark.parametrize("reduced, full", [(float("nan"), 1e-12), (1e-12, float("inf")), (0.0, 1e-12),
                                           (1e-12, -1e-12)])
def test_garbled_value_fails(reduced, full):
    with pytest.raises(EqualityError, match="not a positive time"):
        worst([pair(1e-12, 1e-12), pair(reduced, full)])


def test_nothing_compared_fails():
    with pytest.raises(EqualityError, match="no point"):
        check([])
