# ---------------------------------------------------------------------------
# test_runner.py  ngspice runner, cache keys and failures
# ---------------------------------------------------------------------------
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from tavis.spice.deck import DECK_DIR, Deck, TemplateError, load_template, render
from tavis.spice.runner import DeckError, Runner, parse_records, read_peak

CASES = Path(__file__).parent / "cases" / "spice"


def rc_deck(tmp_path, name="rc", level="0.5", capacitance="1p", include=None):
    include = include or tmp_path / "empty.inc"
    if not include.exists():
        shutil.copy(CASES / "empty.inc", include)
    text = render((CASES / "rc.sp").read_text(),
                  {"name": name, "include": include, "capacitance": capacitance, "level": level})
    return Deck(name, text, (include,))


def entries(runner):
    return sorted(runner.cache_dir.rglob("*")) if runner.cache_dir.exists() else []


def test_clean_run_is_cached(tmp_path):
    runner = Runner(tmp_path / "build", workers=2)
    decks = [rc_deck(tmp_path, "one"), rc_deck(tmp_path, "two", capacitance="2p")]
    first = runner.run(decks)
    assert not first["one"].cached
    assert first["one"].records[0]["t50"] == pytest.approx(1.0e-9 * 0.5 + 0.69e-9, rel=0.15)
    assert first["two"].records[0]["t50"] > first["one"].records[0]["t50"]
    again = runner.run(decks)
    assert again["one"].cached and again["one"].records == first["one"].records
    assert not any(runner.run_dir.iterdir())


def test_two_runners_of_one_build_keep_apart_and_keep_failures(tmp_path):
    failed = []
    for _ in range(2):
        with pytest.raises(DeckError) as caught:
            Runner(tmp_path / "build", workers=1).run([rc_deck(tmp_path, "never", level="2.0")])
        failed.append(caught.value.path)
    batches = [path.parent.parent for path in failed]
    assert batches[0] != batches[1]
    assert sorted(batches) == sorted((tmp_path / "build" / "runs").iterdir())
    assert all(path.is_file() and path.with_suffix(".out").is_file() for path in failed)


def test_peak_is_that_of_ngspice_alone(tmp_path):
    runner = Runner(tmp_path / "build", workers=1)
    deck = rc_deck(tmp_path)
    guarded = runner.run([deck])[deck.name].peak_kb

    # the same deck under GNU time alone, and setpriv's own peak
    (tmp_path / "rc.sp").write_text(deck.text)
    for name, command in [("bare", [runner.command, "-b", "rc.sp"]),
                          ("setpriv", [runner.setpriv, "--pdeathsig", "KILL", "true"])]:
        subprocess.run([runner.timer, "-f", "%M", "-o", f"{name}.peak", *command], cwd=tmp_path,
                       capture_output=True, check=True)
    bare = read_peak(tmp_path / "rc.sp", tmp_path / "bare.peak")
    alone = read_peak(tmp_path / "rc.sp", tmp_path / "setpriv.peak")
    assert abs(guarded - bare) < 0.1 * bare
    assert alone < 0.5 * bare


def test_failed_measurement_names_deck_and_leaves_no_entry(tmp_path):
    runner = Runner(tmp_path / "build", workers=1)
    deck = rc_deck(tmp_path, "never", level="2.0")
    with pytest.raises(DeckError) as caught:
        runner.run([deck])
    assert caught.value.path.name == "never.sp"
    assert "never.sp" in str(caught.value)
    assert not [path for path in entries(runner) if path.is_file()]


def test_changed_include_changes_key(tmp_path):
    runner = Runner(tmp_path / "build", workers=1)
    include = tmp_path / "models.inc"
    include.write_text("* first\n")
    deck = rc_deck(tmp_path, include=include)
    before = runner.key(deck)
    include.write_text("* second\n")
    # a runner digests each included file once, so a new run sees the change
    assert Runner(tmp_path / "build", workers=1).key(deck) != before


def test_changed_nested_include_changes_key(tmp_path):
    top = tmp_path / "models.lib"
    top.write_text('.lib tt\n.include inner/params.inc\n.lib "inner/corner.lib" tt\n.endl tt\n')
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "params.inc").write_text("* parameters\n")
    (tmp_path / "inner" / "corner.lib").write_text(".lib tt\n.include params.inc\n.endl\n")
    runner = Runner(tmp_path / "build", workers=1)
    deck = rc_deck(tmp_path, include=top)
    before = runner.key(deck)
    (tmp_path / "inner" / "params.inc").write_text("* parameters, changed\n")
    assert Runner(tmp_path / "build", workers=1).key(deck) != before


def test_missing_nested_include_fails(tmp_path):
    top = tmp_path / "models.lib"
    top.write_text(".include absent.inc\n")
    runner = Runner(tmp_path / "build", workers=1)
    with pytest.raises(DeckError, match="absent.inc.*missing"):
        runner.key(rc_deck(tmp_path, include=top))


def test_changed_version_changes_key(tmp_path):
    runner = Runner(tmp_path / "build", workers=1)
    deck = rc_deck(tmp_path)
    before = runner.key(deck)
    runner.version = "ngspice-0"
    assert runner.key(deck) != before


def test_killed_run_leaves_no_entry(tmp_path):
    # stands in for ngspice: starts, prints a result line, then dies
    fake = tmp_path / "dying-ngspice"
    fake.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45'; exit 0; fi\n"
                    "echo 'tavis p0 done t50=1e-9'\nkill -9 $$\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    runner = Runner(tmp_path / "build", workers=1, command=str(fake))
    with pytest.raises(DeckError, match="terminated by signal 9"):
        runner.run([rc_deck(tmp_path)])
    assert not [path for path in entries(runner) if path.is_file()]


def test_interrupted_store_leaves_no_entry(tmp_path, monkeypatch):
    runner = Runner(tmp_path / "build", workers=1)

    def broken(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", broken)
    with pytest.raises(OSError):
        runner.store(runner.execute(rc_deck(tmp_path), "ab" * 32, tmp_path / "run"))
    assert not [path for path in entries(runner) if path.is_file()]


def test_fault_of_a_worker_fails_its_deck_by_name(tmp_path, monkeypatch):
    runner = Runner(tmp_path / "build", workers=2)

    def broken(*args, **kwargs):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", broken)
    with pytest.raises(DeckError, match=r"stored\.sp: worker failed: OSError\('disk full'\)"):
        runner.run([rc_deck(tmp_path, "stored")])


def test_garbled_and_empty_records_fail(tmp_path):
    path = tmp_path / "x.sp"
    with pytest.raises(DeckError, match="no value for t50"):
        parse_records(path, "tavis p0 done t50=\n")
    with pytest.raises(DeckError, match="unparsed"):
        parse_records(path, "tavis p0\n")
    with pytest.raises(DeckError, match="not a number"):
        parse_records(path, "tavis p0 done t50=1.2e-\n")
    assert parse_records(path, "tavis p0 short v0=1.8 vend=1.7\n")[0]["vend"] == 1.7


def test_template_needs_every_value():
    with pytest.raises(TemplateError, match="no value for level"):
        render("v <<level>> <<name>>", {"name": "x"})
    with pytest.raises(TemplateError, match="extra not in the template"):
        render("v <<name>>", {"name": "x", "extra": 1})


def test_missing_template_is_named():
    assert "tran <<step>> <<stop>>" in load_template("arc_point.sp")
    with pytest.raises(TemplateError) as error:
        load_template("nodeck.sp")
    assert type(error.value) is TemplateError
    assert str(error.value) == f"deck template {DECK_DIR / 'nodeck.sp'} is missing"


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot run"):
        Runner(tmp_path, workers=1, command=str(tmp_path / "no-such-ngspice"))


def test_missing_timer_fails(tmp_path):
    with pytest.raises(DeckError, match="GNU time"):
        Runner(tmp_path, workers=1, timer=str(tmp_path / "no-such-time"))


def test_missing_setpriv_fails(tmp_path):
    with pytest.raises(DeckError, match="setpriv"):
        Runner(tmp_path, workers=1, setpriv=str(tmp_path / "no-such-setpriv"))


def test_no_worker_fails(tmp_path):
    with pytest.raises(DeckError, match="0 workers"):
        Runner(tmp_path, workers=0)


@pytest.mark.parametrize("text", [None, "", "Command exited with non-zero status 1\n", "12.5\n", "0\n", "-3\n"])
def test_missing_or_garbled_peak_fails(tmp_path, text):
    peak = tmp_path / "deck.peak"
    if text is not None:
        peak.write_text(text)
    with pytest.raises(DeckError, match="deck.sp: .*peak memory"):
        read_peak(tmp_path / "deck.sp", peak)


def test_peak_is_the_last_line(tmp_path):
    peak = tmp_path / "deck.peak"
    peak.write_text("Command exited with non-zero status 1\n10936\n")
    assert read_peak(tmp_path / "deck.sp", peak) == 10936
