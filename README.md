# TAVIS

TAVIS (Temperature And Voltage Inversion Scaler) characterises sky130_fd_sc_hd cells in ngspice and writes
Liberty corners for two operating modes: the kit's nominal 1.80 V supply and a near-threshold mode near
1.00 V that the shipped corners do not cover. It reads and writes Liberty through its own LALR grammar,
takes every threshold, unit, driver waveform and index grid from the shipped header, and proves every
library it writes against fresh ngspice runs.

## 1. Commands

The two commands below set up and run everything on a fresh machine. Each creates the Python environment
in `.venv` on first use.

| command | what it runs |
|---|---|
| `make build` | release flow: characterises the configured cells, writes `build/release/lib/*.lib`, runs `signoff run signoff/tavis.toml` |
| `make check` | tests, then the CI sample: characterises afresh, writes `build/ci/lib/*.lib`, runs `signoff run signoff/ci.toml` |

`.ci/run` calls `make check`. Set `WORKERS` to limit the ngspice processes (one per core by default).
Between the build and signoff, both flows print the deck cost per supply and fail if an ngspice worker
passed 1 GB (`tavis budget`), map a small design onto every written library with Yosys (`tavis map`), and
print the open rows of `signoff/pending` (`tavis pending`), failing if one names an accuracy gate.

## 2. Tools

The following tools must be on the machine. None is installed by pip.

| tool | used for |
|---|---|
| ngspice 45 | every characterisation deck |
| GNU time (`time`, a Debian package) | peak memory of each ngspice run; `.ci/run` installs it if missing |
| `signoff` | sign-off of every written library; only a run that ends `SIGNOFF PASS` is signed off |
| OpenSTA (`sta`), Yosys | called by `signoff` to read the written Liberty; Yosys also maps a design in `tavis map`, and the tests read Liberty with OpenSTA |
| sky130A under `$PDK_ROOT` | tt device models (`libs.tech/combined`), cell netlists and shipped Liberty |

The code runs on Python 3.11 and imports numpy and lark. The tests add pytest and liberty-parser. The
specification also names scipy, pandas and matplotlib. No part built so far imports them, so they are
not installed; each will be added to `pyproject.toml` with the first part that uses it (the scaler,
the reports and the plots). Every package the specification names is served by PyPI, so none is
replaced.

## 3. Layout

| path | contents |
|---|---|
| `tavis/` | Python package: `liberty/`, `logic/`, `spice/`, `characterise/`, `cli.py` |
| `decks/` | ngspice deck templates |
| `synth/` | Yosys script for `tavis map` |
| `config/` | flow configurations (`ci.toml`, `release.toml`) |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `tests/` | pytest; `cases/` for inputs the project writes, `faults/` for planted-bug patches |
| `doc/` | method description and design review |
| `samples/`, `reports/` | small generated Liberty and short reports, each naming its generator |

Open items stand in `signoff/pending`, one row each, and `make check` prints them.

## 4. What is signed off today

`signoff run signoff/ci.toml` reads both written corners with OpenSTA and Yosys, checks their logic,
simulates every delay and slew table on and off the grid and every pin capacitance in ngspice, and
compares the tt_025C_1v80 tables with the kit's (median error). Its last line is `SIGNOFF OPEN`, not
`SIGNOFF PASS`, because the held-out corner tt_000C_1v65 has no library until the scaler exists. The
project's own held-out check and timed-path check are not built yet, and stand in `signoff/pending` as
`project:unbuilt` rows with the other unbuilt parts. Nothing is signed off until the last line reads
`SIGNOFF PASS`.

## 5. Reports

The reports under `reports/` are generated and committed with the command that made them, listed in the
following table. The sample under `samples/` is the 1.00 V library of the CI flow, as written by
`tavis build config/ci.toml`.

| report | command |
|---|---|
| `characteriser_accuracy.md` | `tavis accuracy config/ci.toml` |
| `ci_budget.md` | `tavis budget config/ci.toml` after `.ci/run` on two cores |
