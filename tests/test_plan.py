# ---------------------------------------------------------------------------
# test_plan.py  Arc plans and their shared table grid
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tavis.characterise.plan import PlanError, plan_cell
from tavis.liberty.views import TABLE_KINDS, load_library

CASE = Path(__file__).parent / "cases" / "liberty" / "grids.lib"


@pytest.fixture(scope="module")
def library():
    return load_library(CASE)


def test_shared_grid_is_planned(library):
    output, inputs, plans = plan_cell(library.cell("case_shared"))
    assert (output, inputs, len(plans)) == ("X", ["A"], 1)
    np.testing.assert_array_equal(plans[0].slews, [0.01, 1.5])
    np.testing.assert_array_equal(plans[0].loads, [0.0005, 0.18])


# cell_rise heads TABLE_KINDS, so a grid of its own is seen only if every
# other table is compared with it
def test_cell_rise_on_its_own_grid_is_refused(library):
    assert TABLE_KINDS[0] == "cell_rise"
    with pytest.raises(PlanError, match="case_rise_apart A: cell_fall and cell_rise have different indices"):
        plan_cell(library.cell("case_rise_apart"))


def test_fall_transition_on_its_own_grid_is_refused(library):
    with pytest.raises(PlanError, match="case_fall_transition_apart A: fall_transition and cell_rise have different"):
        plan_cell(library.cell("case_fall_transition_apart"))
