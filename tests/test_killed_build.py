# ---------------------------------------------------------------------------
# test_killed_build.py  A killed build leaves no ngspice behind
# ---------------------------------------------------------------------------
import json
import os
import re
import shutil
import signal
import time
from pathlib import Path

import pytest

from command import start
from conftest import EXTRACTED

CONFIG = Path(__file__).parent / "cases" / "flow" / "mux2i_1.toml"
LIBRARY = Path("out") / "lib" / "tt_025C_1v80.lib"
RECORD = Path("out") / "char" / "tt_025C_1v80.json"
TOTALS = re.compile(r"; (\d+) decks, \d+ transients, (\d+) from cache", re.MULTILINE)


def start_build(folder: Path):
    if not folder.exists():
        folder.mkdir()
        shutil.copy(CONFIG, folder / CONFIG.name)
        (folder / "extracted").symlink_to(EXTRACTED)
    return start("build", CONFIG.name, "--workers", 1, cwd=folder)


def processes_under(folder: Path) -> dict[int, list[str]]:
    """Live processes working in folder or below it, with their arguments."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        # a zombie has no working folder and is skipped with the vanished
        try:
            where = Path(os.readlink(entry / "cwd"))
            arguments = (entry / "cmdline").read_bytes().decode(errors="replace").split("\0")
        except OSError:
            continue
        if where.is_relative_to(folder):
            found[int(entry.name)] = arguments
    return found


def finished(process, seconds=300):
    stdout, stderr = process.communicate(timeout=seconds)
    assert process.returncode == 0, stderr
    return stdout, stderr


def wait_for_table_deck(build, runs: Path) -> Path:
    """The output file of the first table deck seen running."""
    deadline = time.monotonic() + 120
    while True:
        for pid, arguments in processes_under(runs).items():
            if Path(arguments[0]).name == "ngspice" and "table" in " ".join(arguments):
                deck = [argument for argument in arguments if argument][-1]
                return Path(os.readlink(f"/proc/{pid}/cwd")) / Path(deck).with_suffix(".out").name
        assert build.poll() is None, "the build ended before a table deck ran: " + build.communicate()[1]
        assert time.monotonic() < deadline, "no table deck ran within 120 s"
        time.sleep(0.02)


def cache_names(build: Path) -> set[str]:
    cache = build / "cache"
    return {json.loads(path.read_text())["deck"] for path in cache.rglob("*.json")} if cache.exists() else set()


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    """An uninterrupted build of the case, for the reruns to match."""
    folder = tmp_path_factory.mktemp("whole") / "case"
    finished(start_build(folder))
    return folder


def table_seconds(folder: Path, deck: str) -> float:
    record = json.loads((folder / RECORD).read_text())
    return record["cells"]["sky130_fd_sc_hd__mux2i_1"]["decks"][deck]["seconds"]


@pytest.mark.ngspice
@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupted_build_ends_at_once_with_its_ngspice(tmp_path, whole, number):
    folder = tmp_path / "interrupted"
    runs = folder / "build" / "runs"
    build = start_build(folder)
    try:
        output = wait_for_table_deck(build, runs)
        sent_at = time.monotonic()
        build.send_signal(number)
        _, stderr = build.communicate(timeout=60)
        ended_at = time.monotonic()
        assert ended_at - sent_at < 1.0, f"{ended_at - sent_at:.2f} s from the signal to the end"
        assert build.returncode == 128 + number
        assert stderr.splitlines()[-1] == (f"tavis build: interrupted by {signal.Signals(number).name} "
                                           f"(table sweep, round 1); 1 running deck ended and not stored")
        time.sleep(max(0.0, ended_at + 1.0 - time.monotonic()))
        survivors = processes_under(runs)
        assert not survivors, f"still running 1 s after the build ended: {survivors}"
    finally:
        if build.poll() is None:
            build.kill()
            build.wait()

    # the running deck was stopped, not run to its last rusage, and nothing of it kept
    assert output.read_text().count("Total elapsed time") < 2, output
    assert output.stem not in cache_names(folder / "build")

    # the deck runs for seconds, a signal arrives in milliseconds, so it cannot end first
    assert table_seconds(whole, output.stem) > 2.0

    finished(start_build(folder))
    assert (folder / LIBRARY).read_bytes() == (whole / LIBRARY).read_bytes()


@pytest.mark.ngspice
def test_killed_build_leaves_no_ngspice_and_rerun_matches(tmp_path, whole):
    folder = tmp_path / "killed"
    runs = folder / "build" / "runs"
    killed = start_build(folder)
    rerun = None
    try:
        # kill while a table deck runs, the longest deck of the build
        wait_for_table_deck(killed, runs)
        killed.send_signal(signal.SIGKILL)
        killed.wait()
        killed_at = time.monotonic()
        left_behind = sorted(runs.iterdir())
        rerun = start_build(folder)

        time.sleep(max(0.0, killed_at + 1.0 - time.monotonic()))
        survivors = {pid: arguments for path in left_behind for pid, arguments in processes_under(path).items()}
        assert not survivors, f"still running 1 s after the kill: {survivors}"

        _, stderr = finished(rerun)
    finally:
        for process in (killed, rerun):
            if process is not None and process.poll() is None:
                process.kill()
                process.wait()

    # the rerun took the decks done before the kill from the cache
    done, cached = map(int, TOTALS.findall(stderr)[-1])
    assert 0 < cached < done, stderr
    assert (folder / LIBRARY).read_bytes() == (whole / LIBRARY).read_bytes()

    # the killed build's folder stays, the rerun's clean folders are gone
    assert sorted(runs.iterdir()) == left_behind
