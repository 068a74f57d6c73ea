# ---------------------------------------------------------------------------
# test_equality.py  Reduced model include against the full section
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from tavis.characterise import equality
from tavis.characterise.equality import LIMIT, EqualityError, Pair, check, checked, verdict_key, worst
from tavis.config import Corner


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


# --- Verdicts reused by include key ------------------------------------------

class Digests:
    """Stands in for the runner: a file's digest is its name."""
    version = "ngspice-45"

    def include_digest(self, path):
        return str(path).encode()


def bench(section, vdd, cell="inv_1"):
    models = SimpleNamespace(text=f".param section={section}", files=(f"{section}.spice",))
    return SimpleNamespace(models=models, netlist=f"{cell}.spice", cell=cell,
                           corner=Corner(f"{section}_{vdd}", section, vdd, 25.0))


def items(*corners):
    return [(bench(section, vdd, cell), bench(f"{section}-full", vdd, cell), []) for section, vdd, cell in corners]


@pytest.fixture
def compared(monkeypatch):
    calls = []

    def compare(items, runner):
        calls.append([reduced.corner.name for reduced, _, _ in items])
        return [[Pair(reduced.corner.name, reduced.cell, "p", "slew", 100e-12, 100e-12)] for reduced, _, _ in items]

    monkeypatch.setattr(equality, "compare", compare)
    return calls


def test_one_section_is_checked_once_and_reused(tmp_path, compared):
    found = checked(items(("tt", 1.8, "inv_1"), ("tt", 1.8, "nand2_1"), ("tt", 1.0, "inv_1"),
                          ("tt", 1.0, "nand2_1")), Digests(), tmp_path)
    assert compared == [["tt_1.8", "tt_1.8"]]
    assert [(verdict.corner, reused) for verdict, reused in found] == [
        ("tt_1.8", False), ("tt_1.8", False), ("tt_1.8", True), ("tt_1.8", True)]

    again = checked(items(("tt", 1.25, "inv_1")), Digests(), tmp_path)
    assert compared == [["tt_1.8", "tt_1.8"]] and again[0] == (found[0][0], True)


def test_two_sections_are_checked_apart(tmp_path, compared):
    found = checked(items(("tt", 1.8, "inv_1"), ("ss", 1.8, "inv_1"), ("tt_mm", 1.0, "inv_1")), Digests(),
                    tmp_path)
    assert compared == [["tt_1.8", "ss_1.8", "tt_mm_1.0"]]
    assert [reused for _, reused in found] == [False, False, False]


def test_failed_verdict_is_reused_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(equality, "compare", lambda items, runner: [[pair(100e-12 * (1 + 2 * LIMIT))] for _ in items])
    first, second = checked(items(("tt", 1.8, "inv_1"), ("tt", 1.0, "inv_1")), Digests(), tmp_path)
    assert second == (first[0], True)
    for verdict, _ in (first, second):
        with pytest.raises(EqualityError):
            check([verdict.worst])


def test_garbled_stored_verdict_fails(tmp_path, compared):
    reduced, full, _ = items(("tt", 1.8, "inv_1"))[0]
    (tmp_path / f"{verdict_key(Digests(), reduced, full)}.json").write_text('{"corner": "tt_1.8"}')
    with pytest.raises(EqualityError, match="not a stored verdict"):
        checked(items(("tt", 1.8, "inv_1")), Digests(), tmp_path)
