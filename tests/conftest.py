# ---------------------------------------------------------------------------
# conftest.py  Shared kit and reference library for the tests
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from tavis.characterise.plan import bench_for
from tavis.config import Corner
from tavis.kit import open_kit
from tavis.liberty.header import read_header
from tavis.liberty.views import load_library
from tavis.spice.netlist import Netlists

# written by signoff extract signoff/ci.toml --to tests/fixtures/extracted
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"


@pytest.fixture(scope="session")
def kit():
    return open_kit("sky130A", "sky130_fd_sc_hd")


@pytest.fixture(scope="session")
def reference(kit):
    return load_library(kit.liberty("tt_025C_1v80"))


@pytest.fixture(scope="session")
def header(reference):
    return read_header(reference)


@pytest.fixture(scope="session")
def workers():
    return max(1, min(2, len(os.sched_getaffinity(0))))


@pytest.fixture(scope="session")
def netlists(kit):
    return Netlists("extracted", kit.netlist, EXTRACTED)


@pytest.fixture(scope="session")
def make_bench(kit, netlists, reference, header):
    def make(short, vdd, temp=25.0, process="tt", netlists=netlists, models="reduced"):
        corner = Corner(f"{process}_{vdd}", process, vdd, temp)
        return bench_for(kit, netlists, reference.cell(kit.cell(short)), header, corner, models)
    return make
