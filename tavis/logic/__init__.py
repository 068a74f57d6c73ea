# ---------------------------------------------------------------------------
# __init__.py  Cell logic and timing arc selection
# ---------------------------------------------------------------------------

from tavis.logic.arcs import (Arc, ArcError, Case, arcs_for_output, pick_slowest,
                              side_states, state_key)
from tavis.logic.function import Expression, FunctionError, parse_function
